# jamgm_ptcbvg: slow settling and supply sensitivity

## Failure

At tt with the four cells as load, vt2 is still 3.4 % above its final value 80 ns after en (5.2 % at
ss_cold, 4.8 % at ff_cold). VT also moves about 100 mV/V with avdd (312, 325 and 337 mV at 1.08, 1.2 and
1.32 V at tt, 27 C), and the core current moves from 2.1 to 3.0 uA over the same range.

## Cause

The gate of R1 and R2 (rg) is an NMOS diode fed by a copy of the core current. R1 then falls as the
current rises, which adds positive feedback to the core loop and brings its gain near one. The slow
mode of the loop is stretched by 1/(1 - T), and every mirror error from channel-length modulation is
multiplied by the same factor. Longer mirrors (3 um) or level shifters (4 um) did not help.

## Fix

Not fixed yet. Taking the resistor gate from g (VSG of MP1 plus VGS of MX1) lowered the loop gain to
about 0.55 and the settling time constant from about 90 ns to 25 ns, but the core current then fell by
half from -40 to 85 C and the temperature slope of VT could not be met. The next try is a resistor gate
that does not depend on the core current, or a cascoded mirror so that the loop gain matters less.
