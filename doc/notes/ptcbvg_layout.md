# Bias generator layout

jamgm_ptcbvg is drawn by one KLayout script, layout/jamgm_ptcbvg.py, from the kit's SG13_dev PCells. A
drawn cell can't take the schematic's wr2 and wrb, so the script draws two variants. jamgm_ptcbvg_a has
the widths of the front end's Xgen2 (vt2) and jamgm_ptcbvg_b those of Xgen3 (vt3). `make layout` runs the
script once per variant and writes build/gds/jamgm_ptcbvg_a.gds and build/gds/jamgm_ptcbvg_b.gds. The two
differ only in MR2 and MR2B. Variant a is 89.3 um wide and 130.0 um tall (11611 um2 by the sign-off
figure), and variant b is 0.75 um taller.

![jamgm_ptcbvg_a layout, made by make plots from build/gds/jamgm_ptcbvg_a.gds](../jamgm_ptcbvg_layout.png)

## Floorplan

Every MOS is split into single-finger units of w/ng, and each unit is a PCell with ng = 1. A matched
group is placed about its own centre. Each device puts half of its units on either side, and the odd
units sit in the middle, alternating out from the first. Rows of matched units have a dummy at each end,
with gate, drain and source on the row's supply or on its well's net. From the bottom up:

| Band | Ring | Rows, bottom first, left to right | Unit |
|---|---|---|---|
| NMOS 1 | ptap, 0.6 um | dummy, 32 MZ, dummy (a row of at most 36 units each) | 4.5u/0.5u |
| | | dummy, MG MG MG2 MG2 MG2 MG2 MG MG, dummy | 0.5u/4.8u |
| HBT, MIM, resistor | ptap around QB | QB (npn13G2), CC (7 by 7 um cap_cmim), RZ (rhigh 0.5 by 20 um, on its side) | |
| NMOS 2 | ptap, 0.6 um | dummy, MR2, MR1, MR2B, dummy | wr2, 1u, wrb at 5 um |
| | | dummy, MN1, MNO, MN2, dummy, then MEN, MK1, MK2, MKL, MD2, MD3 | 2u/2u (MN1, MN2, MNO) |
| core and pair | ntap, 1 um, one per well | dummy, 8 MP2, MP1, 8 MP2, dummy, then dummy, MA2, MA1, dummy | 10u/0.5u, MP1 20u/0.5u, MA 16u/0.5u |
| PMOS mirrors | ntap, 1 um | dummy, MM3 MM3 MM7 MM7 MM4 MM4 MM4 MMT MMT MKD, MM5 MM1 MM0 MM2 MM6, the left half mirrored, dummy | 4u/1u |
| | | MEP, MKE, MKG, MD1 | |

MP1, MP2 and the pair each have their bulk on their source, so the core band holds four NWells, each
in its own ntap ring tied to its net: b, a, b and s. MP1 sits between the two halves of MP2 in its own
well, so the core pair shares one centroid. The two wells of b are joined in metal. The NMOS rings are
17 and 30 um tall, so every N+ area is within 15 um of a substrate tie (LU.b asks for 20 um).

## Wiring

Each row has its gate buses below the devices and its source and drain buses above, on Metal2, 0.3 um
wide at a 0.75 um pitch, as in the transconductor. A bus of a ring's net drops onto both sides of that
ring. Every net that has more than one bus, or is a port, runs to its own vertical Metal3 line right of
the rings, at a 0.8 um pitch. The amplifier nodes o, d and oc and the core nodes b and c get a free
track on either side of their buses and lines. In the first drawing o ran beside p for a whole row,
and MNO's gain multiplies that coupling. The core nodes are the ones that slow the start-up most (see
Sign-off below). The cap's bottom plate reaches vss through a Metal2 to Metal5 stack, and its top plate
reaches oc through TopMetal1 and a stack down to Metal2.

| Port | Metal | Place |
|---|---|---|
| vdd | Metal1 | ntap ring of the PMOS mirrors, top side |
| vss | Metal1 | ptap ring of NMOS band 1, bottom side |
| en, vt, ib | Metal3 | own vertical line, lower end |

## Schematics of the variants

layout/ptcbvg_variants.py reads wr2 and wrb from the Xgen2 and Xgen3 lines of spice/jamgm_afe.spice. The
layout script imports it, and make runs it to write spice/jamgm_ptcbvg_a.spice and
spice/jamgm_ptcbvg_b.spice. Each file defines the variant as one instance of jamgm_ptcbvg at its widths,
and is committed, marked as generated. The LVS schematic of each variant is its file together with
build/netlist/jamgm_ptcbvg_drawn.spice, which make copies from the xschem netlist without the wire loads
CP1 to CP14, because the extraction carries the wiring (see Drawn bias generator failed LVS on its wire
loads).

All MOS sizes come from the device table in sizing/schematic.py when the script runs (DEVICES, or
device_table() if the module has one to place some sizes apart from it), and CC, RZ and QB's emitter count from OTHERS. Every row's
pitch and height follow from the PCells that they make. The output diode folds into rows of at most 36
units, and a switch that joins the table goes into the row of NMOS or PMOS switches. A change of sizes,
finger counts or knobs needs only `make all`. The script stops with a message if a device of the table
is in no row, so a change of topology that it can't place never reaches LVS.

We checked this on two copies of the project. The first had MP1, MA1 and MA2 in two fingers, MZ in 36
fingers, MR1 at 1.6 um and new widths on both Xgen lines. The second had MP1, MA1 and MA2 in two
fingers, MZ in 64 fingers of 4.5 um, MR1 at 1.3 um, MM6 at four units, MKE at 0.5 um length, CC at 4 by
4 um, QB with four emitters, a new power-down switch MD4 in series with MNO, and widths down to 0.5 um.
Both variants of both copies passed DRC, LVS and our own layout rules with no edit of the script, and
the second passed the whole `signoff run` (at 89 by 139 um, with MZ folded into two rows of 32).

## Sign-off

signoff/jamgm_ptcbvg.toml holds both variants to DRC, LVS and one row. The ptcbvg_drawn bench loads each
variant with the eight tail gates of the four transconductors and 20 fF of route on vt, and sends ib
into the 1u/1u nbias diode of jamgm_ref. It runs the same loads on two copies of the schematic
generator at the same widths, and reads both 1 us after en rises. The row holds the worse vt error of
the two variants to 1 mV, which the Gm budget puts at about 1 % of Gm (see jamgm_ptcbvg: Gm and cutoff
over process, supply and temperature, Attempts).

The figures below come from one run of `signoff run signoff/jamgm_ptcbvg.toml -j 2` (signoff 1.6c) on the
circuit of commit 030dcb8, with vt2 at wr2 = 7 um, wrb = 1.5 um and vt3 at wr2 = 7.75 um, wrb = 2 um. It
passed DRC, LVS and the row. Each row holds the extracted variants and the schematic copies of the same
run:

| Corner | vt2, extracted | vt2, schematic | vt3, extracted | vt3, schematic | ib | Worse error |
|---|---|---|---|---|---|---|
| tt | 296.267 mV | 296.266 mV | 286.205 mV | 286.204 mV | 2.429 uA | 0.9 uV |
| ss_hot | 312.542 mV | 312.541 mV | 300.324 mV | 300.323 mV | 2.364 uA | 1.0 uV |
| ss_cold | 377.734 mV | 377.733 mV | 370.436 mV | 370.436 mV | 2.419 uA | 0.8 uV |
| ff_cold | 282.322 mV | 282.322 mV | 274.872 mV | 274.871 mV | 2.314 uA | 0.5 uV |
| ff_hot | 219.963 mV | 219.962 mV | 207.266 mV | 207.265 mV | 2.386 uA | 0.8 uV |

ib of the extracted and the schematic runs agrees within 0.0004 % at every corner. The extraction adds
capacitance only, so the DC figures agree. The row shows that the drawn units, dummies and wells give
the schematic's operating point.

Start-up is slower. The same run gives the time from en until vt stays within 1 % of its final value,
and the peak of vt over the final value:

| Corner | Settling, vt2, extracted | vt2, schematic | vt3, extracted | vt3, schematic | Overshoot of vt2, extracted / schematic |
|---|---|---|---|---|---|
| tt | 86.6 ns | 60.4 ns | 102.6 ns | 60.0 ns | 64 / 72 % |
| ss_hot | 135.9 ns | 61.5 ns | 135.9 ns | 61.7 ns | 45 / 48 % |
| ss_cold | 107.1 ns | 71.3 ns | 106.1 ns | 70.9 ns | 53 / 58 % |
| ff_cold | 82.7 ns | 59.1 ns | 81.7 ns | 58.7 ns | 79 / 89 % |
| ff_hot | 141.2 ns | 69.0 ns | 141.4 ns | 69.2 ns | 93 / 88 % |

The extraction gives 554.9 fF of wiring on variant a and 556.1 fF on variant b (the sign-off figures).
Most of the delay comes from the core nodes b and c (see Extracted bias generator settles later than its
schematic).

Our own layout rules pass on both variants (`make layout-rules`, 0 violations each).

## Open

- The extracted variants settle up to 74 ns later than the schematic (ss_hot), and the whole-macro
  enable row is already pending at 193.6 ns at tt (see the project's open items). The core loop is
  sensitive to the capacitance of b and c, which the schematic puts at 4 fF each. The generator's wire
  loads should take the extraction's b to c coupling (about 0.4 fF per um of MP2 width) before the
  loop is compensated again, and the variants should be simulated in the front end once the two Xgen
  instances are switched to them.
- The core band is as tall as MP1's 20 um finger, and MA1 and MA2 are single 16 um fingers. Both are
  due to be split to 10 um or less, which will shrink the core band's wells and their capacitance.
- The band of QB, CC and RZ leaves about half of its width empty, and the channels take 20 um on the
  right. The cell can be made smaller once the sizes settle.
