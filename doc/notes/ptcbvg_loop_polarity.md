# jamgm_ptcbvg: core loop polarity

## Failure

With the level-shifter diode (gate and drain at g) on the R1 side of the core, the generator settled
only with the start-up still injecting, at about 0.1 uA instead of 2.5 uA. Removing the kick let it fall
to zero.

## Cause

On the R1 side the diode sets g from a branch whose gate-source loop also carries I R1. A small rise in
current then raises g by more than the other branch needs, so the loop gain at the operating point is
1 + n ln k / (n_x + n_p), above one. The operating point is unstable and the circuit has only the zero
state and the rails.

## Fix

The diode MX1 sits on the unit side (MP1) and MX2, with its drain on the mirror diode MM1, sits on the
k side. The loop gain at the operating point is then (n_x + n_p) / (n_x + n_p + n ln k), below one, and
any small current grows to the operating point.

The level shifter was later replaced by a two-stage amplifier that holds a = b, whose polarity is set by
taking its output on the MA2 (b) side: a rise of b lowers o, MNO sinks less, p rises and the current
falls, so the drop across R1 shrinks until b comes back to a (see the supply note).
