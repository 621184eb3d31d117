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

Run: `signoff sim signoff/jamgm_gm.toml gm_drawn --corner CORNER --at vt=VALUE`, extracted netlist.
The schematic with the same twenty units reads 473.9 uS at tt too, so the wiring has no part in it.

## Cause

The kit's PSP model does not give an 8u device the current of four 2u devices at the same bias, the same
effect as in Transconductor tails lost a fifth of their current with two fingers. It is the split
itself, not the unit width: with 2u units (4, 1, 1, 4) gm_cell finds 400 uS at vt = 0.2382 V at tt, and
with 1u units at 0.2387 V. The units carry more gm for their current, so the cell reaches 400 uS at a
lower tail voltage and a quarter less current, and the PMOS mirror poles move down with that current.

## Fix

The schematic now carries the twenty units, and the row's vt is the value that gives 400 uS on that
schematic. The cell's figures were measured again (gm_cell and gm_hd3, `signoff sim signoff/jamgm.toml
BENCH --corner CORNER --samples 0`, schematic, node and input CM 0.65 V):

| Corner | vt for 400 uS | Before | Current | Before | Lag at 150 MHz | Before | HD3 | Before | Least VDS - Vdsat | Gm per 100 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2387 V | 0.2517 V | 111 uA | 148 uA | 13.2 deg | 11.1 deg | -38.2 dB | -48.2 dB | 122 mV | 4.10 % |
| ss_hot | 0.2637 V | 0.2773 V | 150 uA | 191 uA | 12.0 deg | 10.6 deg | -42.1 dB | -47.6 dB | 54 mV | 4.75 % |
| ss_cold | 0.3325 V | 0.3462 V | 93 uA | 136 uA | 12.7 deg | 10.0 deg | -34.3 dB | -51.5 dB | 63 mV | 6.10 % |
| ff_cold | 0.2246 V | 0.2372 V | 76 uA | 110 uA | 15.1 deg | 11.7 deg | -32.4 dB | -52.3 dB | 182 mV | 4.86 % |
| ff_hot | 0.1498 V | 0.1618 V | 129 uA | 161 uA | 13.5 deg | 11.9 deg | -41.4 dB | -47.5 dB | 181 mV | 3.17 % |

"Before" is the single-device cell of The transconductor cell and the integrating capacitors. The
extracted cell gives the same HD3 within 0.1 dB (gm_hd3 on build/extracted/jamgm_gm.spice).

This fix keeps the drawn sizes but does not keep the cell's job. The generators must now deliver 12 to
14 mV less, ff_hot needs 0.1498 V against the 0.15 V floor, the lag is 1.4 to 3.4 degrees higher, and
HD3 is up to 20 dB worse, because the 4:1 ratio was tuned on the single devices. Trial netlists with more
units in M1 and M4 (M2 and M3 kept at two units) show where the ratio lies now, gm_hd3 at ff_cold:

| M1, M4 units | Ratio | HD3 at ff_cold | vt for 400 uS at ff_cold |
|---|---|---|---|
| 8 | 4:1 | -32.4 dB | 0.2246 V |
| 10 | 5:1 | -36.8 dB | 0.2287 V |
| 12 | 6:1 | -43.6 dB | 0.2326 V |
| 16 | 8:1 | -46.1 dB | 0.2396 V |
| 20 | 10:1 | -37.9 dB | 0.2457 V |

With 8:1 the other corners read -54.2 dB (tt), -66.5 dB (ss_hot), -56.0 dB (ss_cold) and -56.6 dB
(ff_hot), vt returns to within 12 mV of the old values (0.2577 V at tt, 0.1733 V at ff_hot) and the lag to
11.0 to 13.0 degrees, but the cell draws 167 uA at tt and 222 uA at ss_hot and its input gate load
doubles. The ratio is not changed here. It belongs to the cell's sizing, together with the integrating
capacitors and the generator targets.
