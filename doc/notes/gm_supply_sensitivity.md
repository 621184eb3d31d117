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
