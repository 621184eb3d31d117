# jamgm_cmfb: CM loops with 2 to 4 dB of gain

## Failure

The first CMFB had a DC loop gain of 4.1 to 4.5 dB at tt, 2.8 to 3.3 dB at ss_hot and 0.8 to 1.2 dB at
ff_hot (`signoff sim signoff/jamgm.toml cmfb --corner CORNER --samples 0`, schematic netlists). At
ss_cold the node CM sat 36 mV above vcm.

## Cause

The error amplifier was a differential pair with diode loads whose current was mirrored 1:1 onto the
correction devices, so the loop gain was the pair's gm/2 (about 50 uS) over the CM conductance of a node
side. That conductance is set by the output devices of the two cells on the node (L = 0.18 um) and is
near 30 uS, so no sizing of a current-mode amplifier reaches 30 dB inside 40 uA per CMFB: it would need
about 1 mS of correction transconductance per side.

## Fix

The amplifier is now a symmetric OTA (diode loads MPD1 and MPD2, mirrors MPM and MPM2 at 1:2, NMOS
mirror MND and MNO) with one high-impedance output y, near 1 Mohm with L = 2 um, that drives the gates
of MCP and MCN. A series RZ and CC from y to vss make the output a lag-lead load. CC sets a pole near
100 kHz with the output resistance, and the zero at 1/(RZ CC), near 4 MHz, cancels the node pole, so the
crossover sits near 5 to 20 MHz with the gain RZ sets.

The same run gives 36.3 dB at the worst case (ss_hot, loop 1, input CM at vcm + 50 mV) and a phase
margin of at least 64.3 degrees (ff_cold, loop 2), with the input CM at vcm and vcm +- 50 mV
(`signoff sim signoff/jamgm.toml cmfb --corner CORNER --samples 0 --at cmoff=-0.05,0,0.05`). The node
CM is 2.2 to 5.2 mV above vcm (benches/cm_op.sp at every corner).

Three sizing traps came up on the way:

| Change | Figure | Reason |
|---|---|---|
| RZ 40 kohm, CC 14 um square | 12 to 29 degrees at tt and ss_cold | sense node and y poles near 30 to 80 MHz |
| ME1, ME2 at 4/0.5 um, MCP 1/4 um | 34 degrees at ff_cold | gate load on s and y |
| MCP 0.5/2 um, RZ 28 kohm, CC 28 um square | 64 degrees at ff_cold | kept |

The sense node cap across each rhigh stays at 6 fF, because a larger one loads the integrators
differentially and moves the cutoff. Instead the gates on s and y are kept small.

## Enable

A CC of about 1.2 pF charged by the 2.5 uA output of the OTA slews y at about 2 mV/ns. In the enable
bench at tt the nodes overshot to 0.94 V and the output CM settled in 374 ns
(`signoff sim signoff/jamgm.toml enable --corner tt --samples 0`). CC is therefore precharged while hold
is high, through a transmission gate from r, the gate voltage of a replica of the correction branch
(MSR from pbias into the diode MNR). The replica is scaled 12:1 and is switched off by MSRS once hold
drops, so it adds no current in operation. The first try, at 4:1 and always on, gave 178.8 ns at tt but
381.6 ns at ss_hot, where the bias comes up late and CC was only charged to 0.29 V of 0.70 V when hold
dropped.
