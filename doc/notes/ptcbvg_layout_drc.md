# Drawn bias generator failed NBL.b between its PMOS bands

## Failure

The first `signoff run signoff/jamgm_ptcbvg.toml --only drc,lvs -j 2` found four NBL.b errors in each
variant (nBuLay space 1.5 um), all on one line at y = 73.2 um in jamgm_ptcbvg_a and 72.95 um in
jamgm_ptcbvg_b. That line was the gap between the ntap ring of the PMOS mirrors and the rings of the core
and pair wells above it.

## Cause

The ntap1 PCell draws nBuLay 0.24 um beyond its Activ. The two bands' NWells were 1.0 um apart, so the
rings' Activ was 1.6 um apart and their nBuLay only 1.12 um. The wells are on different nets (vdd
against b, a and s), which also wants 1.8 um of NWell space (NW.b1), though the deck reported only
NBL.b.

## Fix

The PMOS bands' NWells are 2.0 um apart. The NWells within the core band are 1.8 um apart, which leaves
2.4 um between their rings' Activ and 1.92 um of nBuLay space.
