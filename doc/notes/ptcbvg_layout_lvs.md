# Drawn bias generator failed LVS on its wire loads

## Failure

With build/netlist/jamgm_ptcbvg.spice as the schematic under each variant's wrapper, the first
`signoff run signoff/jamgm_ptcbvg.toml --only drc,lvs -j 2` failed LVS on both variants with "the
schematic holds ideal elements, which can't be drawn: X1/XCP1, X1/XCP2, X1/XCP3, X1/XCP4, X1/XCP5 and 9
more".

## Cause

The generator's schematic carries fourteen cparasitic wire loads (CP1 to CP14, 2 to 30 fF), which
estimate the wiring for schematic runs. They have no drawn counterpart, and LVS takes them for ideal
capacitors.

## Fix

The schematic of each variant for LVS is its wrapper with build/netlist/jamgm_ptcbvg_drawn.spice, a
copy of the netlist that make writes without the cparasitic lines. The extraction carries the wiring
in their place. The schematic copies in the ptcbvg_drawn bench keep the wire loads, so the start-up
comparison there sets the estimate against the extraction.
