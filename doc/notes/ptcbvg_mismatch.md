# jamgm_ptcbvg: VT offset from mismatch

## Failure

The 2 % mismatch line of the cutoff budget allows a common VT offset of 1.54 mV at 3 sigma (ff_cold, the
tightest corner, from `python -m sizing report`). A ten-seed mismatch run of the dr4 bench at tt
(`signoff sim signoff/jamgm.toml dr4 --corner tt --samples 10`, schematic) gives sigma 14.1 mV on vt2 and
12.4 mV on vt3, and Gm from 339.6 to 452.6 uS (sigma 33.4 uS, 8.6 %). The script's own estimate, 3 sigma
of 15.7 mV on the mean of vt2 and vt3, is lower than that run.

## Cause

The drop z across R2 and R2B is a large part of VT (about 100 mV), and it scales with the square of the
PTAT drop through the MG loop. Every offset in the core is therefore doubled in z: the amplifier loads
MN1 and MN2 (2 um by 2 um, about 3 mV of input offset), the amplifier pair, MP1 and MP2, and the
4 um by 1 um mirror units (about 3 % each).

## Attempts

| Change | Result |
|---|---|
| MN1 and MN2 at 4 um by 4 um | halves their offset, but settling went to 167 ns at tt and 251 ns at ff_hot |
| MN1 and MN2 at 3 um by 3 um | settling 122 ns at ff_hot |
| MN1 and MN2 at 4 um by 4 um with the tail at 8 units | settling 103 ns at tt and 99 ns at ff_hot |
| Amplifier pair 64 um and all amplifier NMOS at 4 um by 4 um | settling 205 ns at ss_cold and 303 ns at tt |

All four were dropped because settling ranks above mismatch. Settling was read from the generator pair
with four cells on a throwaway deck, as in the settling note. The row is not met. Larger mirror units and
amplifier devices need more loop bandwidth first. A larger tail alone bought back part of it, so a
faster second stage (more current in MNO and MM0) is the next candidate.

## After the retargeting

The runs above were made before the core was split into 10 um fingers and the generators were retargeted
to the drawn transconductor. The script's Pelgrom estimate for the present sizes (`python -m sizing report`)
is a sigma of 3.77 mV on the mean of vt2 and vt3.

## Tied line, present sizes

Both generators now drive one line, so the figure that counts is the sigma of that line. `python -m sizing
mismatch` runs both generators tied as in the front end (the eight tail gates on vt, both ib into one nbias
diode) with the kit's mismatch models at tt and seeds 1 to 40. It gives a mean of 292.13 mV and a sigma of
4.21 mV on the schematic generators. The cutoff_mismatch row needs about 2 mV or less.

The same command steps the threshold of one device at a time by 1 mV (a source in series with its gate, in
one generator, the other left as it is) and weights each slope by the kit's Pelgrom sigma (3.9 mV um for
NMOS, 2.2 mV um for PMOS). The root sum square of these threshold terms is 5.21 mV, somewhat above the
sampled 4.21 mV (a sigma from 40 samples scatters by about 11 %). Per generator, on the tied line:

| Device | Size | dvt/dVth | sigma Vth | vt offset |
|---|---|---|---|---|
| MM2 | 4u/1u | +2.19 | 1.10 mV | 2.40 mV |
| MN2 | 2u/2u | -0.67 | 1.95 mV | 1.31 mV |
| MN1 | 2u/2u | +0.64 | 1.95 mV | 1.25 mV |
| MA1, MA2 | 16u/0.5u | +-1.31 | 0.78 mV | 1.02 mV each |
| MP1 | 20u/0.5u | +1.30 | 0.70 mV | 0.91 mV |
| MM1 | 4u/1u | -0.71 | 1.10 mV | 0.79 mV |
| MR1 | 1.3u/5u | +0.38 | 1.53 mV | 0.58 mV |
| MM3 | 16u/1u | -0.97 | 0.55 mV | 0.53 mV |
| MG | 2u/4.8u | -0.37 | 1.26 mV | 0.46 mV |
| every other device | | | | 0.55 mV together |

MM2 alone is 42 % of the variance, and the amplifier (MN1, MN2, MA1, MA2) another 39 %. The reason is the
gain from a relative error of the core current to vt. The MG loop makes the core current go as the square
of the PTAT drop c (about 75 mV), and vt holds VGS(MZ) and z, which both follow that current. An
amplifier offset of 1 mV is 1 mV of c, and moves the tied line by 1.3 mV (its own generator's open-circuit
vt by twice that). MM2 sets both the current of R1 and one side of c. The mirror units run at a gm/Id of
13.8 /V at tt, so 1 mV of MM2's threshold is 1.4 % of its current, and moves the tied line by 2.2 mV. To
reach 2 mV on the tied line, the variance must fall about 4.4 times, and no group of devices holds that
much on its own.

## Attempts on the present sizes

Each attempt was run on scratch decks that were not kept. The offset column is the root sum square of the
threshold terms of both generators, as above (5.24 mV for the kept sizes on that deck, against 4.21 mV
sampled). Settling is the tied pair from en with the tail gates and 40 fF on vt, with the wire
capacitors of the extracted variant a added to the schematic generator, as time to 1 % in ns at tt /
ss_hot / ss_cold / ff_cold / ff_hot. The kept sizes give 113 / 124 / 95 / 87 / 125 ns on that deck,
and 84.4 / 137.0 / 111.1 ns at tt, ss_hot and ss_cold on the startup bench.

| Change | Offset | Settling |
|---|---|---|
| Every mirror unit 8u/2u (4 times the area, same W/L) | 4.16 mV | 129 / 160 / 180 / 136 / 103 without the wire capacitors |
| Every mirror unit 6u/1.5u, MM0 two units | 4.43 mV | 88 / 176 / 128 / 86 / 155 |
| Every mirror unit 6u/1.5u, MM0 three units | 4.39 mV | 107 / 169 / 112 / 71 / 150 |
| MP1 40u in four fingers, MM1 two units (same k) | 5.10 mV | 78 / 136 / 114 / 72 / 122 |
| MA1 and MA2 32u/0.5u | 4.85 mV | 132 / 179 / 117 / 98 / 159 |
| MA1 and MA2 32u/1u | 4.90 mV | 190 / 256 / 162 / 138 / 226 |
| MR1 2.6u/10u | 4.82 mV | rings for the whole 600 ns, vt 306 mV |
| MG 4u/9.6u | 5.56 mV | 218 / 330 / 142 / 122 / 326 |
| MN1 and MN2 2u/6u | 4.91 mV | rings at four corners, without the wire capacitors |
| Core and amplifier scaled two times (see below) | 3.73 mV | 134 / 177 / 113 / 87 / 189 |
| The same, four times | 2.68 mV | 189 / 265 / 118 / 116 / 292 |
| The same, six times | 2.22 mV | 232 / 335 / 119 / 139 / 417 |

The scaled rows repeat MP1, MP2, MR1, MG, MM0 to MM3, MMT, MA1, MA2, MN1, MN2, MNO, MD4 and MKG that many
times, so the core and the amplifier carry that many times the current at the same densities. CC grows and
RZ shrinks by the same factor, and the wire capacitors of the core and amplifier nodes are scaled with them.

None was kept, because each one slows the start-up at ss_hot or ff_hot and none reaches 2 mV at the present
speed. Longer mirror units (lower gm/Id) would help MM2 most, but a higher VSG on p takes the 51.8 mV
that the amplifier tail MMT keeps at ss_cold, and a unit of another length than its neighbours moves its
current by 2.4 to 5.8 % over the corners (8u/2u against 4u/1u at equal VSG).

The start-up is what blocks every change. With the loop broken at the gate of MNO, its DC gain is only 20
to 23 dB (amplifier 36, o to p 0.95, p to a - b 0.39 at tt). It crosses at 18 to 22 MHz with 23 to 33
degrees of phase margin once the extracted wire capacitors are in, so any added capacitance or gain shows
up as ringing (see Extracted bias generator settles later than its schematic). The next step is a loop
with more gain and margin on the extracted netlist. The core can then be scaled with its current (the
last three rows), which cuts the offset as the square root of the scale. Scaled six times, the two
generators would draw about 0.26 mA more, which the 2 mA supply row can take (0.968 mA today).
