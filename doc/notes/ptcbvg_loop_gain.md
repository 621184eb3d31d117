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

The core is now balanced by a two-stage amplifier instead of the level shifter (see the supply note), and
MG is fed by four mirror units so that the rg node sits near 2 ns. The MG loop is kept on purpose,
because it makes the overdrive of R1 a ratio of NMOS sizes times the PTAT drop, free of Vthn. With the
core pair wider (MP1 20 um, MP2 160 um at 0.5 um) the core stays in weak inversion, the PTAT drop no
longer grows with the current, and the loop gain falls to about 0.5. The errors it multiplies are now
below 0.5 %, so the supply spread is +-1 % at worst.

A resistor gate that does not depend on the core current was tried as well. With R1 on the VBE of an
npn13G2 the supply spread was +-0.3 % at tt, but the core current fell from 5.3 to 2.3 uA from -40 to
85 C and VT then fell at 0.84 mV/K, against the 0.3 mV/K that the cell needs, with no width of R2 that
could recover it.
