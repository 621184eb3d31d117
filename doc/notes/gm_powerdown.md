# Transconductor power-down switches

jamgm_gm has an enable input, en, driven by the avdd-level en_a of jamgm_ref. Two small PMOS switches,
MDA and MDB, connect the diode nodes da and db to vdd while en is low. With da and db at vdd, both PMOS
loads and all four PMOS copies have no gate drive, so nothing the input pairs or the tails leak can be
repeated into the outputs or the NMOS mirrors. While en is high the switches are off and the cell works
as before.

| Port | Direction | Meaning |
|---|---|---|
| en | input | high (avdd) in operation, low pulls da and db to vdd |

The port comes last, after vt3. In jamgm_afe every Xgm line ends in en_a, and the cell benches tie en to
avdd.

## Why the cell needed it

In power-down the generators pull vt2 and vt3 to vss, but each 4u/0.5u tail unit still leaks about
14 nA at ff_hot. That current flows through the diode loads, and the copies repeat it into the outputs
and the mirrors, so every cell drew about 0.66 uA of avdd. The four cells alone used most of the 2 uA
budget, and the powerdown bench read 3.17 uA on avdd.

## Sizes

| Device | Size | Why |
|---|---|---|
| MDA, MDB | 0.3u/0.13u | near the kit's minimum, for the least load on da, db and en |

A switch only has to hold its node at vdd against a few hundred nA, so any width is enough. Off, it
adds a fraction of a femtofarad of junction and overlap to da or db, next to 25 fF of wiring and the
gates of six 4u loads, and its leakage is negligible against the cell's 100 uA or more.

## Layout

The switches sit at the two ends of the PMOS row, outside the row's dummies, MDA on the left (da side)
and MDB on the right. They share the row's NWell, ntap ring and pSD implant. The row got a fourth gate
bus for en below the others, and en leaves on a Metal3 line at the far left, labelled at its lower end
like the other ports (see Transconductor layout).

## Figures

Power-down current at ff_hot (`signoff sim signoff/jamgm.toml powerdown --corner ff_hot --samples 0`,
extracted jamgm_gm, the other cells from their schematics):

| | avdd | dvdd | Total |
|---|---|---|---|
| Before | 3.17 uA | 0.23 uA | 3.40 uA |
| With the switches | 1.30 uA | 0.23 uA | 1.53 uA |

The limit is 2 uA.

In operation the switches change the cell very little. Gm at 10 MHz and the lag at 150 MHz with node
and input CM at 0.65 V:

| Corner | Gm, extracted, before | Gm, extracted, now | Lag, schematic, before | Lag, schematic, now | Lag, extracted, before | Lag, extracted, now |
|---|---|---|---|---|---|---|
| tt | 399.7 uS | 399.7 uS | 12.26 deg | 12.30 deg | 13.12 deg | 13.43 deg |
| ss_hot | 399.8 uS | 399.8 uS | 11.34 deg | 11.37 deg | 12.12 deg | 12.39 deg |
| ss_cold | 399.9 uS | 399.9 uS | 11.85 deg | 11.89 deg | 12.75 deg | 13.04 deg |
| ff_cold | 399.6 uS | 399.6 uS | 13.70 deg | 13.75 deg | 14.71 deg | 15.07 deg |
| ff_hot | 400.0 uS | 400.0 uS | 12.41 deg | 12.45 deg | 13.21 deg | 13.53 deg |

The schematic figures come from `signoff sim signoff/jamgm.toml gm_cell --corner CORNER --samples 0
--schematic`, which bisects vt for 400 uS, and the extracted ones from the gm_drawn bench of `signoff run
signoff/jamgm_gm.toml -j 2`, at the vt of each corner in its configuration.

The schematic vt for 400 uS does not move. The switches' own junctions and overlap add 0.04 degrees of
lag on the schematic, and the extracted cell lags about 0.3 degrees more than before. The layout added 1.2 fF of wiring to da and 2.2 fF to db, from
the da and db buses that now run to the row ends and from the en gate bus beside the db gate bus.

The filter cutoff with the present generators (`signoff sim signoff/jamgm.toml ac --corner CORNER
--samples 0`, extracted jamgm_gm):

| Corner | Cutoff before | Cutoff now | Change |
|---|---|---|---|
| tt | 151.25 MHz | 151.88 MHz | +0.42 % |
| ss_hot | 114.01 MHz | 114.46 MHz | +0.39 % |
| ss_cold | 118.72 MHz | 119.22 MHz | +0.42 % |
| ff_cold | 193.97 MHz | 194.71 MHz | +0.38 % |
| ff_hot | 179.15 MHz | 179.88 MHz | +0.41 % |

The cutoff rises by about 0.4 % at every corner, from the extra lag. gm_filter, with vt2, vt3 and vcm
forced, shows the same rise (see The transconductor cell and the integrating capacitors, Figures). The ac bench misses its 127 to
173 MHz window at four corners both before and after, because the generators do not yet deliver the
400 uS vt (see The transconductor cell and the integrating capacitors).
