# jamgm_ptcbvg: Gm and cutoff over process, supply and temperature

## Failure

With both generators retargeted to the drawn transconductor, the filter's cutoff is above the
specification's 173 MHz at both fast corners. The cutoff figures in this note were taken at the earlier
placement (vt2 at wr2 = 0.75 um, wrb = 7 um, vt3 at 6.75 / 0.5 um, MZ 64 fingers), before the 6:1 drawn
cell, and have not been run again. The ac bench (`signoff sim signoff/jamgm.toml ac --corner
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

The present widths are wr2 = 7 um, wrb = 1.5 um for vt2 (jamgm_ptcbvg_a) and wr2 = 7.75 um, wrb = 2 um
for vt3 (jamgm_ptcbvg_b). Gm of one cell biased by both generators at these widths (dr3 bench through
`python -m sizing check`, schematic netlists of both blocks, node CM 0.65 V), in uS:

| MOS | 1.08 V, -40 / 27 / 85 C | 1.2 V, -40 / 27 / 85 C | 1.32 V, -40 / 27 / 85 C |
|---|---|---|---|
| tt | 365.2 / 377.8 / 373.9 | 392.7 / 400.3 / 393.3 | 418.5 / 421.0 / 410.5 |
| ss | 334.0 / 345.8 / 342.1 | 361.2 / 368.0 / 361.1 | 386.6 / 388.2 / 377.8 |
| ff | 398.0 / 412.5 / 409.4 | 426.4 / 435.9 / 429.7 | 453.2 / 457.5 / 447.9 |
| sf | 368.2 / 376.4 / 371.5 | 397.0 / 399.8 / 391.6 | 424.0 / 421.3 / 409.5 |
| fs | 363.0 / 380.3 / 377.9 | 389.4 / 402.2 / 397.3 | 414.4 / 422.3 / 414.2 |

Over the 75 points of the check (five MOS corners, three supplies, -40, -10, 27, 55 and 85 C) Gm spans
334.0 to 459.5 uS (-16.5 % to +14.9 %), and the script predicts every point within 1.73 %. At 1.2 V
alone it spans -9.7 % to +9.0 %. `python -m sizing report` gives 15.07 % as the worst Gm error over its
own grid (-40 to 85 C in six steps), and finds the present placement to be the least-error placement.
The earlier placement spanned -11.0 % to +11.0 % on the earlier cell.

## Cause

Three terms add at the project corners. The cell's Gm follows avdd by 4 to 6 % per 100 mV at a fixed
tail gate voltage (see Transconductor Gm still follows avdd). With both generators at tt and 27 C, the
check above gives -5.6 % at 1.08 V and +5.2 % at 1.32 V. The corners put ss on 1.08 V and the wcs MIM
(+10 %), and ff on 1.32 V and the bcs MIM (-10 %). So ss at 1.08 V and -40 C has Gm -16.5 % against 10 %
more capacitance, and ff at 1.32 V and -40 C +13.3 % against 10 % less. The generators are
supply-independent (below 1 mV of vt over the supply range) and cannot take out the cell's term.

The placement cannot carry the process term in full today. At 1.2 V the present widths leave ss at -8.0
to -9.7 % and ff at +6.6 to +9.0 % (table above). The search minimises the worst error over the whole
grid, and there the cell's own supply term of about +-5 % stacks on process at ss 1.08 V and ff 1.32 V.
MR2B's gate is the VBE of QB, so the term that moves VT with process also moves it with temperature. The
script's placement, given fewer points, shows which of the two binds:

| Points of the placement | vt2 wr2, wrb um | vt3 wr2, wrb um | Worst at its points | Worst at 1.2 V | Worst over the grid |
|---|---|---|---|---|---|
| 1.2 V and 27 C, five MOS corners | 1, 7 | 3.75, 4.5 | 2.83 % | 14.18 % | 20.95 % |
| 1.2 V, -40 to 85 C | 6.25, 3.5 | 7.75, 0.75 | 8.97 % | 8.97 % | 15.73 % |
| whole grid (present) | 7, 1.5 | 7.75, 2 | 15.07 % | 9.63 % | 15.07 % |

The figures are the script's place and grid_errors on the points shown, called from a scratch script that
was not kept. The 30 mV limit on vt2 - vt3 moves none of the three worst figures. At 27 C alone the
widths carry process to 2.8 %, but they give Gm a slope of about 20 % from -40 to 85 C (tt at 1.2 V goes
from -11.5 % to +8.9 %). Once temperature is in the points, the least error at 1.2 V is 9 %, with ss and
ff near -9 and +9 % as in the present placement. So the VBE gate's temperature term keeps most of the
process term in Gm, and the supply term adds about 5 % at ss 1.08 V and ff 1.32 V, which gives the 15 %
of the grid.

At the earlier placement the filter also sat at 158.4 MHz at tt with Gm within 0.7 % of 400 uS, so the
centre was about 6 % high before any corner. The integrating capacitors are sized for 150 MHz with the
schematic cell.

## Attempts

| Change | Cutoff tt / ss_hot / ss_cold / ff_cold / ff_hot (MHz) | Worst Gm error over the grid, script |
|---|---|---|
| Least Gm error over the whole grid: MZ 64 fingers, vt2 0.75 / 7 um, vt3 6.75 / 0.5 um (kept until the 6:1 cell) | 158.4 / 129.7 / 131.9 / 202.4 / 188.5 | 10.8 % |
| Least cutoff error at the five project corners, with the Gm target scaled by each MIM corner: MZ 32 fingers, vt2 1.75 / 7.5 um, vt3 3.5 / 7.5 um | 154.1 / 128.9 / 129.1 / 191.8 / 181.8 | 12.4 % |
| QB at 16 emitters, so that vb sits lower and MR2B carries a stronger process term, placed as in the second row: MZ 32 fingers, vt2 4.5 / 6.25 um, vt3 5 / 8 um | 153.7 / 126.7 / 128.3 / 192.3 / 182.2 | 12.1 % |

The first row is `python -m sizing retarget`. The other two called the script's placement with the five
project corners as its points and Gm targets of 400 uS times each MIM corner's capacitance ratio, from a
scratch script that was not kept, and the QB area was changed in the device table for that run only.
Every cutoff is the ac bench at that corner. With the whole-grid objective the script gave 10.66 % worst
for QB at 4 emitters and 10.51 % at 16 (both with one mirror unit into QB), and 22.0, 10.8, 10.8 and
11.0 % for MZ at 16, 32, 64 and 96 fingers. All of these belong to the earlier cell. None of the three
meets the row at ff_cold or ff_hot.

The row is out of reach from the generator while the cell's Gm follows avdd. On the earlier cell, a
supply term near the 1 % per 100 mV of the plan was expected to bring the whole-grid placement near +-5 %
of Gm. On the present cell the placement on the 1.2 V points alone still leaves 8.97 % (see Cause), so
the VBE gate's temperature term must also shrink before that figure holds.
