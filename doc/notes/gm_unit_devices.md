# Unit input devices move the transconductor's bias point

The common-centroid array needs M1 to M4 in equal units, so the drawn cell has M1 and M4 as eight 1u/0.5u
devices each and M2 and M3 as two. The first extraction, with vt2 = vt3 at the values that gave 400 uS on
the single-device schematic, read 455 to 501 uS:

| Corner | vt | Gm, extracted | Cell current |
|---|---|---|---|
| tt | 0.2517 V | 473.9 uS | 145 uA |
| ss_hot | 0.2773 V | 458.1 uS | 186 uA |
| ss_cold | 0.3462 V | 501.2 uS | 132 uA |
| ff_cold | 0.2372 V | 497.9 uS | 108 uA |
| ff_hot | 0.1618 V | 454.9 uS | 158 uA |

Run: `signoff sim signoff/jamgm_gm.toml gm_drawn --corner CORNER --at vt=VALUE`, extracted netlist of the
first drawing, tails still single 24u devices. The schematic with the same twenty units reads 473.9 uS at
tt too, so the wiring has no part in it.

## Cause

The kit's PSP model does not give an 8u device the behaviour of four 2u devices at the same bias, the
same effect as in Transconductor tails lost a fifth of their current with two fingers. It is the split
itself, not the unit width: with 2u units (4, 1, 1, 4) gm_cell finds 400 uS at vt = 0.2382 V at tt, and
with 1u units at 0.2387 V. The units give more gm for their current, so the cell reached 400 uS at 13 mV
less on the tails and a quarter less current, and at ff_hot it needed 0.1498 V, under the 0.15 V floor.

## Fix

The tails are now split too, as two 12u devices each in an ABBA row. A split tail carries less current
at the same gate voltage, which brings vt back to within 3.5 to 5.3 mV of its old values and also puts
MTA and MTB on one centroid. Four 6u devices each would have overshot (0.2727 V at tt). The schematic
carries every device as drawn, and the cell's figures were measured again (gm_cell and gm_hd3,
`signoff sim signoff/jamgm.toml BENCH --corner CORNER --samples 0`, schematic, node and input CM 0.65 V):

| Corner | vt for 400 uS | Before | Current | Before | Lag at 150 MHz | Before | HD3 | Before | Least VDS - Vdsat | Gm per 100 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2562 V | 0.2517 V | 111 uA | 148 uA | 13.2 deg | 11.1 deg | -38.3 dB | -48.2 dB | 122 mV | 4.11 % |
| ss_hot | 0.2826 V | 0.2773 V | 150 uA | 191 uA | 12.0 deg | 10.6 deg | -42.1 dB | -47.6 dB | 54 mV | 4.76 % |
| ss_cold | 0.3505 V | 0.3462 V | 93 uA | 136 uA | 12.7 deg | 10.0 deg | -34.3 dB | -51.5 dB | 64 mV | 6.11 % |
| ff_cold | 0.2407 V | 0.2372 V | 76 uA | 110 uA | 15.1 deg | 11.7 deg | -32.4 dB | -52.3 dB | 182 mV | 4.87 % |
| ff_hot | 0.1667 V | 0.1618 V | 129 uA | 161 uA | 13.5 deg | 11.9 deg | -41.4 dB | -47.5 dB | 181 mV | 3.18 % |

"Before" is the single-device cell of The transconductor cell and the integrating capacitors. The
extracted cell gives the same HD3 within 0.1 dB (gm_hd3 on build/extracted/jamgm_gm.spice).

This keeps the drawn sizes and the bias targets, but not the cell's linearity or its lag. HD3 is up to
20 dB worse, because the 4:1 ratio was tuned on the single devices, and the lag is 1.4 to 3.4 degrees
higher, because the mirror poles follow the lower current. Trial netlists with more units in M1 and M4
(M2 and M3 kept at two units, single 24u tails) show where the ratio lies now, gm_hd3 at ff_cold:

| M1, M4 units | Ratio | HD3 at ff_cold | vt for 400 uS at ff_cold |
|---|---|---|---|
| 8 | 4:1 | -32.4 dB | 0.2246 V |
| 10 | 5:1 | -36.8 dB | 0.2287 V |
| 12 | 6:1 | -43.6 dB | 0.2326 V |
| 16 | 8:1 | -46.1 dB | 0.2396 V |
| 20 | 10:1 | -37.9 dB | 0.2457 V |

With 8:1 the other corners read -54.2 dB (tt), -66.5 dB (ss_hot), -56.0 dB (ss_cold) and -56.6 dB
(ff_hot), and the lag returns to 11.0 to 13.0 degrees, but the cell draws 167 uA at tt and 222 uA at
ss_hot and its input gate load doubles.

## Ratio for the unit devices

The ratio was chosen again on the drawn units, with the tails and loads already in 4 um units (see
Transconductor tails and loads drawn in fingers wider than 4 um). M2 and M3 stay at two units each, and M1
and M4 take an even number per input row, so both rows stay symmetric. One cell at node and input CM
0.65 V (gm_cell and gm_hd3 decks run by ngspice on each trial netlist):

| M1, M4 units | Corner | vt for 400 uS | Cell current | HD3, one cell | Lag at 150 MHz |
|---|---|---|---|---|---|
| 10 (5:1) | tt | 0.2859 V | 124 uA | -42.3 dB | 12.7 deg |
| 10 (5:1) | ss_cold | 0.3806 V | 103 uA | -38.0 dB | 12.2 deg |
| 10 (5:1) | ff_cold | 0.2669 V | 86 uA | -36.8 dB | 14.3 deg |
| 12 (6:1) | tt | 0.2908 V | 138 uA | -48.1 dB | 12.3 deg |
| 12 (6:1) | ss_cold | 0.3844 V | 114 uA | -43.0 dB | 11.9 deg |
| 12 (6:1) | ff_cold | 0.2708 V | 96 uA | -43.4 dB | 13.7 deg |
| 16 (8:1) | tt | 0.2998 V | 166 uA | -54.3 dB | 11.8 deg |
| 16 (8:1) | ss_cold | 0.3913 V | 137 uA | -56.2 dB | 11.5 deg |
| 16 (8:1) | ff_cold | 0.2779 V | 117 uA | -46.3 dB | 13.0 deg |

In the filter (gm_thd deck with the trial cell as schematic in all four places, vcm 0.65 V), 6:1 gave
-49.9 dB at ff_cold and -48.7 dB at ss_cold, and 8:1 gave -54.2 and -61.4 dB. We took 6:1. It leaves
about 9 dB to the -40 dB limit at the worst corner, while 8:1 would cost another 28 uA a cell at tt and
four more units of gate on each input side. Seven units per row (14 in all) would have put M1 and M4 off
the array's centre in one axis.
