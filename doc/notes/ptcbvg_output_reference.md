# jamgm_ptcbvg: output referenced to an NMOS diode

## Failure

With VT = VSG of a PMOS at the core density plus the PTAT drop, VT came out near 0.40 V at tt and
27 C, while the cell needs 0.326 V. A 16 uA PMOS diode of 80 um by 0.13 to 1 um still has a VSG of
0.36 to 0.39 V, and the PTAT term can only add to it.

## Cause

The sg13_lv PMOS threshold lies above the VT that the cell needs, so no practical width brings its VSG
low enough. A PMOS reference also moves with the PMOS corner, which the cell does not need.

## Fix

The output current flows through MZ, an NMOS diode at the tail length (0.5 um), then through R2 to vss,
so VT = VGS(MZ) + (6 R2 / R1) dVSG. MZ follows Vthn at the tail length. R1 and R2 both have their sources
on vss and their gates on rg, so their ratio is set by geometry. R1 moved below the MP2 diode for the
same reason: in the source of MP2 it needed a gate above 1 V, which 1.08 V does not allow.
