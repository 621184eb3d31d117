# Jamgm plan after the corner work

The first transistor-level circuit missed its cutoff, THD, enable and output CM rows at the slow and fast
corners (Design review, Review of the first circuit). This chapter gives the circuits that replace the
transconductor's sizing, the common-mode path and the bias generators, with the equations that the
corners rest on. What it does not change (the two-integrator loop, the hold switches and the output buffer's topology)
stays as the architecture states it. The sequencer keeps its clock gate and its hold count, and gains a
later ready and a precharge output that ends the CM loops' precharge before hold (last section).

## Transconductor (jamgm_gm)

The cell keeps its two NMOS pairs with shared drains, pair A on the tail gate vt2 and pair B on vt3, and
its PMOS diode loads with PMOS copies and NMOS mirrors to the outputs. Each pair is now unequal 6:1, and
the two pairs lean opposite ways: M1 (inp, pair A) and M4 (inn, pair B) are the wide ones. This is a
multi-tanh doublet. Each pair alone has a built-in offset of the same size and opposite sign, so the
offsets cancel and the third-order terms of the two transfer curves largely cancel too. In strong
inversion each pair's small-signal transconductance at zero input is still proportional to sqrt(Kn I)
with I = (Kt/2)(VT - Vthn)^2, so Gm = c Kn (VT2 + VT3 - 2Vthn) keeps its form with a smaller c than an
equal pair's 4.

The doublet cancels only while the two tails carry equal currents. In the front end, both tail gates of
every cell are therefore tied to one tail line, vt, which both generators drive. Each generator's output
is a diode (MZ) fed by a mirror current, so the tied line settles at the mean of the two generators'
open-circuit voltages, weighted by their output conductances (0.2 to 0.4 mV below the plain mean), and
about 0.7 uA flows from one output stage into the other, 2.9 uA in the worst of 40 mismatch samples. The
cell keeps its two tail ports. With separate lines, the generators' independent offsets (sigma 7 to 9 mV
each, design review R6.2) made the tails unequal in every mismatch sample and took the filter's THD to
-36.5 dB in one of ten (design review R4.6). Gm = c Kn (VT2 + VT3 - 2Vthn) becomes 2c Kn (VT - Vthn) with
VT the line's voltage, which is what the sizing script places when the two outputs' conductances are
equal.

Every device is drawn as repeated units no wider than 4 um, and simulated as drawn, because the kit's
models carry a strong width term per finger.

| Device | Size | Reason |
|---|---|---|
| M1, M4 | 12 x 1u/0.5u | wide side of each pair |
| M2, M3 | 2 x 1u/0.5u | narrow side |
| MTA, MTB | 6 x 4u/0.5u | tail Vdsat at ss_hot, where the window is narrowest |
| PMOS loads and copies | 2 x 4u/0.18u | low VSG, so the input drains keep their VDS at ss_hot |
| NMOS mirrors | 1.2u/0.18u | matching |
| MDA, MDB | 0.3u/0.13u | pull the loads to vdd with en low, so the tails' leakage is not copied |

The tail gate voltage for 400 uS is 0.291 V at tt, 0.322 V at ss_hot, 0.384 V at ss_cold, 0.271 V at
ff_cold and 0.202 V at ff_hot. The mirror poles stay below 5 GHz, and the drawn cell lags 12 to 15
degrees at 150 MHz. The rppd in series with each integrating MIM puts a zero against that lag (C1 19.8 um
square with 0.6 um of rppd, C2 12.52 um square with 1.6 um, each 2 um wide); the lengths are chosen for
the narrowest cutoff spread over the corners rather than for full cancellation. The node CM must lie
between 0.646 and 0.70 V at ss_hot and between 0.632 and 0.778 V at ss_cold for every device to keep
50 mV over Vdsat with the input CM at vcm +- 50 mV; the other corners take 0.575 to 0.775 V or more.

## Common-mode feedback (jamgm_cmfb)

The error amplifier is a symmetric OTA: the sense node s (two 300 kohm rhigh, 6 fF across each) and vcm
drive an NMOS pair whose PMOS diode loads are mirrored 1:2, one side through an NMOS mirror, onto one
high-impedance output y (near 1 Mohm, L = 2 um devices). y drives the gates of the NMOS correction
devices MCP and MCN on the node pair, whose PMOS sources from pbias feed the node. A series RZ (about
55 kohm of rhigh) and CC (20 um square MIM, about 0.6 pF) from y to vss form a lag-lead load: CC with the
output resistance puts the dominant pole near 250 kHz, and the RZ-CC zero near 5 MHz cancels most of the
node's own pole, so the loop crosses over between 3 and 18 MHz. The cold corners bind the phase margin
(55 degrees at ss_cold), and the hot ones are the slowest (3.3 MHz at ss_hot). The DC loop gain is the
OTA's gain times the correction devices' transconductance over the node's CM conductance, at least 30 dB
at every corner, so the node CM stays within 10 mV of vcm. A crossover of 30 MHz with the node as the
dominant pole would need a node CM conductance near 4 uS per side, about a tenth of the 40 uS that two cells' outputs
give today (gout of the model card).

CC would take about 300 ns to slew after enable from the OTA's 2.5 uA, so it is brought up in two
steps while hold shorts the states. While precharge is high (the first 90 to 100 ns after en), a
transmission gate charges CC to the gate voltage of a replica of the correction branch (4 times MSP
into a diode MNR at 7.6 times MCP), which follows the bias as it starts. The replica only gets CC near
its final voltage: y must settle wherever the cells' sink and vcm put it, and that moves from corner to
corner, with the passives against the MOS, and with every mismatch sample. With the 85 C, 1.08 V, ss
MOS and bcs resistor case, for example, y settles at 758 mV against the replica's 663 mV. So precharge
falls 50 ns before hold, and in that time the loop itself settles y and CC with the states still
shorted. RZ is split into two halves, RZA on the y side and RZB on CC's side, and while hold is high a
second transmission gate shorts RZB. The zero then moves up, and the lag-lead doublet, whose slow tail
closes a CC error with a time constant near RZ CC (1 + 1/L), about 50 ns with the whole of RZ, is
shorter. RZA keeps the loop's margin in this phase: with the whole of RZ shorted it read 37.9 degrees at
ff_cold, with RZB alone 66.4 degrees or more at every corner (the cmfb bench measures both loops with hold
high too, and the cmfb_phase_margin row judges them). y slews at about 2 mV/ns where it is far off. When
hold falls, CC is 3 to 25 mV below its final voltage and the node CM within 12 mV of its own in the
enable runs at the five corners and tt_bcs_hot (scratch copies of the enable deck), and the running
loop closes the rest while the differential output settles. The replica draws current only while en and precharge are both high. With en low, every node of
the OTA is pulled to a rail, the tail to avdd so that the input pair is cut off, and the node pair to vss.

hold and precharge come from the sequencer at dvdd level, and avdd may be up to 0.24 V higher. jamgm_cmfb
and jamgm_hold therefore rebuild each on avdd through a NOR with enb_a rather than an inverter, so the PMOS
on the dvdd signal sits in series with one on enb_a that is off while en is low. While en is high the NOR
inverts its signal, and while en is low it gives the state that the signal high gives, with the switches
on across nodes held at vss (note on power-down current with dvdd below avdd).

## Reference (jamgm_ref)

vcm is a VGS multiplier (an NMOS diode MIR with RM1 and RM2 of rhigh, a factor of 1.13) in series with a
copy of the nbias current across 80 um of rppd. The multiplier follows Vthn, the IR term carries the
generators' current, and vcm reads 0.651 V at tt, 0.670 V at ss_hot, 0.728 V at ss_cold, 0.615 V at
ff_cold and 0.562 V at ff_hot, inside the transconductor's window at each corner (cm_op bench, schematic
reference). The en buffer, nbias and pbias lines are unchanged, and vcm no longer takes vt2.

## Sequencer (jamgm_seq)

ready tells the ADC that the output is valid, so it must not rise before the output has settled (output CM
within 10 mV and differential output within 1 % of final). hold drops 140 to 150 ns after en, and the output
settles 7.0 to 9.4 ns after that in the enable bench (157.6 to 159.9 ns from en over the five corners, the
latest at ff_cold). The sequencer has no view of the analog nodes, so ready is a fixed count set by the
slowest corner without mismatch. Over mismatch the output CM can still be settling when ready rises, in 2 of
10 samples at tt and 3 of 4 at ss_hot (Jamgm datasheet, Enable timing), and no part of this plan
removes that yet.

The sequencer therefore keeps counting after done. en low still resets every flop and stops clk at the kit
nand2 whose other input is en. With it the flops act on the falling edge of clk, so the rise of en never
clocks them itself. After en rises, two flops synchronise it, and a saturating counter counts the
gated clock. charged is set on the edge after the count reaches at least PRECHARGE_CYCLES (7), and
precharge is low once charged or done is set, so it falls 90 to 100 ns after en, 50 ns before hold. done is set
on the edge after the count reaches at least HOLD_CYCLES (12), and hold is not done, as before. A second
flop, late, is loaded on every gated edge with done and a count of at least
READY_CYCLES (16), so ready rises 4 clock periods (40 ns) after hold falls, about 190 ns after en, and 30.6 ns
after the settled output at ff_cold, the least margin of the five corners. ready is done and late together, and the clock stops once ready is
high. The counter is 5 bits wide, set by READY_CYCLES. The count is still compared with at-least and late
is reloaded on every edge, so a late flop that powers up set with done clear shows no ready and clears on
the next edge.

hold falls 140 to 150 ns after en, depending on the phase of en against clk, and the enable bench raises en
100 ps before clk falls, the phase that gives the latest release. The settling follows hold rather than
en: at ss_hot, with en 500 ps before clk falls, hold and ready came 9.6 ns sooner and the output settled
9.4 ns sooner (signoff sim of the enable bench at ss_hot at both phases, before the CM loop change). So
ready keeps its margin over the settled output in every phase, and the latest phase gives the latest
ready. The enable bench prints the time from the settled output to ready, which must never be negative.

Only en low resets the sequencer. If the supplies ramp with en high, done and late can power up set with
the clock stopped, and ready is then high with an unsettled output until en next falls. precharge is
low whenever done is set, so such a state never leaves the replica holding CC with charged clear. en must be low while
avdd and dvdd ramp, and ready means a valid output only after a rising edge of en. Adding the count to
ready would not cure this, because a combinational term on the count glitches as the count steps and
would give the clock-stop gate a spurious edge.
