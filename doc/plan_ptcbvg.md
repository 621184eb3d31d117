# Compensated bias generator (jamgm_ptcbvg)

The four transconductors take their tail gate voltage from two copies of jamgm_ptcbvg whose outputs are
tied into one tail line, vt, so that the two pairs of every cell see the same tail voltage (Jamgm plan
after the corner work, Transconductor). The copies share one topology and differ only in the widths of
their output resistors, which gives the two knobs that place the cutoff over temperature and process.
Their open-circuit outputs are still called vt2 and vt3, and the line sits at their mean weighted by the
output conductances. The cell drawing is generated from the device table in sizing/schematic.py.

## Circuit

The core is a subthreshold PMOS pair. MP1 (one unit of two 10 um fingers, gate and drain on vss, source
a) and MP2 (k = 8 units, sixteen 10 um fingers, diode-connected, source b) carry equal currents from the
mirror devices MM1 and MM2. MP2's drain sits on the MOS resistor MR1. A two-stage error amplifier
forces a = b:

- MA1 and MA2 are a PMOS pair (two 8 um fingers each) on a tail MMT, with the NMOS mirror MN1 and MN2
  as load. Its output o drives MNO, which sinks the current of the mirror diode MM0 through the
  power-down switch MD4, and MM0's gate p drives every PMOS mirror.
- With a = b, the drop across MR1 (1.3 um by 5 um) is VSG1 - VSG2 = n vt ln k, so the core current is
  I = n vt ln k / R1.
- CC (about 25 fF of cap_cmim) with RZ (rhigh, about 80 kohm) in series sits on o and sets the
  loop's dominant pole and a damping zero.

MR1's gate rg is the NMOS diode MG, fed by four mirror units. MG runs in strong inversion, so its
overdrive follows sqrt(I/Kn). Because I itself is set by R1, this loop settles where the overdrive is
proportional to n vt ln k and to a ratio of NMOS sizes, so it carries no Vthn and no Kn term. The same
loop gives I proportional to Kn (n vt ln k)^2, which keeps ib near 2.4 uA at every corner.

The output stage takes six mirror units into MZ, an NMOS diode at the tails' length (0.5 um, 16 fingers of
4.5 um, the count kept by `python -m sizing retarget` in sizing/sizes.json), whose source sits on z. Two
MOS resistors in parallel, MR2 and MR2B, carry that current from z to vss:

| Device | Gate | Role |
|---|---|---|
| MR2 (width wr2) | rg2, a copy of rg made by MG2 | PTAT share, no process term |
| MR2B (width wrb) | vb, the VBE of the npn13G2 diode QB (4 emitters on 4 mirror units) | process share and extra slope at high temperature |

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

Temperature. VGS(MZ) falls with temperature, by about 120 mV from -40 to 85 C at this density. The MR2
share is PTAT, and the MR2B share rises faster than PTAT because vb falls faster than Vthn.

## Placing the sizes

MZ's finger count and the widths wr2 and wrb of the two generators are placed by the sizing script for
the least Gm error of one jamgm_gm cell over tt, ss, ff, sf and fs, 1.08, 1.2 and 1.32 V and -40 to
85 C, against 400 uS. After any change of the transconductor we rerun

```
make venv && .venv/bin/python -m sizing retarget
```

which takes about 5 minutes on one ngspice process. Two more commands read the generators as the front end uses them, tied
into one vt line. `python -m sizing mismatch` samples the kit's mismatch at tt with seeds 1 to 40 and
lists each device's share of the line's offset, and `python -m sizing tied` gives vt at the three
supplies at each project corner. It sweeps the cell's Gm against its tail gate voltage
from build/netlist/jamgm_gm.spice (node and input CM 0.65 V), characterises the generator at 25 width
pairs for MZ at 16, 32, 64 and 96 fingers, places the widths for each MZ, and keeps the MZ with the least
worst error. It then writes sizing/sizes.json, the schematic, and the wr2 and wrb of both instances in
the front end and in the two Gm benches, prints the report, and runs the dr3 bench at every MOS corner
and supply, ngspice and script side by side. Every width stays a single finger of 10 um or less.

## Start-up and power-down

With en low, MD1 holds p at vdd (every mirror device off), MD3 holds o at vss, MD2 holds vt at vss and
MKL holds k at vss, so the generator draws only leakage. QB, MG, MG2 and the core have no current path
left. MD4 opens the source of MNO, which would otherwise leak against MD1, and the kick supply MKE is
0.5 um long for the same reason.

When en rises, MKE connects the kick device MKG, whose gate k is still low, to vdd. MKG pushes a small
current into o, MNO pulls p down and the mirror turns on. MKD, a two-unit mirror copy, then lifts k
against the weak pull-downs MK1 and MK2 and ends the kick. The kick is kept weak (0.3 um by 0.5 um), so the
amplifier can take o back once the tail conducts. The zero-current state is left on every en edge
because the kick does not depend on any node of the loop.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | avdd and ground |
| en | in | high to run, from the avdd enable buffer |
| vt | out | tail gate voltage for the four cells |
| ib | out | one unit of the core current (about 2.4 uA at tt) for jamgm_ref's nbias line |

| Parameter | Meaning |
|---|---|
| wr2 | width of MR2 (L = 5 um) |
| wrb | width of MR2B (L = 5 um) |

The front end uses wr2 = 7 um, wrb = 1.5 um for vt2 (jamgm_ptcbvg_a) and wr2 = 7.75 um, wrb = 2 um for
vt3 (jamgm_ptcbvg_b), as written by `python -m sizing retarget` into spice/jamgm_ptcbvg_a.spice and
_b.spice.

## Devices that are not saturated

The headroom check judges every MOS except these, which are switches, MOS resistors, the enable inverter
and the start-up devices: MEP, MEN, MR1, MR2, MR2B, MK1, MK2, MKD, MKL, MKE, MKG, MD1, MD2, MD3 and MD4.

## Measured before the layout

These figures were taken before the generators were drawn and retargeted to the drawn transconductor, at
the widths of that time, with separate vt2 and vt3 lines. The figures of the circuit as it now stands are
in the README (Results). Every figure below was taken with the generators, jamgm_ref, jamgm_cmfb,
jamgm_buf and jamgm_hold as schematics and jamgm_gm extracted in all four positions wherever the whole
filter runs. The cell's VT for 400 uS is the gm_cell bench's figure for the drawn cell at node CM 0.65 V.

| Corner | vt2 / vt3 | Mean | VT for 400 uS | Cutoff | Least VDS - Vdsat (device) |
|---|---|---|---|---|---|
| tt | 244.1 / 266.8 mV | 255.5 mV | 256.2 mV | 158.4 MHz | 144 mV (MN2) |
| ss_hot | 277.1 / 276.0 mV | 276.6 mV | 282.6 mV | 129.7 MHz | 134 mV (MN2) |
| ss_cold | 332.4 / 354.4 mV | 343.4 mV | 350.5 mV | 131.9 MHz | 52 mV (MMT) |
| ff_cold | 230.9 / 260.4 mV | 245.7 mV | 240.7 mV | 202.4 MHz | 159 mV (MN2) |
| ff_hot | 167.5 / 186.2 mV | 176.9 mV | 166.7 mV | 188.5 MHz | 38 mV (MN2), MZ -39 mV |

vt2 and vt3 are the final values of the startup bench, the cutoff is the ac bench, and the margins are
the headroom bench.

| Figure | Value | Run |
|---|---|---|
| Cutoff over 1.08 / 1.2 / 1.32 V | tt 146.9 / 158.4 / 168.8, ss_cold 131.9 / 146.1 / 158.8, ff_hot 168.5 / 178.9 / 188.5 MHz | ac bench with `--at vdd=1.08,1.2,1.32` |
| Gm of one cell, 75 points of MOS corner, supply and temperature | 356.0 to 444.1 uS, script within 1.5 % | `python -m sizing check` |
| Gm at 1.2 V only | 384.4 to 423.9 uS | `python -m sizing check` |
| Core copy ib at 1.2 V | 2.44 uA tt, 2.46 uA ss_cold, 2.37 uA ff_hot | `python -m sizing supply` |
| ib and vt over 1.08 to 1.32 V | +-1.05 % and +-0.86 mV at worst | `python -m sizing supply` |
| vt2, vt3 within 1 % after en | 48.2 to 82.2 ns (vt2 at ss_hot the slowest) | startup bench |
| Power-down current at ff_hot, whole macro | 3.577 uA (avdd 3.350 uA), of which one generator about 42 nA | powerdown bench, scratch operating point |
| 3 sigma of the mean VT from mismatch | 11.3 mV against 1.13 mV (script estimate, not simulated) | `python -m sizing report` |

The cutoff, headroom, settling and power-down rows that are still missed, with their attempts, are in the
notes jamgm_ptcbvg: Gm and cutoff over process, supply and temperature, jamgm_ptcbvg: headroom at the
slow and fast corners, jamgm_ptcbvg: settling after enable and jamgm_ptcbvg: leakage with en low.
