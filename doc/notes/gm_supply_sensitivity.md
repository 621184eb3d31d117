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

Shorter PMOS (0.13u) did the opposite: lag fell to about 10 deg at ff_cold, but Gm moved 7 to 12 % per
100 mV. Even with very long loads, the input devices alone leave about 1.7 %, so longer loads cannot
meet the row on their own.

The row needs the input drains held at a voltage referred to vss, not to avdd, and the output copies
then see the same VSD change as the diode. A low-voltage (flipped-follower) diode load does that, but
it needs a bias the cell does not have, and it adds a loop at the diode node. It is not tried yet.
Until then the supply term stays at about 4 % per 100 mV at tt, well outside the 0.5 % line of the
cutoff budget.
