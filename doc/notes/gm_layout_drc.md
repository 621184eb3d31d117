# First transconductor drawing failed DRC and its extraction hung

The first `signoff run signoff/jamgm_gm.toml -j 2` reported 15 pSD.b, 8 pSD.c1 and 12 M1.b errors, and
Magic's extraction had written no netlist after ten minutes, when we stopped it.

## Cause

The PMOS PCells each draw their own pSD 0.18 um beyond Activ, which leaves 0.04 um slits between
neighbours at a 1.26 um pitch (pSD.b). The tap rings were four ptap1 or ntap1 strips with a gap at each
corner bridged by plain Activ, Metal1 and pSD. The long strips' Metal1 stops short of their ends, so the
bridges left Metal1 notches (M1.b) and isolated Metal1 pieces, and the pSD bridge had no margin around
the Activ (pSD.c1). We did not find why Magic hung, but it extracted in a second once the corners were
redrawn, so we suspect the isolated Metal1 pieces.

## Fix

One pSD rectangle covers the whole PMOS row, and each ring's Metal1 and pSD are drawn as whole frames
over the PCell strips, with the pSD frame 0.1 um beyond the Activ on both sides.
