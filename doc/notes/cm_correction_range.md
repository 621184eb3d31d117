# jamgm_cmfb: the CM correction runs out over mismatch

## Failure

The correction devices MCP and MCN can only sink, against the fixed sources MSP and MSN on pbias (Design
review of the Jamgm plan, Review of the landed netlists, R10.2). Over 40 mismatch samples at tt, CM loop 2
opens in two of them. In seed 4 MCP and MCN of the second CMFB carry 0.2 nA with their gates 206 mV below
threshold, y sits at 30 mV, and the node CM of the second pair is 56.8 mV below vcm. Seed 32 is the same
at 26.2 mV below vcm. Seed 4 is among the ten seeds that a run of ten samples uses.

In seven further samples of the 40 the loop stays closed but the node CM sits 10.1 to 17.9 mV from vcm,
outside the 10 mV of R3.4. There every correction device conducts (0.45 uA or more), is saturated
(238 mV or more of VDS - Vdsat) and leaves y 132 mV or more inside the OTA's swing. The bench does not
separate the CMFB amplifier's offset from its finite gain in those samples.

The circuit is unchanged.

## Cause

MSP feeds each node side with 8.9 to 10.4 uA over the corners. What the rest of that side sinks, nearly
all of it the cells' outputs, is MSP's current less MCP's. Without mismatch it is 2.8 to 4.3 uA, so MCP
carries the remaining 4.5 to 7.6 uA. Over the 40 samples at tt the net sink of one side ranges from
-3.2 to 10.1 uA. Where it reaches MSP's current, MCP and MCN are cut off, y falls towards vss and the node
CM drops until the cells' own output conductance balances the currents. The other end of the range
has room: the correction devices keep 196 mV or more of VDS - Vdsat in every sample. The bench reads the
net sink only, and does not split it among the cells' devices.

## Figures

The cm_op bench prints, for each CMFB and node side, the correction device's current, its overdrive
(VGS - Vth as PSP reports it), its VDS - Vdsat and the net sink of the cells, and y with the least
VDS - Vdsat of MPM and MNO, which bound y's swing on either side. The least of the four correction
devices is taken in each run. A loop counts as open where a correction device's overdrive is below
zero.

Without mismatch (`signoff sim signoff/jamgm.toml cm_op --corner CORNER --samples 0`):

| Corner | vcm | Node 1 CM - vcm | Node 2 CM - vcm | MSP current | Cells' net sink | Least correction current | Least overdrive | Least VDS - Vdsat | Least y swing |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.651 V | 2.9 mV | 2.9 mV | 9.87 uA | 4.07 uA | 5.80 uA | 377 mV | 337 mV | 417 mV |
| ss_hot | 0.670 V | 3.8 mV | 3.8 mV | 8.97 uA | 3.48 uA | 5.49 uA | 438 mV | 306 mV | 204 mV |
| ss_cold | 0.728 V | 1.8 mV | 1.8 mV | 8.88 uA | 4.35 uA | 4.53 uA | 282 mV | 492 mV | 328 mV |
| ff_cold | 0.615 V | 2.3 mV | 2.3 mV | 10.17 uA | 3.87 uA | 6.30 uA | 322 mV | 351 mV | 392 mV |
| ff_hot | 0.562 V | 4.4 mV | 4.4 mV | 10.42 uA | 2.85 uA | 7.58 uA | 501 mV | 154 mV | 420 mV |

Over mismatch at tt (`signoff sim signoff/jamgm.toml cm_op --corner tt --samples N -j 2`, sample k with
seed k):

| Samples | Loop open | Outside 10 mV | Worst node CM error | Least correction current | Least overdrive | Least VDS - Vdsat |
|---|---|---|---|---|---|---|
| 10 | seed 4 | seed 4 | 56.8 mV (seed 4) | 0.2 nA (seed 4) | -206 mV (seed 4) | 211 mV (seed 7) |
| 10, loop closed | | | 9.3 mV (seed 10) | 0.48 uA (seed 2) | 87 mV (seed 2) | 211 mV (seed 7) |
| 40 | seeds 4, 32 | seeds 4, 12, 13, 15, 26, 29, 32, 33, 38 | 56.8 mV (seed 4) | 0.2 nA (seed 4) | -206 mV (seed 4) | 196 mV (seed 14) |
| 40, loop closed | | | 17.9 mV (seed 15) | 0.45 uA (seed 13) | 84 mV (seed 37) | 196 mV (seed 14) |

Each seed of the run of ten samples, with the least of the four correction devices:

| Seed | vcm | Node 1 CM - vcm | Node 2 CM - vcm | Least correction current | Least overdrive | Least VDS - Vdsat | Least y swing |
|---|---|---|---|---|---|---|---|
| 1 | 0.651 V | 8.3 mV | 1.3 mV | 5.29 uA (MCN, CMFB 2) | 362 mV | 329 mV | 402 mV |
| 2 | 0.673 V | 1.5 mV | -5.4 mV | 0.48 uA (MCN, CMFB 2) | 87 mV | 292 mV | 124 mV |
| 3 | 0.630 V | 4.7 mV | 4.0 mV | 0.52 uA (MCN, CMFB 2) | 93 mV | 287 mV | 148 mV |
| 4 | 0.630 V | 7.9 mV | -56.8 mV | 0.2 nA (MCN, CMFB 2) | -206 mV | 317 mV | -172 mV |
| 5 | 0.592 V | 7.4 mV | -1.3 mV | 4.02 uA (MCP, CMFB 1) | 315 mV | 295 mV | 370 mV |
| 6 | 0.657 V | 9.0 mV | 4.7 mV | 4.48 uA (MCP, CMFB 2) | 330 mV | 367 mV | 373 mV |
| 7 | 0.665 V | -3.5 mV | 6.3 mV | 5.86 uA (MCP, CMFB 2) | 381 mV | 211 mV | 232 mV |
| 8 | 0.659 V | -5.0 mV | 3.1 mV | 1.51 uA (MCP, CMFB 1) | 187 mV | 232 mV | 228 mV |
| 9 | 0.656 V | 6.6 mV | 6.3 mV | 4.26 uA (MCN, CMFB 2) | 323 mV | 332 mV | 366 mV |
| 10 | 0.653 V | 7.2 mV | 9.3 mV | 2.78 uA (MCP, CMFB 2) | 259 mV | 275 mV | 292 mV |

In seed 4 the VDS - Vdsat of the cut-off devices means nothing, and the y swing is negative because MNO has
left saturation with y at 30 mV. Seeds 2 and 3 keep under 0.6 uA and under 100 mV of overdrive, so the
loop is closed there with little to spare. Every run has jamgm_gm and both generators extracted, and
jamgm_ref, jamgm_cmfb, jamgm_hold and jamgm_buf as schematics, so the CMFB devices keep their schematic
names.

## Not run

Mismatch at the other corners was not run. ss_cold has the least correction current without mismatch
(4.53 uA of 8.88 uA) and is likely to open more often. vcm was not stepped on its own, and over the 40
samples it moved from 0.592 to 0.701 V with the sample.
