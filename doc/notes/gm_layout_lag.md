# Extracted transconductor lags more than its schematic

The first full drawing had every bus span its whole row at a 0.6 um pitch, the NMOS mirrors beside the
tails at the bottom of the cell, and the port lines run out to the cell's edges. Its extracted netlist
lagged 15.3 to 19.5 degrees at 150 MHz, 3.3 to 4.4 degrees more than the schematic with the same
devices. The final drawing's tails are split (see Unit input devices move the transconductor's bias
point), which moves the schematic's lag by less than 0.05 degrees.

| Corner | Schematic | First drawing | Final drawing |
|---|---|---|---|
| tt | 13.2 deg | 17.0 deg | 14.7 deg |
| ss_hot | 12.0 deg | 15.3 deg | 13.3 deg |
| ss_cold | 12.7 deg | 16.3 deg | 14.1 deg |
| ff_cold | 15.1 deg | 19.5 deg | 16.8 deg |
| ff_hot | 13.5 deg | 17.3 deg | 15.0 deg |

Runs: `signoff run signoff/jamgm_gm.toml -j 2` (phase_lag_deg of gm_drawn, extracted) and
`signoff sim signoff/jamgm.toml gm_cell --corner CORNER --samples 0` (schematic).

## Cause

The mirror nodes carried the wiring. da, db, na and nb had 25 to 28 fF of wire each in the first
drawing, against 6 fF and 2 fF in the schematic's old wire loads. Most of it was bus length that no via
needed, the 40 um run of na and nb from the bottom of the cell to the PMOS row, and neighbouring buses
0.3 um apart.

## Fix

The buses now end at their outermost via and sit at a 0.75 um pitch, the mirrors moved up under the PMOS
row, and the port lines end at their last via. The second input row runs its buses in the reverse order,
which took 2 fF off db. da and db now carry 19.7 fF of wire each, na 11.4 fF and nb 12.8 fF, and the
wiring adds 1.3 to 1.7 degrees. What is left is mostly the channel runs between the input array and the PMOS
row, and it must be taken into the rppd in series with the integrating capacitors.

The 6:1 drawing with 4u tail and PMOS units lags 13.1, 12.1, 12.7, 14.7 and 13.2 degrees extracted at tt,
ss_hot, ss_cold, ff_cold and ff_hot, 0.8 to 1.0 degrees more than its schematic
(`signoff run signoff/jamgm_gm.toml -j 2`, and gm_cell with `--schematic`).
