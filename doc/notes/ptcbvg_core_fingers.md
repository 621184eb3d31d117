# jamgm_ptcbvg: finger width of the core pair sets k

## Failure

With MP1 drawn as two 10 um fingers, like the sixteen 10 um fingers of MP2, the core copy ib at tt and
1.2 V fell from 2.59 to 0.99 uA and vt2 from 330 to 229 mV (`python -m sizing supply`, schematic, same R1
and widths otherwise).

## Cause

The kit's PSP model gives each finger its own edge and stress terms, so the current of a 20 um device at
a given VSG depends on how it is split. The single 20 um finger carried less current per um than the
10 um fingers of MP2, which made the effective k far larger than 8. The PTAT drop is n vt ln k with k the
ratio of currents per unit VSG, not of drawn widths, and the core current goes as the square of that drop
through the MG loop. A few percent change in the effective k is therefore tens of percent in ib.

## Fix

Every finger of the generator is now 10 um or less, and the design no longer leans on the wide-finger
error: MP1 is two 10 um fingers, and MA1 and MA2 are two 8 um fingers each (they were single 16 um
fingers). R1 went from 1 um to 1.3 um wide to bring ib back. The current is steep in R1's width, because
MR1 and its gate diode MG form a loop whose gain rises with R1's conductance:

| R1 width | ib at tt, 1.2 V | ib at ss_cold | ib at ff_hot | ib spread over supply, tt |
|---|---|---|---|---|
| 1 um | 0.99 uA | 0.96 uA | 0.98 uA | +-0.57 % |
| 1.25 um | 2.15 uA | 2.15 uA | 2.10 uA | +-0.79 % |
| 1.3 um (kept) | 2.44 uA | 2.46 uA | 2.37 uA | +-0.84 % |
| 1.4 um | 3.09 uA | 3.18 uA | 2.99 uA | +-0.97 % |
| 1.6 um | 4.70 uA | 5.03 uA | 4.49 uA | +-1.36 % |

Each row is `python -m sizing supply` on the schematic with that width (vt2 generator, 1 um by 1 um
diode on ib). Past 1.4 um the supply spread grows quickly, so we kept 1.3 um, where ib is about 2.4 uA
and no longer rises at ss_cold as it did with the wide finger. The retargeting to the drawn
transconductor was run with these fingers.
