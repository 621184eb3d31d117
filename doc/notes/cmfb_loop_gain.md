# jamgm_cmfb: CM loops with 2 to 4 dB of gain

## Failure

The first CMFB had a DC loop gain of 4.1 to 4.5 dB at tt, 2.8 to 3.3 dB at ss_hot and 0.8 to 1.2 dB at
ff_hot (`signoff sim signoff/jamgm.toml cmfb --corner CORNER --samples 0`, schematic netlists). At
ss_cold the node CM sat 36 mV above vcm.

## Cause

The error amplifier was a differential pair with diode loads whose current was mirrored 1:1 onto the
correction devices, so the loop gain was the pair's gm/2 (about 50 uS) over the CM conductance of a node
side. That conductance is set by the output devices of the two cells on the node (L = 0.18 um) and is
near 30 uS. A current-mode amplifier would need about 1 mS of correction transconductance per side for
30 dB, far beyond 40 uA per CMFB.

## Fix

The amplifier is now a symmetric OTA (diode loads MPD1 and MPD2, mirrors MPM and MPM2 at 1:2, NMOS
mirror MND and MNO) with one high-impedance output y, near 1 Mohm with L = 2 um, that drives the gates
of MCP and MCN. RZ and CC in series from y to vss make a lag-lead load. CC and the output resistance put
a pole near 100 kHz, and the zero of RZ and CC, near 4 MHz, cancels the node pole, so the loop crosses
over between 3 and 20 MHz with one pole's slope.

| Corner | DC gain, loop 1 (dB) | DC gain, loop 2 (dB) | PM, loop 1 (deg) | PM, loop 2 (deg) |
|---|---|---|---|---|
| tt | 38.9 to 39.1 | 39.1 | 88.8 to 89.8 | 93.9 |
| ss_hot | 36.3 to 36.5 | 36.5 | 93.0 to 93.8 | 104.9 |
| ss_cold | 42.1 to 42.4 | 42.3 | 76.6 to 77.8 | 74.1 |
| ff_cold | 41.2 to 41.4 | 41.4 | 72.9 to 73.8 | 64.6 |
| ff_hot | 36.9 to 37.0 | 37.1 | 90.7 to 91.2 | 100.4 |

Each range covers the input CM at vcm - 50 mV, vcm and vcm + 50 mV
(`signoff sim signoff/jamgm.toml cmfb --corner CORNER --samples 0 --at cmoff=-0.05,0,0.05`). The DC
gain is the return ratio at 10 kHz, the lowest point of the sweep, which sits about a decade below the
amplifier pole. Loop 2 does not see the input CM. The node CM sits 2.2 to 5.2 mV above vcm at every
corner (benches/cm_op.sp).

These sizings were tried on the way, each at tt and ss_cold first:

| Change | Worst phase margin | Reason |
|---|---|---|
| RZ 40 kohm, CC 14 um square, ME1 and ME2 4/1 um | 12 degrees at ss_cold | sense node and y poles near 30 to 80 MHz |
| ME1 and ME2 4/0.5 um for headroom, MCP 1/4 um | 34 degrees at ff_cold | gate load on y |
| MCP 0.5/2 um, RZ 28 kohm, CC 28 um square | 64.6 degrees at ff_cold | kept |
| CC 24 um square | 60.2 degrees at ff_cold | enable 20 ns slower at tt, dropped |

The cap across each sense resistor stays at 6 fF, because a larger one loads the integrators
differentially and moves the cutoff. The gates on s and y are kept small instead.

## Precharge of CC during hold

CC is about 1.2 pF, and the 2.5 uA output of the OTA slews y at about 2 mV/ns. Without help the nodes
overshot to 0.94 V after enable and the output CM settled in 374 ns at tt
(`signoff sim signoff/jamgm.toml enable --corner tt --samples 0`). While hold is high, a transmission
gate now charges CC to r, the gate voltage of a replica of the correction branch (MSR into the diode
MNR, 4x MSP and MCP). The replica has its own PMOS diode (MPRD, sunk by MNRB from nbias), because its
gates on pbias slowed pbias by about 100 ns at ss_hot. MNRS switches it off when hold drops, so it
draws nothing in operation. With the input at vcm and hold forced high, r lands 3 to 20 mV above
the final y at tt, ss_hot, ss_cold and ff_hot.

Two kit traps came up here. A single 48 um PMOS finger carried a seventh of the current of the same
width in 4 um fingers at ss_hot (10 uA against 72 uA at the same bias), so the wide replica devices are
fingered. And with en low, any node of the OTA left without a DC path (tail, z, r) made the ss_cold
enable run fail its operating point, so each is pulled to a rail in power-down (the tail to avdd,
which also keeps the input pair cut off).

## Power-down

hold is high in power-down as well. A first gating of the replica by hold alone let it leak 0.47 uA per
CMFB at ff_hot, and pulling the buffer outputs to vss let the followers leak 1 uA, so pr is now pulled
to avdd while en is low and the buffer outputs are left free. The powerdown bench at ff_hot reads 1.48 uA
on avdd and 0.23 uA on dvdd, 1.71 uA in all
(`signoff sim signoff/jamgm.toml powerdown --corner ff_hot --samples 0`).
