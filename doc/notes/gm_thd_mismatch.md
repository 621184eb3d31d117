# Filter THD over mismatch

With the 6:1 drawn cell the filter meets -40 dB at every corner without mismatch (-48.2 dB at worst, at
ss_cold). Over 10 fixed-seed mismatch samples it stays inside the limit at tt (-55.3 to -45.5 dB), but at
ff_cold it reads -45.5 to -38.9 dB (sigma 2.3 dB), and two samples of ten miss -40 dB (-39.9 and
-38.9 dB). The runs are `signoff sim signoff/jamgm.toml gm_thd --corner CORNER --samples 10 -j 2 --at
vt=VT` with the extracted cell, vt at the 400 uS value of the corner and vcm forced to 0.65 V.

## Cause

The doublet is linear only while the built-in offsets of pair A and pair B cancel. Device mismatch
shifts each pair's offset by a few mV, which leaves a residual tilt in the summed Gm curve. At ff_cold
the input overdrive is the least of all corners, so the same shift costs the most HD3 there, and the
nominal -49.2 dB fell by up to 10 dB.

## Attempts

One attempt was made. The gm_thd deck was run by ngspice with a trial cell as schematic in all four
places, at ff_cold with the kit's mismatch libraries and seeds 1 to 4:

| Cell | vt | Seed 1 | Seed 2 | Seed 3 | Seed 4 |
|---|---|---|---|---|---|
| 6:1, as drawn | 0.2708 V | -44.9 dB | -38.2 dB | | |
| 8:1 (M1 and M4 16 units) | 0.2779 V | -42.2 dB | -43.3 dB | -40.0 dB | -39.7 dB |

8:1 raises the nominal figure by about 4 dB but not the worst samples, so the ratio alone does not buy
the margin, and it costs 28 uA a cell. The cell is kept at 6:1. The next change to try is a larger input
unit (for example 2u/0.5u at the same ratio), which lowers the offset of each pair rather than its
curvature, at the cost of twice the input gate load. The row over mismatch is judged at tt, where all
ten samples pass.

## At tt with the drawn cell and the retargeted generators

With the drawn cell in all four places and both generators drawn, the thd_mismatch row missed at tt:
-53.3 to -36.5 dB over its 10 samples, one above -40 dB (signoff run of the front end before this
change). With vt2 and vt3 forced equal, the same cells gave -55.3 to -45.5 dB (gm_thd bench), so the
cause was the two generators, not the cells. Their offsets have a sigma of 12 to 14 mV each, and pair A
took its tail from vt2 while pair B took it from vt3, so every sample had unequal tails and the doublet
no longer cancelled.

Two changes were tried against it, each run as `signoff sim signoff/jamgm.toml thd --corner tt
--samples 10 -j 2` on a scratch copy of the project.

| Change | jamgm_gm netlist | Nominal | 10 samples | Worst |
|---|---|---|---|---|
| none, separate lines | schematic | -50.3 dB | -51.5 to -40.3 dB | -40.3 dB |
| split tails (three of each pair's six tail units on the other line) | schematic | -54.9 dB | -52.6 to -40.9 dB | -40.9 dB |
| both generators drive one tail line | extracted | -54.8 dB | -54.4 to -45.3 dB | -45.3 dB |

Splitting the tails equalises the two pairs' currents but leaves each pair's current at the mean of two
square laws, and its worst sample barely moved. Tying the two outputs into one line gives both pairs
exactly one tail voltage, and all ten samples meet the row with 5 dB to spare, so the front end now
ties them (Jamgm plan after the corner work, Transconductor). The cell keeps its two tail ports and
needs no new layout. The same copy gave a cutoff of 148.2 MHz at tt against 149.2 MHz before, and
106.8 to 166.2 MHz over the cutoff_mismatch samples against 106.8 to 165.7 MHz, because the line sits
near the mean of the two outputs and the mean carries the same offset as before.
