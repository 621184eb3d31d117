# Transconductor linearity at the cold corners

Once the CM window was opened with wider tails and loads (tails 32u, PMOS 5u, NMOS mirrors 1.2u, input
pairs still 2u/0.5u), the filter with both tail gates forced to the 400 uS value gave a THD of -36.0 dB
at ss_cold and -33.4 dB at ff_cold (tt -40.5 dB), against -40 dB. That is the gm_thd bench with vcm
forced to 0.65 V, for example `signoff sim signoff/jamgm.toml gm_thd --corner ff_cold --samples 0 --at
vt=0.20436`. One cell alone (gm_hd3 bench, 100 mV peak) gave -30.7 dB at ss_cold and -27.9 dB at
ff_cold. Raising the node CM to 0.70 V moved the filter figures by less than 1 dB (-36.6 and -34.0 dB).

The cause is the input overdrive. A constant Gm sets gm/Id, and at ff_cold a plain pair runs near
0.10 V of effective overdrive, where 100 mV peak already compresses it. Narrower inputs raise the
overdrive but close the window at ss_hot (1.0u inputs: -36.0 dB at ff_cold, but -90 mV of margin at
ss_hot and 211 uA a cell there).

## Fix

Each pair is now an unbalanced 4:1 pair (M1 and M4 8u/0.5u, M2 and M3 2u/0.5u), skewed in opposite
directions in the two pairs. The built-in offsets cancel between the pairs, and their transfer curves
sum to a flatter Gm, as in a multi-tanh doublet. Ratios tried at ff_cold, one cell, 100 mV peak:

| Inputs (wide / narrow) | Tails, PMOS | HD3 at ff_cold | Cell current at tt |
|---|---|---|---|
| 2u / 2u | 32u, 5u | -27.9 dB | 93 uA |
| 2.67u / 1.33u (2:1) | 32u, 5u | -31.8 dB | |
| 3u / 1u (3:1) | 32u, 5u | -37.1 dB | |
| 3.2u / 0.8u (4:1) | 32u, 5u | -41.9 dB | 198 uA |
| 7.5u / 2.5u (3:1) | 48u, 8u | -35.1 dB | 111 uA |
| 7.78u / 2.22u (3.5:1) | 48u, 8u | -41.8 dB | 129 uA |
| 8u / 2u (4:1) | 48u, 8u | -52.4 dB | 148 uA |

We took 8u/2u, which leaves margin for mismatch and for vt2 and vt3 differing a little. The wider
devices lower the overdrive but the doublet more than makes up for it, and they keep the VGS down for the
window at ss_hot. The cost is current (148 uA a cell at tt, 590 uA for four) and about 27 fF of gate
per input side.

With the single-device cell (tails 24u) and the capacitors re-set, the figures were:

| Corner | vt for 400 uS | HD3, one cell (gm_hd3) | Filter THD (gm_thd) |
|---|---|---|---|
| tt | 0.2517 V | -48.2 dB | -53.6 dB |
| ss_hot | 0.2773 V | -47.6 dB | -51.5 dB |
| ss_cold | 0.3462 V | -51.5 dB | -58.1 dB |
| ff_cold | 0.2372 V | -52.3 dB | -59.6 dB |
| ff_hot | 0.1618 V | -47.5 dB | -52.9 dB |

Note that a difference between vt2 and vt3 unbalances the doublet. 5 mV between them gives 9.7 mV of
input offset in one cell (gm_cell deck at tt). The four cells share vt2 and vt3, so at DC it cancels
between Gm1 and Gm2 and does not reach the output, but the generators should keep vt2 and vt3 close.

The drawn cell splits every device into units, which moved the best ratio to 6:1 (see Unit input devices
move the transconductor's bias point). Its figures are in The transconductor cell and the integrating
capacitors.
