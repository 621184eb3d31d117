# Transconductor Gm still follows avdd

The cell's Gm must move by less than 1 % per 100 mV of avdd at fixed tail voltage, at tt, ss_cold and
ff_hot. It does not. The gm_cell bench holds vt2 and vt3 at the 400 uS value, steps avdd by -120 and
+120 mV and reads Gm at 10 MHz (`signoff sim signoff/jamgm.toml gm_cell --corner CORNER --samples 0`,
node CM 0.65 V):

| Corner | Gm change per 100 mV |
|---|---|
| tt | 3.99 % |
| ss_hot | 5.55 % |
| ss_cold | 5.86 % |
| ff_cold | 4.49 % |
| ff_hot | 3.12 % |

The first cell gave 3.34 % at tt in the same bench (node CM 0.55 V), so the new sizes did not cause it.
Two effects add up. The output PMOS's VSD moves one for one with avdd while the diode's does not, and
the input drains ride on the diode at avdd - VSG, so the input devices' VDS also moves with avdd and
their gm rises at a fixed tail current.

## Attempts

Each attempt is the gm_cell deck at the corner shown, run by ngspice on a jamgm_gm netlist with the
change listed and every other size as in the final cell.

| Change | Gm per 100 mV at tt | at ss_hot | Lag at 150 MHz (tt) | Verdict |
|---|---|---|---|---|
| none (final cell) | 3.99 % | 5.55 % | 11.0 deg | |
| PMOS 16u/0.36u | 2.41 % | 3.24 % | 28.4 deg | lag far too large |
| PMOS 22.2u/0.5u | 2.01 % | 4.08 % | 45.6 deg | lag far too large |
| PMOS 16u/0.36u, NMOS mirrors 2.4u/0.36u | 2.28 % | 2.87 % | 29.5 deg | lag far too large |
| PMOS 44u/1u | 1.70 % | 21.5 % | 94.8 deg | shows what is left from the input devices |

Shorter PMOS did the opposite. On the intermediate cell (plain 2u pairs, 32u tails, 5u PMOS), PMOS
3.6u/0.13u cut the lag at ff_cold from 14.1 to 10.4 deg, but Gm moved 7.1 % per 100 mV at ff_cold and
11.5 % at ss_hot. Even with very long loads, the input devices alone leave about 1.7 %, so longer loads cannot
meet the row on their own.

The row needs the input drains held at a voltage referred to vss, not to avdd, so that the output
copies see the same VSD change as the diode. We tried that as a flipped-follower load, with the
bias it needs still ideal: each PMOS diode's gate is driven from an NMOS common-gate device (2u/0.18u)
whose source is the input drain, gate at 0.80 or 0.85 V, with 5 or 10 uA from avdd into the PMOS gate.
It gave 3.28 and 2.84 % per 100 mV at tt, 6.1 and 6.0 % at ss_hot, with 16 to 18 degrees of lag, and
the input devices 92 to 120 mV below Vdsat at every corner run. The input drains must sit near 0.5 V
for the inputs, but the common-gate device needs them below about 0.4 V at 1.08 V, so this load does
not fit the supply either.

The supply term therefore stays at about 4 % per 100 mV at tt, well outside the 0.5 % line of the
cutoff budget. Since it is the same in all four cells and the same at every node, the generators could
take it out with a matching negative supply slope of vt2 and vt3. That is the next thing to try.

The drawn 6:1 cell gives 3.99, 4.96, 5.94, 4.67 and 3.08 % per 100 mV at tt, ss_hot, ss_cold, ff_cold and
ff_hot (`signoff sim signoff/jamgm.toml gm_cell --corner CORNER --samples 0 --schematic`), so the
split into units and the new ratio left the supply term where it was.

## Cascoded loads

The ac bench now gives the filter's cutoff at 1.08, 1.20 and 1.32 V at each corner's process and
temperature, and the row cutoff_supply holds the largest change against 1.20 V to 1 %. The extracted
filter reads 7.03 % at tt, 6.66 % at ss_hot, 9.49 % at ss_cold, 8.13 % at ff_cold and 5.66 % at ff_hot
(`signoff sim signoff/jamgm.toml ac --corner CORNER --samples 0`). At tt, holding the tail line at its
1.20 V value takes 9 % of that change away and holding vcm takes 10 %, so about 80 % is the cells' own
term. vt moves 0.3 to 0.5 mV and vcm 12 to 17 mV per 100 mV of avdd at the five corners.

We then split the cell's term and tried cascodes on the PMOS loads. Each row below is the gm_cell deck
(tail gates bisected for 400 uS, outputs held at the corner's vcm) run by ngspice on a scratch jamgm_gm
netlist at the five corners, with Gm read at 1.08 and 1.32 V against 1.20 V. Headroom is the least VDS -
Vdsat of the cell with the input CM at vcm and vcm +- 50 mV.

| Cell | Gm change over 1.08 to 1.32 V | Lag at 150 MHz | Least headroom |
|---|---|---|---|
| present cell | -4.1/+3.9 (ff_hot) to -6.5/+5.9 % (ss_cold) | 11.4 to 13.7 deg | 74 mV (ss_hot) |
| ideal cascodes on the four PMOS copies (drains held 0.4 to 0.55 V below avdd by ideal sources) | 0.5 to 1.1 % per 100 mV (ss_cold worst) | | |
| PMOS copies cascoded, 16u/0.13u cascodes, gate held 0.75 V below avdd by an ideal source | -0.8/+0.7 (ff_hot) to -1.5/+1.4 % (ss_cold) | 15.3 to 17.6 deg | 34 mV (ss_hot) |
| low-voltage cascode mirror, diode side cascoded too, loads 3 x 4u/0.13u, cascodes 8 x 4u/0.13u, gate from a 4u/0.5u NMOS on vt into a 0.2u/0.13u PMOS diode | -1.2/+1.1 (ss_hot) to -2.1/+2.1 % (ss_cold, ff_cold) | 18.1 to 21.2 deg | -46 mV (ff_hot, diode-side cascode), 8 mV (ss_hot, copy cascode) |
| PMOS copies cascoded as above, diode side plain | -1.8/+1.8 (ff_hot) to -3.2/+2.9 % (ss_cold) | 14.2 to 15.3 deg | -28 mV (ss_hot, copy cascode) |
| PMOS copies cascoded as above, diode side plain, gate from a self-cascode bias (a 0.5u/0.13u PMOS under a 4u/0.13u cascode unit, both gated by the bias node, fed by a 4u/0.5u NMOS on vt) | -2.0/+1.9 (ff_hot) to -3.3/+2.9 % (ss_cold) | 13.5 to 14.8 deg | 33 mV (ss_hot, copy cascode), 45 mV (ss_hot, tail) |

The ideal cascodes show the split. The copies' VSD, which follows avdd while the diode's does not, is
about four fifths of the cell's term, and the input drains, which ride at avdd - VSG, leave 1 to 2.4 %
over the range. A cascode removes the first part, but it does not fit the output stack at 1.08 V. At
ss_hot the copy and its cascode share 0.41 V (1.08 V less the 0.67 V node CM) and leave 91 mV of margin
between them, short of the 100 mV that two devices at 50 mV need. The replica bias also tracks the wrong
way over temperature: the cascode gate wants about 45 mV more drop at ss_cold than at ss_hot (the loads
saturate at a few kT/q in weak inversion, and the cascode's threshold rises at the cold corner), while a
narrow diode fed from the tail line gives 10 mV less, because the tail current is 1.6 times larger at
ss_hot. With the diode side cascoded too, the diode-side cascode falls out of saturation at ff_hot, where
VSG of the loads is smallest.

The self-cascode bias in the last row tracks the loads' saturation over temperature (the copies keep 49 to
79 mV at the five corners, where the narrow diode spread them over 120 mV), but the copies' VSD of about
0.2 V against the diode's 0.5 V lowers the mirror ratio at 0.13 um, so the cell needs 26 to 35 % more
current for 400 uS, and the larger tail current takes the ss_hot tails to 45 mV.

So the cell was not changed. What is left, at tt over 1.08 to 1.32 V, is about +-3.8 % from the copies'
VSD, +-1 % from the input drains, +-0.7 % from vcm and +-0.6 % from vt. The design that would close it
is the copies-only cascode with three changes: vcm lowered by about 25 mV, which the tails allow (85 mV
of margin at ss_hot with the input CM 50 mV low), so that the output stack has 116 mV; a cascode bias
whose drop is proportional to absolute temperature, for example a PMOS diode at the cascode's current
density times a fixed ratio (n kT/q ln N) rather than a narrow device at high density; and a vcm taken
from a supply-independent source. The input drains' 1 to 2.4 % would then be the only cell term, which
a small vt slope against avdd can trim but not carry, because it moves by a factor of two over the
corners.
