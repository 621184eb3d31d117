# jamgm_ptcbvg: finger width of the core pair sets k

## Failure

With MP1 drawn as two 10 um fingers, like the sixteen 10 um fingers of MP2, the core copy ib at tt and
1.2 V fell from 2.59 to 0.99 uA and vt2 from 330 to 229 mV (`python -m sizing supply`, schematic, same R1
and widths otherwise).

## Cause

The kit's PSP model gives each finger its own edge and stress terms, so the current of a 20 um device at
a given VSG depends on how it is split. The PTAT drop is n vt ln k with k the ratio of currents per unit
VSG, not of drawn widths, and the core current goes as the square of that drop through the MG loop. A
few percent change in the effective k is therefore tens of percent in ib.

## Fix

MP1 stays one 20 um finger, which is what the sizing script was characterised on, and the layout must
keep it so. If the drawn cell needs equal fingers, R1 must be widened to about 1.6 um to restore ib, and
`python -m sizing characterise` and `report` rerun before the widths of R2 and R2B are kept.
