# jamgm_ptcbvg: headroom at the slow and fast corners

## Failure

The headroom bench (`signoff sim signoff/jamgm.toml headroom --corner CORNER --samples 0`, generators
schematic, jamgm_gm extracted) gives these least values of VDS - Vdsat among the generator's saturated
devices, against 50 mV:

| Corner | Least device | Margin | MZ |
|---|---|---|---|
| tt | MN2 | 144.0 mV | 80.6 mV |
| ss_hot | MN2 | 133.9 mV | 58.5 mV |
| ss_cold | MMT | 51.8 mV | 213.3 mV |
| ff_cold | MN2 | 159.0 mV | 114.8 mV |
| ff_hot | MN2 | 37.9 mV | -38.6 mV |

The amplifier tail MMT, which had -9 mV at ss_cold before the core was split into 10 um fingers, now
keeps 51.8 mV. MN2 at ff_hot (37.9 mV) and the output diode MZ at ff_hot (-38.6 mV) are below 50 mV. The
bench prints the block's worst as MD4 (-376 to -670 mV), a power-down switch that the bench does not list
yet.

## Cause

MMT gained because the split fingers of MP1 and MA1 carry more current per um, so a and the amplifier's
source both sit lower at ss and -40 C. MZ is a diode in weak inversion at ff_hot, where the cell needs
VT near 167 mV, so its VDS equals a VGS near 0.1 V, below PSP's vdss. As a diode it still sets VT as
intended. MN2's VDS is the gate voltage of MNO, which carries one unit of current at ff_hot and 85 C.

## Attempts

| Change | Result |
|---|---|
| Amplifier pair 48 um by 0.5 um (3 fingers), before the finger split | MMT 29 mV at ss_cold |
| Amplifier pair 64 um, MN1, MN2 and MNO at 4 um by 4 um, before the finger split | MMT 39 mV, settling 205 ns at ss_cold |
| MP1 and MA1, MA2 split into 10 um and 8 um fingers, R1 1.3 um (kept) | MMT 51.8 mV at ss_cold, MN2 37.9 mV at ff_hot |
| MNO at 1 um by 2 um, to lift o and with it MN2's VDS | vt2 at ff_hot moved from 167.5 to 159.9 mV and settled in 103 ns, so it was dropped |

The last attempt ran on a scratch deck of both generators and four jamgm_gm cells at ff_hot (400 ns
transient, en stepped), which was not kept. It shows that MNO's size also sets the amplifier's
systematic offset, which enters VT directly. The MZ margin is set by the VT that the cell asks for at
ff_hot, and no generator size lifts it without moving VT.
