# jamgm_ptcbvg: VT offset from mismatch

## Failure

The 2 % mismatch line of the cutoff budget allows a common VT offset of 1.54 mV at 3 sigma (ff_cold, the
tightest corner, from `python -m sizing report`). A ten-seed mismatch run of the dr4 bench at tt
(`signoff sim signoff/jamgm.toml dr4 --corner tt --samples 10`, schematic) gives sigma 14.1 mV on vt2 and
12.4 mV on vt3, and Gm from 339.6 to 452.6 uS (sigma 33.4 uS, 8.6 %). The script's own estimate, 3 sigma
of 15.7 mV on the mean of vt2 and vt3, is lower than that run.

## Cause

The drop z across R2 and R2B is a large part of VT (about 100 mV), and it scales with the square of the
PTAT drop through the MG loop. Every offset in the core is therefore doubled in z: the amplifier loads
MN1 and MN2 (2 um by 2 um, about 3 mV of input offset), the amplifier pair, MP1 and MP2, and the
4 um by 1 um mirror units (about 3 % each).

## Attempts

| Change | Result |
|---|---|
| MN1 and MN2 at 4 um by 4 um | halves their offset, but settling went to 167 ns at tt and 251 ns at ff_hot |
| MN1 and MN2 at 3 um by 3 um | settling 122 ns at ff_hot |
| MN1 and MN2 at 4 um by 4 um with the tail at 8 units | settling 103 ns at tt and 99 ns at ff_hot |
| Amplifier pair 64 um and all amplifier NMOS at 4 um by 4 um | settling 205 ns at ss_cold and 303 ns at tt |

All four were dropped because settling ranks above mismatch. Settling was read from the generator pair
with four cells on a throwaway deck, as in the settling note. The row is not met. Larger mirror units and
amplifier devices need more loop bandwidth first. A larger tail alone bought back part of it, so a
faster second stage (more current in MNO and MM0) is the next candidate.

## After the retargeting

The runs above were made before the core was split into 10 um fingers and the generators were retargeted
to the drawn transconductor, and the ten-seed run was not repeated since. The script's estimate for the
present sizes (`python -m sizing report`) is a sigma of 3.77 mV on the mean of vt2 and vt3, 3 sigma
11.3 mV, against a tightest limit of 1.13 mV at ss_cold. The limit fell from 1.54 mV because the drawn
cell's Gm is steeper in VT (1.78 % per mV at ss_cold). No change was tried for mismatch in this round,
because the settling margin at ss_hot and ss_cold is small (see jamgm_ptcbvg: settling after enable).
