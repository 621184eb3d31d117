# Extracted bias generator settles later than its schematic

## Failure

The ptcbvg_drawn bench in `signoff run signoff/jamgm_ptcbvg.toml -j 2` took 188.8 ns from en until vt
stayed within 1 % of its final value on the extracted jamgm_ptcbvg_a at ff_hot, against 76.6 ns on the
schematic copy in the same run (vt3: 187.6 against 74.2 ns). At ss_hot it took 143.8 ns against 81.0 ns,
and at the other three corners up to 30 ns more than the schematic. The DC row held (vt within 13 uV).

## Cause

The schematic's wire loads put 3 to 5 fF on the loop nodes. The extraction gives 102 fF on b, 93 fF on
c and 34 fF on o, and 70 fF of that couples b to c, the source and the gate and drain of the sixteen MP2
units. The coupling grows with the finger width (MP1's one 20 um finger couples 13 fF from a to vss).
It fell by only 16 fF when we flipped every other unit so that neighbours met drain to drain, so most
of it lies along the units' own strips.

We found the nodes that matter in throwaway decks on the extracted variant a at ff_hot, with vt into 100
fF. With every extracted capacitor it settled in 189.6 ns, and in 64.2 ns with none. Taking out the
capacitors of b and c brought it to 76.7 ns, of b alone to 118 ns and of c alone to 154 ns, while no
other node moved it by more than 35 ns. The core loop runs near unity gain, so the loop nodes' extra
capacitance shows up as a slow tail of the start-up.

## Fix

The buses and channel lines of b and c get a free track on either side, like those of o, d and oc. That
cut the b to c coupling to 64 fF and the settling at ff_hot to 134.4 ns (vt3 132.6 ns), against 76.6 ns
on the schematic. The rest is in the devices, so it must be met in the circuit. The generator's wire
loads should take the extraction's b to c coupling (about 0.4 fF per um of MP2 width), and the loop be
compensated again with it. Until then this stays open. The trial table of the resizing check (see Bias
generator layout, Schematics of the variants) settles no better: 174.2 ns extracted against 74.4 ns
on the schematic at ss_hot, and 152.0 against 61.0 ns at ff_hot.

## Loop margin

We broke the loop at the gate of MNO (1 GH in series from o, the gate driven through 1 F) on the tied pair
and read the loop gain. On the schematic it crosses at 27 to 35 MHz with 38 to 46 degrees of phase margin
at tt, ss_hot, ss_cold and ff_hot. With the wire capacitors of the extracted variant a added to the
schematic generator, it crosses at 18 to 22 MHz with 23 to 33 degrees at all five corners (23 at ss_hot).
The DC loop gain is only 20 to 23 dB. Taking out the extracted capacitors of one node at a time, b gives
back the most margin at ss_hot (8 degrees), then rg (5) and s (3). A larger CC with a smaller RZ (12 um
square, 30 um long) lifts the margin to 62 degrees but settles later, because o then slews further and
the closed loop keeps a slow pole near the amplifier's own, only 10 to 14 times faster. These decks were
scratch runs and were not kept.
