# Transconductor CM window closed at ss_hot

With its tail gates set for 400 uS, the first jamgm_gm (inputs 2u/0.5u, tails 8u/0.5u, PMOS 1.5u/0.18u,
NMOS mirrors 0.6u/0.18u) had no node CM at which it worked at ss_hot. With the node and input CM at
0.55 V the tails sat 132 mV below Vdsat at the low input CM, and at 0.60 V or above the output PMOS left
saturation and no tail voltage gave 400 uS. At ss_cold the tails needed a node CM of 0.65 V for 14 mV of
margin. The figures come from the gm_cell bench at every corner with the cell netlist of that schematic
and the node CM stepped from 0.55 to 0.70 V.

The cause is the branch current that a constant Gm needs at ss_hot: 159 uA a cell against 105 uA at tt,
through a tail of low aspect ratio and narrow PMOS loads. The tail's Vdsat sets the lower end of the
window, and the VSG of the PMOS diode (the input drains) and the output PMOS set the upper end.

## Fix

The tails went to 24u/0.5u and the PMOS loads and copies to 8u/0.18u. The input pairs also changed,
for linearity (see Transconductor linearity at the cold corners), and the doublet draws more current again.
With all of that, the gm_cell bench (`signoff sim signoff/jamgm.toml gm_cell --corner CORNER --samples 0
--at cm=0.62,0.65,0.68`) gives the least VDS - Vdsat of any device of the cell, with the input CM at cm
and cm +- 50 mV:

| Corner | cm 0.62 V | cm 0.65 V | cm 0.68 V |
|---|---|---|---|
| tt | 102 mV | 128 mV | 154 mV |
| ss_hot | 37 mV | 62 mV | 45 mV |
| ss_cold | 47 mV | 72 mV | 98 mV |
| ff_cold | 159 mV | 185 mV | 211 mV |
| ff_hot | 158 mV | 184 mV | 209 mV |

The window at ss_hot is now about 0.635 to 0.67 V. vcm has to land inside it at ss_hot and above about
0.625 V at ss_cold. Today jamgm_ref gives 0.50 V at tt, and its replica copies the old input device and
tail, so it has to follow the new sizes. Until it does, our filter benches force vcm to 0.65 V.

Note that the tails were widened only as far as ss_hot needs. At 48u the window is wider, but vt falls
to 0.11 V at ff_hot, deep in weak inversion. At 24u it stays at 0.16 V or above.

The drawn 6:1 cell, with its tails in 4u units, has a window of 0.646 to 0.70 V at ss_hot and 0.632 to
0.778 V at ss_cold (see The transconductor cell and the integrating capacitors, Node CM window).
