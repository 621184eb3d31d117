# jamgm_ptcbvg: headroom of the amplifier tail at ss_cold and 1.08 V

## Failure

The amplifier tail MMT has VDS - Vdsat of -9 mV at ss_cold and 1.08 V, against 50 mV. Every other
saturated device of the generator keeps at least 88 mV at every project corner and at 1.08 and 1.32 V,
except the output diode MZ at ff_hot (-11 mV at 1.08 and 1.32 V) and MN2 (35 mV at ff_hot, 1.32 V). The
figures come from an operating-point deck of both generators with their front-end widths, one 1 um by
1 um diode on ib, printing vds - vdss of every MOS from PSP, run outside the project. The project's
headroom bench was not run on this branch, because its list of devices that are not saturated still
names MKR, which no longer exists.

## Cause

The tail sits above the amplifier pair, whose source follows a and b at VSG(MP1) + VSG(MA1). At ss and
-40 C both PMOS gate voltages are near their highest, and 1.08 V leaves about 0.11 V for the tail. MZ is a
diode in weak inversion at ff_hot, so its VDS equals a VGS of about 0.1 V, which PSP's vdss exceeds. As a
diode it still sets VT as intended, and the supply spread at ff_hot (+-1.1 mV of vt) shows no loss.

## Attempts

| Change | MMT at ss_cold, 1.08 V | Other effect |
|---|---|---|
| Amplifier pair 48 um by 0.5 um (3 fingers) | 29 mV | none on DC |
| Amplifier pair 64 um by 0.5 um | 38 mV | settling not run on its own |
| Same, with MN1, MN2 and MNO at 4 um by 4 um | 39 mV | settling 205 ns at ss_cold, 303 ns at tt |
| Amplifier pair 64 um by 0.3 um | 35 mV | short pair gains less than it costs |

None reached 50 mV without breaking the settling row, which ranks above headroom, so the pair stays at
16 um. The supply spread at ss_cold (+-1.04 % of ib, +-1.0 mV of vt) shows that the tail still holds the
loop at 1.08 V. A lower core voltage (wider MP1 and MP2) is the next candidate.
