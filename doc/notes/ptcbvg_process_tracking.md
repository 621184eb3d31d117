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

Not fixed yet. Deeper weak inversion of MP1 and MP2 removes the PMOS share. The missing NMOS share
needs a term that grows as Kn falls. An MZ at shorter length moves more with the corner (+55 mV at
0.13 um against +47 mV at 0.5 um, same density) and is one candidate.
