# jamgm_ptcbvg: Gm and cutoff over process, supply and temperature

## Failure

With both generators retargeted to the drawn transconductor, the filter's cutoff is above the
specification's 173 MHz at both fast corners. The ac bench (`signoff sim signoff/jamgm.toml ac --corner
CORNER --samples 0`, jamgm_gm extracted in all four positions, generators and the rest schematic) gives:

| Corner | Cutoff | Peaking |
|---|---|---|
| tt | 158.4 MHz | 0.22 dB |
| ss_hot | 129.7 MHz | 0.03 dB |
| ss_cold | 131.9 MHz | 0.10 dB |
| ff_cold | 202.4 MHz | 0.72 dB |
| ff_hot | 188.5 MHz | 0.34 dB |

With `--at vdd=1.08,1.2,1.32` it reads 146.9 / 158.4 / 168.8 MHz at tt, 131.9 / 146.1 / 158.8 MHz at
ss_cold and 168.5 / 178.9 / 188.5 MHz at ff_hot. Before the retargeting the same bench read about 298 MHz
at tt.

Gm of one cell biased by both generators (dr3 bench through `python -m sizing check`, schematic netlists
of both blocks, node CM 0.65 V), in uS:

| MOS | 1.08 V, -40 / 27 / 85 C | 1.2 V, -40 / 27 / 85 C | 1.32 V, -40 / 27 / 85 C |
|---|---|---|---|
| tt | 368.4 / 373.3 / 386.4 | 397.2 / 396.9 / 407.7 | 424.3 / 418.7 / 426.6 |
| ss | 356.0 / 363.7 / 382.9 | 385.7 / 388.1 / 405.4 | 413.2 / 410.2 / 424.8 |
| ff | 385.2 / 389.1 / 402.4 | 414.0 / 412.8 / 423.7 | 441.4 / 434.8 / 443.0 |
| sf | 382.5 / 384.8 / 400.9 | 413.3 / 410.1 / 423.9 | 442.1 / 433.1 / 444.1 |
| fs | 357.2 / 365.0 / 377.5 | 384.4 / 387.4 / 398.0 | 410.1 / 408.2 / 416.1 |

Over the 75 points Gm spans 356.0 to 444.1 uS (-11.0 % to +11.0 %), and the script predicts every
point within 1.5 %. At 1.2 V alone it spans -3.9 % to +6.0 %.

## Cause

Three terms add at the project corners. The cell's Gm follows avdd by 4 to 6 % per 100 mV at a fixed
tail gate voltage (see Transconductor Gm still follows avdd), about +-6 % over 1.08 to 1.32 V. The
corners put ss on 1.08 V and the wcs MIM (+10 %), and ff on 1.32 V and the bcs MIM (-10 %). So ss_cold has
Gm -11.0 % against 10 % more capacitance, and ff_cold +10.4 % against 10 % less. The generators are
supply-independent (below 1 mV of vt over the supply range) and cannot take out the cell's term. With
the supply held at 1.2 V the placement leaves +-4.4 % of process and temperature error (script, widths
placed on the 1.2 V points only), against +-3.5 % in the cutoff budget.

The filter also sits at 158.4 MHz at tt with Gm within 0.7 % of 400 uS, so the centre is about 6 % high
before any corner. The integrating capacitors are sized for 150 MHz with the schematic cell.

## Attempts

| Change | Cutoff tt / ss_hot / ss_cold / ff_cold / ff_hot (MHz) | Worst Gm error over the grid, script |
|---|---|---|
| Least Gm error over the whole grid: MZ 64 fingers, vt2 0.75 / 7 um, vt3 6.75 / 0.5 um (kept) | 158.4 / 129.7 / 131.9 / 202.4 / 188.5 | 10.8 % |
| Least cutoff error at the five project corners, with the Gm target scaled by each MIM corner: MZ 32 fingers, vt2 1.75 / 7.5 um, vt3 3.5 / 7.5 um | 154.1 / 128.9 / 129.1 / 191.8 / 181.8 | 12.4 % |
| QB at 16 emitters, so that vb sits lower and MR2B carries a stronger process term, placed as in the second row: MZ 32 fingers, vt2 4.5 / 6.25 um, vt3 5 / 8 um | 153.7 / 126.7 / 128.3 / 192.3 / 182.2 | 12.1 % |

The first row is `python -m sizing retarget`. The other two called the script's placement with the five
project corners as its points and Gm targets of 400 uS times each MIM corner's capacitance ratio, from a
scratch script that was not kept, and the QB area was changed in the device table for that run only.
Every cutoff is the ac bench at that corner. With the whole-grid objective the script gives 10.66 % worst for QB at
4 emitters and 10.51 % at 16 (both with one mirror unit into QB), and 22.0, 10.8, 10.8 and 11.0 % for
MZ at 16, 32, 64 and 96 fingers. None
of the three meets the row at ff_cold or ff_hot.

The row is out of reach from the generator while the cell's Gm follows avdd. Once that term is near the
1 % per 100 mV of the plan, the whole-grid placement is expected to land near +-5 % of Gm, and the
capacitors then need to bring the tt cutoff from 158 MHz back to 150 MHz.
