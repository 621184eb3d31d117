# jamgm_ptcbvg: supply rejection

## Failure

The first generator moved its core current by +-17 % at tt (2.06, 2.49 and 2.92 uA at 1.08, 1.2 and 1.32
V) and by +-28 % at ss_cold, and vt by about 12 mV each way. The cutoff followed, from 125.2 to 179.9 MHz
at tt (ac bench at 1.08, 1.2 and 1.32 V, schematic). The target is +-2 % of core current and +-2 mV of vt
at tt, ss_cold and ff_hot.

## Cause

Two effects, and a loop that multiplied them. The level shifter MX2 had its drain on the mirror diode, so
its VDS moved one for one with avdd while MX1's did not, and b - a moved by 7.5 mV over the supply range
at tt, against a PTAT drop of 80 mV. The mirror outputs also saw unequal VSD. The resistor gate diode MG,
fed by a copy of the core current, then closed a positive loop with a gain near 0.7, which made the error
about three times larger. With rg held by an ideal source the same circuit moved only +-2.9 % at tt.

## Fix

The level shifter is gone. A two-stage amplifier (MA1, MA2 on the tail MMT, loads MN1 and MN2, second
stage MNO into the mirror diode MM0) holds a = b directly. Both core mirror devices now drive nodes about
0.4 V above vss that sit within a few mV of each other, and every other mirror output is a ground-referred
node, so a supply step shifts every VSD alike. The MG loop stays, because it is what makes the resistor
overdrive free of Vthn, but the errors it multiplies are now small.

Figures from `python -m sizing supply` (generator alone, 1 um by 1 um diode on ib, schematic netlist,
MOS and passive corner of each project corner), with the core in 10 um fingers, R1 at 1.3 um and the
widths placed for the drawn transconductor:

| Generator | Corner | ib at 1.08 / 1.2 / 1.32 V (uA) | ib spread | vt spread |
|---|---|---|---|---|
| vt2 | tt | 2.413 / 2.437 / 2.455 | +-0.85 % | +-0.66 mV |
| vt2 | ss_cold | 2.430 / 2.460 / 2.482 | +-1.05 % | +-0.55 mV |
| vt2 | ff_hot | 2.353 / 2.374 / 2.392 | +-0.82 % | +-0.86 mV |
| vt3 | tt | 2.413 / 2.437 / 2.455 | +-0.85 % | +-0.44 mV |
| vt3 | ss_cold | 2.430 / 2.460 / 2.482 | +-1.05 % | +-0.44 mV |
| vt3 | ff_hot | 2.353 / 2.374 / 2.392 | +-0.82 % | +-0.51 mV |

## Attempts

Each attempt was run on the generator alone with a throwaway copy of the deck above (op at the three
supplies, tt, ss_cold and ff_hot) and the change applied to the device table. The decks were not kept.
Figures are the core current spread at tt / ss_cold / ff_hot.

| Change | Spread |
|---|---|
| First generator, as landed | 17.6 / 28.1 / 12.0 % |
| Self-cascode level shifter (MX 4u/4u under 32u/0.5u) | 9.2 / 17.4 / 5.7 %, MXC2 in triode at ss_cold 1.08 V |
| Same, plus self-cascode PMOS mirrors | 8.7 / 18.1 / 5.3 %, m too low at 1.08 V |
| Level shifter 16u/4u in weak inversion, mirrors at L = 2 um | 12.4 / 19.2 / - % |
| Resistor gate from g (VSG of MP1 plus VGS of MX1) | 5.4 / 14.7 / 2.9 %, core current then follows the PMOS corner |
| Resistor gate from vt | several operating points, 0.003 to 7 uA |
| One-stage amplifier driving the mirror gate | 22 / 20 / 33 %, MA1 in triode because p sits near vdd |
| Two-stage amplifier, R1 gate on a VBE | 0.27 / 1.05 / 0.21 %, but the core current fell from 5.3 to 2.3 uA over temperature and VT with it |
| Two-stage amplifier, R1 gate from MG (kept) | 0.74 / 1.04 / 0.68 % |

## Tied line at the present sizes

`python -m sizing tied` holds both generators on one vt line, as the front end does, and sweeps avdd at
each project corner's MOS, passive and HBT corner and temperature (schematic generators, operating
point):

| Corner | vt at 1.08 / 1.20 / 1.32 V | Change from 1.08 to 1.32 V |
|---|---|---|
| tt | 290.36 / 290.91 / 291.34 mV | +0.98 mV |
| ss_hot | 306.05 / 306.75 / 307.27 mV | +1.22 mV |
| ss_cold | 373.85 / 374.40 / 374.80 mV | +0.95 mV |
| ff_cold | 277.55 / 278.00 / 278.35 mV | +0.80 mV |
| ff_hot | 212.06 / 212.69 / 213.20 mV | +1.14 mV |

The line rises by 0.8 to 1.2 mV over the supply range at every corner, which is 1.0 to 1.6 % of Gm at the
cell's 1.3 % per mV. The startup bench on the extracted generators reads the same values at the corners'
own supplies (290.92, 306.06 and 373.86 mV at tt, ss_hot and ss_cold).
