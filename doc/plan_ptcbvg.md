# Compensated bias generator (jamgm_ptcbvg)

Each transconductor takes its two tail gate voltages, vt2 and vt3, from two copies of jamgm_ptcbvg. The
copies share one topology and differ only in the widths of their output resistors, which gives the two
knobs that place the cutoff over temperature and process. The cell drawing is generated from the device
table in sizing/schematic.py.

## Circuit

The core is a subthreshold PMOS pair. MP1 (one unit, gate and drain on vss, source a) and MP2 (k = 8
units, diode-connected, source b) carry equal currents from the mirror devices MM1 and MM2. MP2's drain
sits on the MOS resistor MR1. A two-stage error amplifier forces a = b:

- MA1 and MA2 are a PMOS pair on a tail MMT, with the NMOS mirror MN1 and MN2 as load. Its output o
  drives MNO, which sinks the current of the mirror diode MM0, and MM0's gate p drives every PMOS mirror.
- With a = b, the drop across MR1 is VSG1 - VSG2 = n vt ln k, so the core current is I = n vt ln k / R1.
- CC (about 75 fF of cap_cmim) with RZ (rhigh, about 55 kohm) in series sits on o and sets the
  loop's dominant pole and a damping zero.

MR1's gate rg is the NMOS diode MG, fed by four mirror units. MG runs in strong inversion, so its
overdrive follows sqrt(I/Kn). Because I itself is set by R1, this loop settles where the overdrive is
proportional to n vt ln k and to a ratio of NMOS sizes, so it carries no Vthn and no Kn term. The same
loop gives I proportional to Kn (n vt ln k)^2, which keeps ib near 2.5 uA at every corner.

The output stage takes six mirror units into MZ, an NMOS diode at the tails' length (0.5 um), whose
source sits on z. Two MOS resistors in parallel, MR2 and MR2B, carry that current from z to vss:

| Device | Gate | Role |
|---|---|---|
| MR2 (width wr2) | rg2, a copy of rg made by MG2 | PTAT share, no process term |
| MR2B (width wrb) | vb, the VBE of the npn13G2 diode QB | process share and extra slope at high temperature |

So VT = VGS(MZ) + z, with z = 6 I / (G2 + G2B). MZ sits with its source on z, so its VGS also rises a
little with z by the body effect, which the sizing script fits. G2 follows I like R1 does, so 6 I / G2 is n vt ln k times
a ratio of like devices. G2B is Kn (vb - Vthn) times the width, and vb follows neither Vthn nor avdd.

## How supply, process and temperature enter

Supply. MM1 and MM2 drive a and b, which the amplifier holds within a few mV of each other and about
0.3 to 0.5 V above vss, so the two core mirror devices always see equal VSD. The outputs (rg, rg2, vb, vt
and ib) are all ground-referred nodes, so a supply step moves the VSD of every mirror device by the same
amount and the ratios hold. The remaining supply term is the amplifier's own rejection.

Process. At the slow NMOS corner Vthn rises and Kn falls. The MR2 share does not move, because its gate
tracks Vthn. The MR2B share grows, because vb - Vthn shrinks and Kn falls, so VT rises by more than the
Vthn shift of MZ. This is the extra overdrive that the cell needs when Kn is low. The term comes from NMOS
devices and the HBT only. PMOS corners enter only through the amplifier offset and through n, so the
skewed corners (sf, fs) move as their NMOS half does.

Temperature. VGS(MZ) falls with temperature. The MR2 share is PTAT, and the MR2B share rises faster
than PTAT because vb falls faster than Vthn. The widths wr2 and wrb of the two generators are placed by
the sizing script (`python -m sizing report`) for the least Gm error over tt, ss, ff, sf and fs, 1.08,
1.2 and 1.32 V and -40 to 85 C, against 400 uS.

## Start-up and power-down

With en low, MD1 holds p at vdd (every mirror device off), MD3 holds o at vss, MD2 holds vt at vss and
MKL holds k at vss, so the generator draws only leakage. QB, MG, MG2 and the core have no current path
left.

When en rises, MKE connects the kick device MKG, whose gate k is still low, to vdd. MKG pushes a small
current into o, MNO pulls p down and the mirror turns on. MKD, a two-unit mirror copy, then lifts k
against the weak pull-downs MK1 and MK2 and ends the kick. The kick is kept weak (0.3 um by 1 um), so the
amplifier can take o back once the tail conducts. The zero-current state is left on every en edge
because the kick does not depend on any node of the loop.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | avdd and ground |
| en | in | high to run, from the avdd enable buffer |
| vt | out | tail gate voltage for the four cells |
| ib | out | one unit of the core current (about 2.6 uA at tt) for jamgm_ref's nbias line |

| Parameter | Meaning |
|---|---|
| wr2 | width of MR2 (L = 5 um) |
| wrb | width of MR2B (L = 5 um) |

The front end uses wr2 = 1.5 um, wrb = 3.25 um for vt2 and wr2 = 2.5 um, wrb = 3 um for vt3.

## Devices that are not saturated

The headroom check judges every MOS except these, which are switches, MOS resistors, the enable inverter
and the start-up devices: MEP, MEN, MR1, MR2, MR2B, MK1, MK2, MKD, MKL, MKE, MKG, MD1, MD2 and MD3.

## Measured on the schematic

Every figure below comes from the schematic netlists of this branch. Mismatch is from ten seeds at tt
only, and the project's headroom bench was not run (its device list still names MKR).

| Figure | Value | Run |
|---|---|---|
| Core copy ib over 1.08 / 1.2 / 1.32 V | +-0.74 % tt, +-1.04 % ss_cold, +-0.68 % ff_hot | `python -m sizing supply` |
| vt over 1.08 to 1.32 V | +-1.12 mV at worst (vt2, ff_hot) | `python -m sizing supply` |
| ib at 1.2 V | 2.59 uA tt, 3.16 uA ss_cold, 2.24 uA ff_hot | `python -m sizing supply` |
| vt2, vt3 within 1 % after en | 59 to 76 ns at the five project corners | startup bench |
| Gm, one cell, 45 points of MOS corner, supply and temperature | 351.9 to 445.5 uS | `python -m sizing check` |
| Gm at 1.2 V only | 370.7 to 423.3 uS | `python -m sizing check` |
| Cutoff, tt / ss_cold / ff_hot at 1.08 to 1.32 V | 137.3 to 156.0, 135.0 to 157.3, 150.1 to 168.0 MHz | ac bench with `--at vdd=1.08,1.2,1.32` |
| Power-down current at ff_hot, whole macro | 1.92 uA (avdd 1.69 uA) | powerdown bench |
| Supply current at tt, whole macro | 0.881 mA | supply bench |
| vt2, vt3 sigma from mismatch at tt | 14.1 mV, 12.4 mV | dr4 bench, `--samples 10` |
| Least VDS - Vdsat of a saturated device | -9 mV (MMT, ss_cold, 1.08 V) | operating-point deck outside the project |
