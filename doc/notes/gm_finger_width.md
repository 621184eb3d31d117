# Transconductor tails and loads drawn in fingers wider than 4 um

The drawn cell had its tails as 12u single fingers and its PMOS loads and copies as 8u single fingers,
against the 4 um finger limit of Wide single fingers do not carry the current of their width. The bias
point of the cell therefore rested on the models' width term for wide fingers.

## Cause

The units were chosen for the common-centroid input array only. The tails and loads kept the widths
of the single-device cell.

## Fix

The tails are now six 4u/0.5u units each in an ABBA ABBA ABBA row, and every PMOS is two 4u/0.18u units.
The gm_cell deck, run by ngspice on the 4:1 cell with only this change, shows what it moved:

| Corner | vt for 400 uS, 12u tails | 4u tails | Cell current | Lag at 150 MHz | HD3, one cell |
|---|---|---|---|---|---|
| tt | 0.2562 V | 0.2807 V | 111 uA, unchanged | 13.2 deg, unchanged | -38.3 dB, unchanged |
| ss_hot | 0.2826 V | 0.3095 V | 150 uA, unchanged | 12.0 deg, unchanged | -42.2 dB |
| ff_cold | 0.2407 V | 0.2627 V | 76 uA, unchanged | 15.1 deg, unchanged | -32.4 dB, unchanged |

The 4u tail units need about 25 mV more gate voltage for the same current, which also keeps vt well
clear of weak inversion at ff_hot. Splitting the PMOS alone moved vt by less than 0.1 mV and the lag
by less than 0.05 degrees. The least VDS - Vdsat is unchanged within 1 mV, because the current is.
