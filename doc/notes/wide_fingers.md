# Wide single fingers do not carry the current of their width

The CMFB's first replica branch used one 48 um PMOS finger and carried 10 uA where the same width in 4 um
fingers carried 72 uA at the same bias (ss_hot, a scratch operating point that was not kept). The finger_width
bench (`signoff sim signoff/jamgm.toml finger_width --corner tt`) checks it at tt, 27 C, VGS 0.5 V
and VDS 0.6 V (NMOS, L = 0.5 um) and VSG 0.6 V, VSD 0.6 V (PMOS, L = 0.5 um), and gives, per um of width:

| Device | Current per um |
|---|---|
| NMOS 2u, one finger | 15.7 uA |
| NMOS 4u, one finger | 17.3 uA |
| NMOS 8u, one finger | 19.6 uA |
| NMOS 24u, one finger | 24.6 uA |
| NMOS 24u, six fingers (ng = 6) | 17.3 uA |
| PMOS 4u, one finger | 4.7 uA |
| PMOS 48u, one finger | 0.35 uA |

So the kit's models carry a strong width term per finger, and the PMOS goes wrong altogether for wide
fingers. A device drawn in fingers must be simulated with the same fingers (ng, or repeated instances of
the finger width), or the extracted netlist will not agree with the schematic. We keep fingers at 4 um
or less, and size from simulations of the drawn finger width.
