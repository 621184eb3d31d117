# jamgm_ptcbvg: process tracking

## Failure

With both generators on the cell at 1.2 V and 27 C, Gm is 321 uS at ss and 498 uS at ff against
404 uS at tt (ngspice, dr3 bench). The cell needs VT to move +56 mV at ss and -54 mV at ff. The
generators move about +32 and -30 mV. At the crossings sf and fs, where the NMOS moves half as far,
the sizing script predicts Gm within 2 % of tt.

## Cause

The core pair runs in moderate inversion (n from 1.37 at ss to 1.65 at ff at 27 C), so dVSG, and with
it the PTAT share and the core current, falls at the slow PMOS corner. This pulls VT down by about a
quarter of the PMOS threshold shift. The NMOS terms alone follow about 0.9 of the tail threshold shift,
while the cell needs about 1.2 of it, because the overdrive must rise as Kn falls.

## Fix

R2 is now two MOS resistors in parallel. MR2 keeps a gate that follows the core (rg2, a copy of the R1
gate), so its share of VT is PTAT with no process term. MR2B has its gate on vb, the VBE of an npn13G2
diode, which follows neither Vthn nor avdd. At ss its overdrive vb - Vthn shrinks and Kn falls, so its
share of VT rises, and at ff it falls. The weight of the term is set by the width wrb, and the two
generators take different wr2 and wrb.

With vt2 at wr2 = 1.5 um, wrb = 3.25 um and vt3 at wr2 = 2.5 um, wrb = 3 um, Gm of one cell with both
generators at 1.2 V and 27 C is 387.4 (tt), 410.5 (ss), 370.7 (ff), 401.7 (sf) and 376.8 uS (fs), from
`python -m sizing check` (dr3 bench, schematic netlists). The first generator gave 321, 404 and 498 uS at
ss, tt and ff. The process spread at 27 C is now 10 % from ss to ff against 43 % before, and the skewed
corners sit between tt and the NMOS corner they share, as an NMOS-only term should.

The widths and Gm figures above belong to the first transconductor cell. Since the retargeting to the
6:1 drawn cell, vt2 uses wr2 = 7 um, wrb = 1.5 um and vt3 wr2 = 7.75 um, wrb = 2 um, and Gm at 1.2 V and
27 C is 400.3 (tt), 368.0 (ss), 435.9 (ff), 399.8 (sf) and 402.2 uS (fs) from `python -m sizing check`.
The skewed corners now sit within 0.6 % of 400 uS, while ss and ff sit at -8.0 and +9.0 %. Why the
placement leaves that much of the process term is in jamgm_ptcbvg: Gm and cutoff over process, supply
and temperature, Cause.
