# The transconductor cell and the integrating capacitors

jamgm_gm is the one transconductor used in all four filter positions. Two NMOS pairs share their drains,
pair A with its tail on vt2 and pair B on vt3. Each pair is unbalanced 6:1, and the two are skewed in
opposite directions, so the cell is a multi-tanh doublet whose built-in offsets cancel. PMOS diodes
carry I1 + I3 and I2 + I4, and PMOS copies plus NMOS mirrors give IoP = I1 + I3 - I2 - I4. There is no
CM port. The CMFB block of each node pair sets the node CM. The en input (en_a in jamgm_afe) turns the
loads and copies off in power-down (see Transconductor power-down switches).

We judge the cell with vt2 and vt3 forced to the value that gives 400 uS at each corner, which is what a
compensated generator pair must deliver, so that the cell's own errors show apart from the generators'.
The cell benches use stand-in sources for the generators and vcm for that reason (see Benches below).

## Sizes

Every device is drawn as repeated unit devices no wider than 4 um, and the schematic carries the same
units (see Transconductor layout).

| Device | Drawn as | Why |
|---|---|---|
| M1, M4 | 12 x 1u/0.5u | wide side of each 6:1 pair |
| M2, M3 | 2 x 1u/0.5u | narrow side of each 6:1 pair |
| MTA, MTB | 6 x 4u/0.5u | tail Vdsat at ss_hot, and vt stays at 0.20 V or above at ff_hot |
| MPA, MPB, copies | 2 x 4u/0.18u | low VSG for the input drains at ss_hot, short L for the mirror pole |
| MNA, MNB, MNA1, MNB1 | 1.2u/0.18u | matching, same L as the PMOS copies |
| MDA, MDB | 0.3u/0.13u | power-down switches, off in operation |

The ratio was chosen on the drawn units (see Unit input devices move the transconductor's bias point).
6:1 keeps one cell's HD3 near -43 dB at the cold corners, where 4:1 gave -32 dB. Each input side loads
its node with 14 units of 1u/0.5u gate, 40 % more than the 4:1 cell.

The tail gate voltage that gives 400 uS (gm_cell, schematic, node and input CM 0.65 V, vt2 = vt3), which
is also the vt of each corner in signoff/jamgm_gm.toml:

| Corner | vt for 400 uS | 4:1 cell as drawn | Cell current |
|---|---|---|---|
| tt | 0.2908 V | 0.2562 V | 138 uA |
| ss_hot | 0.3216 V | 0.2826 V | 184 uA |
| ss_cold | 0.3844 V | 0.3505 V | 114 uA |
| ff_cold | 0.2708 V | 0.2407 V | 96 uA |
| ff_hot | 0.2018 V | 0.1667 V | 161 uA |

The generators must deliver 30 to 39 mV more than for the 4:1 cell, about 25 mV of it from the 4u tail
units.

## Integrating capacitors

| Part | Now | Before |
|---|---|---|
| C1, each side | cap_cmim 19.8u x 19.8u | 19.6u x 19.6u |
| C2, each side | cap_cmim 12.52u x 12.52u | 12.4u x 12.4u |
| rppd in series with C1 | w 2u, l 0.6u | l 0.98u |
| rppd in series with C2 | w 2u, l 1.6u | l 2.39u |

The capacitors are set on the extracted cell, which lags 12.1 to 14.7 degrees at 150 MHz. The cutoff
spread over the corners is mostly the node capacitance, and it leaves little room in 127 to 173 MHz, so
the rppd lengths were chosen for the narrowest spread rather than for full lag cancellation. A shorter
rppd lifts the ss_hot cutoff a little more than the ff_cold one. The ratio of the ff_cold to the ss_hot
cutoff went from 1.336 with the old lengths to 1.323 at 0.6u and 1.6u, at the cost of more peaking at
ff_cold. The MIM sides were then scaled to
centre the slow and fast corners in the window. The gm_filter deck with the extracted cell and the
lengths listed, run by ngspice before the capacitors were scaled, gave:

| rppd C1, C2 | ss_hot cutoff | ff_cold cutoff | Peaking at ff_cold |
|---|---|---|---|
| 0.98u, 2.39u | 128.3 MHz | 171.5 MHz | 0.49 dB |
| 1.2u, 2.39u | 127.4 MHz | 171.0 MHz | 0.45 dB |
| 0.98u, 2.8u | 127.7 MHz | 170.8 MHz | 0.49 dB |
| 0.8u, 2.0u | 129.8 MHz | 172.6 MHz | 0.54 dB |
| 0.6u, 1.6u | 131.4 MHz | 173.8 MHz | 0.59 dB |

The wire loads XW1 to XW4 are unchanged.

## Figures

The cell columns come from the schematic, the filter columns from the extracted cell in all four
positions, with vt2 = vt3 at the 400 uS value of each corner and vcm forced to 0.65 V.

| Corner | Gm per 100 mV of avdd | Lag at 150 MHz, schematic | Lag, extracted | Least VDS - Vdsat | HD3, one cell | Filter THD, source CM vcm - 50 mV | vcm | vcm + 50 mV | Cutoff | Peaking |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.99 % | 12.3 deg | 13.4 deg | 125 mV | -48.1 dB | -53.8 dB | -54.2 dB | -54.4 dB | 148.2 MHz | 0.19 dB |
| ss_hot | 4.96 % | 11.4 deg | 12.4 deg | 58 mV | -49.1 dB | -53.6 dB | -53.2 dB | -52.2 dB | 129.7 MHz | 0.03 dB |
| ss_cold | 5.94 % | 11.9 deg | 13.0 deg | 66 mV | -43.0 dB | -48.2 dB | -48.5 dB | -48.7 dB | 133.4 MHz | 0.11 dB |
| ff_cold | 4.67 % | 13.7 deg | 15.1 deg | 183 mV | -43.4 dB | -48.4 dB | -49.2 dB | -49.8 dB | 170.9 MHz | 0.58 dB |
| ff_hot | 3.08 % | 12.5 deg | 13.5 deg | 184 mV | -51.4 dB | -57.0 dB | -57.6 dB | -58.1 dB | 164.7 MHz | 0.30 dB |

The cell columns come from gm_cell and gm_hd3 (`signoff sim signoff/jamgm.toml BENCH --corner CORNER
--samples 0 --schematic`), the extracted lag from `signoff run signoff/jamgm_gm.toml -j 2`, the cutoff
and peaking from gm_filter and the THD from gm_thd (`signoff sim signoff/jamgm.toml gm_thd --corner
CORNER --samples 0 --at vt=VT --at cmoff=OFFSET`, vt from the table above). The least VDS - Vdsat was
taken on the schematic with the input CM at the node CM and 50 mV either side, by a headroom step that
gm_cell had then. The extracted cell gives the same HD3 within 0.2 dB (gm_hd3 without `--schematic`).
Every figure but the supply term meets its limit, and the filter THD also meets the -46 dB stretch at
every corner without mismatch.

The lag, cutoff and peaking columns are from the cell with its power-down switches. The HD3 and THD
columns were taken before the switches and were not run again. The same gm_filter runs without the
switches gave 147.5, 129.1, 132.8, 170.3 and 164.0 MHz (tt, ss_hot, ss_cold, ff_cold, ff_hot), so the
switches raised the cutoff by about 0.4 % at every corner.

Other figures, at tt unless named:

| Figure | Value | Run |
|---|---|---|
| Four cells, supply current | 552 uA | gm_cell, 4 x 138.1 uA |
| Filter THD over mismatch | -55.3 to -45.5 dB (sigma 3.4 dB) | gm_thd, 10 samples, `--at vt=0.2908` |
| Filter THD over mismatch at ff_cold | -45.5 to -38.9 dB (sigma 2.3 dB) | gm_thd, 10 samples, `--at vt=0.2708` |
| Front end supply current, forced vt and vcm | 1051 uA | gm_filter |

The cutoff from gm_filter over mismatch is not a cell figure: the bench's own test cell sets vt, and its
mismatch moves vt by 4.5 mV sigma, which a real generator would not do.

## Node CM window

The window is the node CM at which every device of the cell keeps 50 mV of VDS - Vdsat with the input
CM at the node CM and 50 mV either side, at the 400 uS vt of each corner. It comes from the gm_cell deck
with its former headroom step, run by ngspice on the schematic netlist with the node CM stepped from 0.575
to 0.775 V in 25 mV steps, and the ends are interpolated between steps.

| Corner | Low end | High end | Least margin at 0.65 V |
|---|---|---|---|
| tt | 0.565 V | above 0.775 V (140 mV there) | 125 mV |
| ss_hot | 0.646 V | 0.701 V | 58 mV |
| ss_cold | 0.632 V | 0.778 V | 66 mV |
| ff_cold | below 0.575 V (118 mV there) | above 0.775 V (292 mV there) | 183 mV |
| ff_hot | below 0.575 V (119 mV there) | above 0.775 V (225 mV there) | 184 mV |

The tail sets the low end and M1, with the input CM 50 mV high, sets the high end. So vcm must land
between 0.646 and 0.70 V at ss_hot and between 0.632 and 0.778 V at ss_cold. The CM path today gives
0.68 to 0.75 V over the corners, which fits only if its ss_hot value is among the lower ones.

## Still missed

- Gm against avdd: 3.1 to 5.9 % per 100 mV against 1 %. See Transconductor Gm still follows avdd.
- Output offset above the 20 mV aim. See Output offset above the 20 mV aim.
- Filter THD over mismatch at ff_cold: two samples of ten above -40 dB (-38.9 dB at worst). See
  Filter THD over mismatch at ff_cold.
- Supply current: 552 uA for four cells at tt against the 480 uA budget, from the doublet at 6:1.
  The macro stays well inside its 2 mA limit.
- The cutoff and THD figures above hold only once vt2, vt3 and vcm reach the stand-in values. The benches
  that run on the present generators and jamgm_ref (ac, thd, dr2, dr4, dr6) were not run with this cell.
- The cutoff margins are small at both ends: 2.7 MHz at ss_hot and 2.1 MHz at ff_cold, before mismatch
  of the generators.

## Benches

| Bench | What it does |
|---|---|
| gm_cell | one cell, outputs held at cm, bisects vt for 400 uS, then lag, current and supply step |
| gm_hd3 | the same cell with 100 mV peak at 10 MHz, THD of the output current |
| gm_filter | jamgm_afe with the tail line and vcm forced, a test cell at vcm sets vt; cutoff, peaking, node CM, offset |
| gm_thd | the whole macro as in the thd bench, with the tail line and vcm forced to given values |

The forced sources in gm_filter and gm_thd drive the generator outputs inside the core through its
hierarchical node names (xdut.xcore.vt in gm_filter). They are bench stand-ins only and go once the generators and
jamgm_ref deliver these values.

Neither gm_cell nor gm_filter probes a device by name any more, because the extracted netlist renumbers
the drawn cell's devices, and both run on the extracted cell as well as with `--schematic`. The headroom
bench judges every saturated device of the four extracted cells in the front end, with the source CM at
vcm and 50 mV either side. The cell's own headroom at its 400 uS vt, in the tables above, is no longer
measured by any bench.
