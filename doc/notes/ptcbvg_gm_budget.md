# jamgm_ptcbvg: Gm over process, supply and temperature

## Failure

The cutoff budget leaves Gm +-6 % of its typical value over process, supply, temperature and mismatch
together (target 400 uS per cell). With the present generators, Gm of one cell biased by both (dr3 bench
through `python -m sizing check`, schematic netlists, 45 points) spans 351.9 uS (fs, 1.08 V, 85 C) to
445.5 uS (ss, 1.32 V, -40 C), -12.0 % to +11.4 %. At 1.2 V alone it spans 370.7 uS (ff, 27 C) to 423.3
uS (ss, -40 C), -7.3 % to +5.8 %, before mismatch.

| MOS | 1.08 V, -40 / 27 / 85 C | 1.2 V, -40 / 27 / 85 C | 1.32 V, -40 / 27 / 85 C |
|---|---|---|---|
| tt | 379.0 / 366.0 / 369.6 | 402.4 / 387.4 / 396.0 | 422.3 / 404.4 / 413.8 |
| ss | 395.6 / 383.4 / 375.5 | 423.3 / 410.5 / 414.9 | 445.5 / 430.7 / 438.4 |
| ff | 367.6 / 352.2 / 356.8 | 389.1 / 370.7 / 376.8 | 408.2 / 386.3 / 391.9 |
| sf | 389.7 / 378.7 / 385.5 | 415.0 / 401.7 / 412.8 | 436.3 / 420.0 / 432.3 |
| fs | 371.6 / 355.9 / 351.9 | 393.8 / 376.8 / 382.3 | 412.8 / 392.9 / 399.2 |

The sizing script predicts every point within 2.2 % of these.

## Cause

The largest term is now the supply, and it comes from the cell, not from the bias. vt2 and vt3 move by
less than 2 mV from 1.08 to 1.32 V (dr4 bench at tt: 328.9 / 330.0 / 330.8 mV and 314.2 / 315.1 / 315.7
mV), which is worth under 2 % of Gm, yet Gm moves 366.0 / 387.4 / 404.4 uS at the same points. That is
the load term of jamgm_gm noted in the design review (output PMOS VSD following avdd).

Temperature leaves a bow of about 4 % at every corner (Gm high at -40 C, lowest near 27 C), because the
two shares of VT do not bend like 1/Kn does. Process leaves ss about 6 % above ff at 27 C.

The filter itself stays in its window. The ac bench (`signoff sim signoff/jamgm.toml ac --corner CORNER
--samples 0 --at vdd=1.08,1.2,1.32`, schematic) gives 137.3 / 147.5 / 156.0 MHz at tt, 135.0 / 147.2 /
157.3 MHz at ss_cold and 150.1 / 159.8 / 168.0 MHz at ff_hot, against 127 to 173 MHz. The first
generator gave 125.2 to 179.9 MHz at tt and 77.4 to 137.5 MHz at ss_cold.

## Attempts

| Change | Result |
|---|---|
| MZ 36 um, R2 and R2B at 2.5 um length, widths placed by hand on a 5 by 5 grid | VT off the needed value by up to 13 mV (about 12 % of Gm) at 1.2 V, ss high, ff and fs low at 85 C |
| MZ 72 um with four or three output units | up to 17 and 25 mV, the PTAT share fell with the current |
| MZ 144 um, R2 at 5 um, widths 2 / 2 um and 5 / 3.75 um from the script | 378.1 to 429.5 uS at 1.2 V (-5.5 % to +7.4 %), but vt2 and vt3 100 mV apart at tt |
| Same, widths 1.5 / 3.25 um and 2.5 / 3 um, vt2 and vt3 within 30 mV (kept) | table above |

The first three were run on throwaway decks of the generator alone against the VT that the cell's Gm
sweep asks for, and the third with `python -m sizing check`.
