Design review
=============

The plan was read before any design work by reviewers who had no part in it, and each fault they could
show with a concrete case is listed here with its fix and the run that covers it. DR1 to DR11 come from
the first review of the plan. R2.1 to R2.5 come from a second reading of the plan and the specification,
made after the first circuits existed. R3.1 to R3.6 are the faults measured on the first circuit at its
landing (Design review of the Jamgm plan, Review of the first circuit). R4.1 to R4.6 come from a review
of the changed transconductor, CM loop and reference, and R5.1 to R5.5 from a review of the changed bias
generator, each by one reviewer who had only the specification and the changed plan (Jamgm plan after the
corner work); both worked by hand calculation. R5.6 was found on the drawn generator. R6.1 to R6.3 come
from a review of the tail line that both generators now drive, by one reviewer who had only the
specification and the changed plan, and who worked by hand and with ngspice runs of its own. R7.1 to
R7.3 come from a review of the later ready (Jamgm plan after the corner work, Sequencer), by one
reviewer who had only the specification and the changed plan and worked by hand. R7.4 was found by the
logic bench. R8.1 to R8.6, R9.1, R9.4, R10.1 and R10.2 come from the measured review of the corners and layout,
of the second cutoff's plan and of the landed netlists (Design review of the Jamgm plan, sections of the
same names); they are listed here with the runs made on them so far. R11.1 was found by an enable run at a
crossing of the MOS and passive corners. Its fix was given to one reviewer with the specification and the
changed plan, and the three faults found there were mended before it landed (note on enable settling
with bcs resistors against ss or tt MOS). R11.2 was found by the enable bench over mismatch.

The figures of DR1 to R2.5 are those of the first circuit, on its schematic netlists, where the row says
so; the figures of R3.1 onwards, and the DR7 to DR10 runs, are from this revision, with jamgm_gm and both
generators extracted from their layouts and the other blocks as schematics, except where a row says that
its run was made before the tail line was tied. The review runs are the make
targets ``review-dr1`` to ``review-dr10``, ``review-headroom`` and ``review-crossings`` (``make review``
runs them all); they gate nothing, and their logs are left in ``build/review``. Rows of the specification
are quoted from ``signoff run signoff/jamgm.toml``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 27 34

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with its figures
   * - DR1
     - A kit clock-gate cell toggles its clock inverters with en low: 1.4 uA from dvdd at 100 MHz at
       ff_hot, 2.4 uA with the avdd share against 2 uA.
     - serious
     - clk's only load is an sg13g2_and2_1 with the raw en on its other input, instantiated in the RTL;
       a second and2 stops the clock once done is set. dvdd is budgeted at leakage.
     - ``review-dr1``: powerdown at ff_hot, clock running, 200 ns: avdd 1.654 uA, dvdd 0.227 uA, total
       1.881 uA (met, limit 2). The netlist test checks that clk drives exactly one and2 with en on its
       other input. The list of cells on clk in the flow's final netlist waits for the flow (pending).
   * - DR2
     - With Gm held constant, the input overdrive at ss_hot is 1.4 times its tt value and the node CM
       window closes at 1.08 V with plain diode loads.
     - serious
     - Tail 4 times the input aspect (the sizing reason is in the cell), output PMOS at 0.18 um, vcm from
       a replica of the input device plus a resistor, window printed by the sizing script.
     - ``review-dr2``, worst VDS - Vdsat over every transconductor and CMFB device, source CM at vcm - 50,
       vcm, vcm + 50 mV: tt +9, +49, +51 mV; ss_hot -50, -14, +3 mV; ss_cold -67, -36, -13 mV; ff_cold
       +87, +113, +113 mV; ff_hot +97 mV at all three. The worst devices are the tails of the input cell
       at the ss corners, where vcm is too low. Not met at ss; the fix is in the corner work (pending
       cutoff, thd).
   * - DR3
     - A zero of dGm/dT at 27 C leaves Gm 2.8 to 5.7 % low at -40 C, and ss_cold falls to 121 to
       128 MHz.
     - serious
     - The sizing script places the temperature knob for the least error from -40 to 85 C, and the two
       generators differ in core length as a second knob.
     - ``review-dr3``, Gm of one cell with both generators, ngspice against the script at 1.2 V: ss 313,
       320, 314 uS (-40, 27, 85 C, script within 3.3 %); tt 413, 404, 382 uS (within 0.8 %); ff 533,
       498, 457 uS (within 0.9 %). The temperature error is about 8 % at the worst corner and the
       process error -21/+23 %; the least-error search ran out of its characterised range. Open
       (pending cutoff).
   * - DR4
     - Mirror poles near 3 GHz give about 3 degrees of excess phase at 150 MHz and move the bcs cutoff
       above 173 MHz.
     - serious
     - A series rppd on each integrating MIM puts a zero that cancels the cells' lag; the capacitors were
       set from AC runs of the whole front end.
     - ``review-dr4``, one cell with both generators: excess phase at 150 MHz 8.2 deg at tt, 11.0 at
       ss_hot, 13.5 at ss_cold, 6.0 at ff_cold, 6.4 at ff_hot (Gm 404, 267, 236, 625, 506 uS). The ac
       bench shows 0.08 dB of peaking at tt. The lag is larger than the plan's 2 degrees, so the
       cancellation only holds near tt.
   * - DR5
     - The output PMOS's VSD follows avdd while the diode's does not, so Gm moves about 6 % per 100 mV.
     - serious
     - Planned: equal diode and output VSD or longer loads. The first cut has 0.18 um loads, and the
       generators add their own supply sensitivity (about 100 mV/V on VT).
     - ``review-dr5`` at tt, avdd 1.08, 1.20, 1.32 V: Gm 339, 404, 466 uS; cutoff 125.2, 152.7,
       179.9 MHz. Not met against the budget's 1 %; this is the largest single term of the cutoff
       spread (pending cutoff).
   * - DR6
     - At ff_cold the input overdrive is 0.13 V, and only the cancellation between Gm1 and Gm2 keeps
       THD near -45 dB, and only while both share an operating point.
     - serious
     - vcm is a port for the TIA's output CM, and benches take the source CM from it.
     - ``review-dr6``: see the THD figures in the next section.
   * - DR7
     - Kind models runs no DRC or LVS, so a layout fault there has nothing to fail.
     - minor
     - Each drawn cell gets its own configuration of kind analog with one row on that cell.
     - ``signoff run signoff/jamgm_gm.toml`` and ``signoff/jamgm_ptcbvg.toml``: zero DRC errors, LVS
       match, the cell's own row met (Gm 399.6 to 400.0 uS; vt within 13 uV of the schematic). The
       planted fault gm_nmos_ring_untied, an NMOS ring without substrate ties, fails our own LU.b check.
   * - DR8
     - A separate hold flop powered up at 1 never clears, and a done at 1 stops the clock.
     - minor
     - One state flop, done, behind hold; the count is compared with at-least. ready, once done,
       now waits for a second flop (R7.1).
     - ``review-dr8``, avdd and dvdd ramped from zero in 200 ns with en tied high, clock from 252 ns, tt:
       ready rises at 392.5 ns, 140 ns after the first clock edge, and the record ends with the tail
       line at 290.9 mV, output CM 0.317 V and 83.0 mV of differential output, the same operating point
       as after an en edge. This run was made before ready waited for the settled output (R7.1). The
       logic bench forces each of the 1024 power-up states with en high, on the RTL and on the mapped
       netlist, and every one ends with precharge and hold low, ready high and the clock stopped. See
       also R2.5.
   * - DR9
     - A PMOS gated by a dvdd-level en passes 10 to 30 nA into the subthreshold core at avdd 1.32 V and
       dvdd 1.08 V.
     - minor
     - en is buffered onto avdd by an inverter pair in jamgm_ref, and hold by one in each jamgm_hold.
     - ``review-dr9``, ff_hot with dvdd at 1.08 V: bias start-up 121.1 ns (121.0 ns with dvdd at 1.32 V,
       signoff run) and cutoff 177.36 MHz (177.36 MHz), so the low dvdd moves neither.
   * - DR10
     - With en inside an edge's recovery window, hold drops at 150 ns, not 140 ns.
     - minor
     - The enable budget reads 130 to 150 ns for hold.
     - At transistor level, tt, hold falls 138.8 and 143.8 ns after en for en in either clock phase
       (sequencer netlist run). The enable bench raises en 300 ps after a clock edge. ``review-dr10``, enable
       at ss_cold with en at 12.3 to 21.3 ns in 1 ns steps: 183.5 to 196.3 ns, the worst with en at
       17.3 ns, just after the clock's falling edge at 17.1 ns (met at ss_cold; the row misses at tt and
       ss_hot, R4.3).
   * - DR11
     - A vcm that follows Vthn moves 60 to 110 mV over corners, and the CMFB sense resistors must stay
       above 250 kohm to keep the node load within 1 % of Gm.
     - minor
     - The CM window is stated per corner by the sizing script; the sense resistors are 300 kohm of
       rhigh with 6 fF across each.
     - ``review-dr2`` above, and the cmfb bench: phase margin 95.8 to 148.2 deg over both loops and all
       corners (met, limit 45). The CM loop gain at DC is only 2 to 4 dB, so the node CM sits 10 to
       15 mV from vcm.
   * - R2.1
     - A sizing objective of cutoff error at the five corners lets Gm cancel the MIM corner; with MOS and
       MIM independent, slow MOS with bcs MIM gives 178 MHz.
     - serious
     - The script's process objective is constant Gm at every MOS corner, and it prints ss MOS with bcs
       caps and ff MOS with wcs caps.
     - ``review-crossings``, ac bench on the schematic netlists of this revision: ss MOS with bcs
       passives at 1.08 V 145.9 MHz (-40 C) and 141.7 MHz (85 C); ff MOS with wcs passives at 1.32 V
       160.8 MHz (-40 C) and 149.6 MHz (85 C), all inside 127 to 173 MHz. The first circuit gave 95.2,
       109.3, 216.3 and 172.0 MHz there. The other benches at the crossings are in Crossed corners below.
   * - R2.2
     - A PMOS threshold shift that corrects NMOS process error doubles the error at skewed corners: fast
       NMOS with slow PMOS gives Gm 14 % high.
     - serious
     - VT is referenced to an NMOS diode at the tail's length, so the PMOS core only sets the PTAT term;
       sf and fs are in the script's objective.
     - Sizing script: Gm +1.9 % at sf and +0.4 % at fs against tt, predicted (first circuit).
       ``review-crossings``, ac bench at 1.2 V, 27 C, typical passives, schematic netlists of this
       revision: 155.2 MHz at sf and 151.3 MHz at fs (first circuit: 156.2 and 149.5 MHz against 152.7 MHz
       at tt); inside 127 to 173 MHz.
   * - R2.3
     - The cutoff budget has no mismatch line; with m near 16 a common 1 mV VT error moves Gm by 1.6 %.
     - serious
     - The tails use m = 4. The script prints dGm/dVT and derives a VT offset limit from a 2 % mismatch
       line.
     - Sizing script: 0.91 %/mV at tt and 1.34 %/mV at ss_cold, so the limit is 1.5 mV; the generators
       give about 8.5 mV at 3 sigma. Open (pending mismatch_budget). The cutoff_mismatch row reads 131.3
       to 169.6 MHz over its 10 samples at tt (met).
   * - R2.4
     - No row checks that the output CM lies between 0.2 and 0.5 V, so a macro outside the ADC's input
       range passes every row.
     - serious
     - The enable post prints the settled output CM (ocm_v), and the project's own row output_cm holds it
       to 0.2 to 0.5 V at every corner.
     - Row output_cm: 0.124 V at ss_cold, 0.20 to 0.37 V at the other corners. Not met at ss_cold
       (pending output_cm).
   * - R2.5
     - If the supplies rise with en already high, done can power up set: hold stays low, ready high and
       the clock stopped until en next falls.
     - serious
     - en must be held low until avdd and dvdd are valid; the port table says so, and the claim that no
       power-up state can stick is limited to power-up with en low.
     - Stated in Jamgm, Ports (the en row). The logic bench's reset test gives no unknown output, and
       its forced power-up states list the 256 that start with done and late set (R7.2).
   * - R3.1
     - The first generator's bias followed the supply: core current 2.06, 2.49 and 2.92 uA at 1.08, 1.20
       and 1.32 V at tt, vt2 104 mV/V, cutoff 125.2 to 179.9 MHz over supply at tt.
     - serious
     - A two-stage error amplifier holds the core sources equal, so both core mirror devices see one VSD,
       and the level shifter whose drain swung with avdd is gone (Jamgm plan after the corner work,
       compensated bias generator).
     - ``python -m sizing supply``, generator alone: ib within +-1.05 % and vt within +-0.86 mV over 1.08
       to 1.32 V at tt, ss_cold and ff_hot (met, +-2 % and +-2 mV). The cutoff still moves over supply
       through the cell (R5.3).
   * - R3.2
     - VT had no process term: one cell with both generators gave 320, 404 and 498 uS at ss, tt and ff.
     - serious
     - MR2B, in parallel with R2, is gated by the VBE of an npn13G2, which follows neither Vthn nor avdd,
       so its share of VT rises at ss and falls at ff. Both widths of both generators are placed by the
       sizing script over five MOS corners, three supplies and -40 to 85 C.
     - ``python -m sizing retarget`` and ``check``, before the tail line was tied: script within 0.89 %
       of ngspice over 75 points; Gm
       -11 % to +11 % over the whole grid, -3.9 % to +6.0 % at 1.2 V. The cutoff row is open (R5.2, R5.3).
   * - R3.3
     - The enable and startup records took their final value from a 420 ns record whose output CM still
       moved; run to 1.2 us the tt figure was 242 ns, not 193.6 ns.
     - serious
     - Both records run to 1 us, and the posts fail when the last 100 ns still move by more than a tenth
       of the settling band.
     - The posts' tests include a slow-tail record that fails at 420 ns and is timed correctly at
       1.5 us, and a record that rings at its end. The enable row is open (R4.3, R5.6).
   * - R3.4
     - The CM loops had 2 to 4 dB of DC gain; at ss_cold the node CM sat 36 mV above vcm and the output CM
       was 0.113 V.
     - serious
     - The CMFB's error amplifier is a symmetric OTA with a high-impedance output and a lag-lead load, and
       its compensation cap is precharged while hold is high.
     - cmfb bench with ``--at cmoff=-0.05,0,0.05`` at five corners, drawn cells, before the tail line
       was tied: DC loop gain 30.4 dB (ss_hot, source CM vcm + 50 mV) to 38.6 dB (ff_cold), phase
       margin 90.1 to 108.9 deg over both loops (met). Node CM within 0.3 to 4.4 mV of vcm at every
       corner (cm_op bench). With the tie, source CM at vcm, signoff run: 30.5 to 38.5 dB and 90.5 to
       108.9 deg.
   * - R3.5
     - THD at ss_cold was -26.6 dB, well after settling.
     - serious
     - Tails and loads resized for headroom at ss, the pairs made a 6:1 doublet on the drawn units, vcm
       placed in the cell's window, and Gm held by the retargeted generators.
     - thd row, signoff run: -54.8 dB tt, -53.2 ss_hot, -47.7 ss_cold, -51.1 ff_cold, -56.8 ff_hot (met).
       Over mismatch the row is met too (R4.6).
   * - R3.6
     - Output offset 3 sigma was +-45 to 52 mV at tt, a quarter of the 200 mVpp signal.
     - minor
     - Larger pairs and mirrors were tried (note on the output offset); the input devices sit in one
       common-centroid array with dummies.
     - offset row, 20 samples at tt: -44.4 to +33.9 mV at 3 sigma (reported). The 20 mV aim is not met
       (pending output_offset_aim).
   * - R4.1
     - The 4:1 doublet, worked by hand with square-law and tanh models, gave -39.6 dB THD at tt and
       -34.2 dB at ff_cold.
     - serious
     - Not an equal pair, as proposed: simulation on the drawn units showed one cell at -32 dB HD3 at
       ff_cold with 4:1 and -43.4 dB with 6:1, and the filter's cancellation adds about 6 dB. The pairs
       are 6:1.
     - gm_hd3 and gm_thd benches at five corners (note on the transconductor cell), and the thd row
       (R3.5). The hand model's square-law THD did not match the simulated cell.
   * - R4.2
     - The series rppd, from sheet resistance alone, advances the phase by only about 4 degrees against the cells' 10 to
       12, and its +-20 % spread moves that phase advance by +-3 degrees.
     - serious
     - The rppd lengths were set from AC runs of the extracted cell in the filter, for the narrowest
       cutoff spread over the corners rather than full cancellation.
     - ac bench, signoff run: 0.19 dB of peaking at tt and 0.58 dB at ff_cold. The spread it leaves is
       part of the open cutoff row.
   * - R4.3
     - The CM loop settles for 45 to 90 ns after hold drops once the cells' CM current differs from the
       precharge by 1.5 uA, so the output CM can settle 199 to 239 ns after en.
     - serious
     - Not fixed. The precharge sets y from a replica of the correction branch; the cells' CM current is
       not in it.
     - enable row, signoff run: 212.7 ns at tt and 236.8 ns at ss_hot, 175.7 to 189.8 ns elsewhere (open). The
       generators' slower extracted start-up adds to it (R5.6).
   * - R4.4
     - With hold high in power-down, a precharge gate left on and y pulled to avdd would pass 60 to 75 uA.
     - serious
     - The replica is switched by en as well as hold, and y is pulled to vss with en low.
     - powerdown bench at ff_hot: 1.53 uA (avdd 1.30, dvdd 0.23), met.
   * - R4.5
     - vcm at 0.68 to 0.75 V puts the node CM above the cell's window at ss_hot (0.635 to 0.67 V).
     - minor
     - The VGS multiplier went from 1.48 to 1.13 and the rppd from 48 to 80 um: vcm 0.651, 0.670, 0.728,
       0.615, 0.562 V at tt, ss_hot, ss_cold, ff_cold, ff_hot (note on vcm placement).
     - headroom bench (``review-headroom``): 51.8 mV or more at every corner but ff_hot (R5.4).
   * - R4.6
     - The doublet's built-in offsets cancel only when both tails carry equal currents; 1 mV of tail
       mismatch gives 1.45 mV of input offset, where an equal pair gives none.
     - minor
     - Both generators now drive one tail line, so that both tails of every cell see one voltage
       (note on filter THD over mismatch, with the two changes tried).
     - thd_mismatch row, signoff run: -54.4 to -45.3 dB over 10 samples at tt (met, -53.3 to -36.5 dB
       with separate lines).
   * - R5.1
     - The generators' VT sigma (14.1 and 12.4 mV over 10 seeds) alone moves Gm by several times the
       cutoff budget's 2 % mismatch line, so the cutoff over mismatch fails.
     - serious
     - Larger devices were tried four times and each slowed start-up past 99 ns (note on VT offset from
       mismatch).
     - cutoff_mismatch row: 106.8 to 166.2 MHz over 10 samples at tt, 2 outside (open, met before the cell
       was drawn); sizing script: 3 sigma of the mean VT 8.8 mV against a 1.1 mV limit (pending
       mismatch_budget).
   * - R5.2
     - Gm at 1.2 V spans -7.3 to +5.8 % against the process and temperature budget of +-3.5 %, and the
       core current's temperature trend contradicts the plan's I proportional to Kn (n vt ln k)^2.
     - minor
     - The generators were retargeted to the drawn cell with a fourfold MZ search; Gm at 1.2 V now spans
       -3.9 to +6.0 %. The mechanism's wording was not changed.
     - ``python -m sizing check`` (75 points) and the ac bench at five corners (signoff run): 112.1 to
       190.1 MHz (open, cutoff).
   * - R5.3
     - The cutoff moves +-6 to 8 % over supply, mostly through the cell, against a +-0.5 % budget.
     - minor
     - Longer loads and both mirrors at 0.36 um were tried (note on the supply sensitivity of Gm); each
       added lag faster than it removed supply term.
     - ``review-dr5`` style run, ac at tt over 1.08, 1.2 and 1.32 V: 146.9, 158.4, 168.8 MHz before the
       final capacitor set (note on Gm over process, supply and temperature). Open.
   * - R5.4
     - The amplifier tail MMT sits in triode at ss_cold and 1.08 V (-9 mV).
     - minor
     - MP1 and the amplifier pair were split into 10 um and 8 um fingers and R1 resized, which lifted MMT
       to 51.8 mV; MN2 then reads 37.9 mV at ff_hot.
     - headroom row, headroom bench at five corners: 37.9 mV at ff_hot (open), 51.8 mV or more elsewhere.
   * - R5.5
     - Power-down at ff_hot was 1.92 uA against 2 uA, with avdd over its 1.0 uA budget.
     - minor
     - After the cell was resized the cells' tails leaked 14 nA per unit and the loads copied it (3.39 uA
       in all); PMOS switches now pull each cell's loads to vdd with en low.
     - powerdown bench at ff_hot: avdd 1.30 uA, dvdd 0.23 uA, 1.53 uA in all (met). avdd stays above its
       1.0 uA budget line.
   * - R5.6
     - The drawn generators' core nodes carry about 85 fF against the 4 fF estimated, and their start-up
       to 1 % grows from 62 to 82 ns on the schematic to 84 to 137 ns extracted.
     - serious
     - Not fixed: the loop must be compensated again with the extracted loads (note on the drawn
       generator's settling). Found on the layout, not by a reviewer.
     - bias_startup row, signoff run: 83.1 to 137.0 ns (met against 200 ns); the enable row is open.
   * - R6.1
     - The corners alone use up the cutoff window: with the tail line tied, one cell's Gm is 333.0 uS at
       ss_cold and 453.9 uS at ff_cold (ratio 1.363 against the row's 173/127 = 1.362), because the line
       sits 10.5 to 15.6 mV low at the ss corners and 7.4 to 11.4 mV high at the ff corners.
     - serious
     - Not fixed by the tie, which moves Gm by 0.4 to 0.6 %. This is the open cutoff row, with its
       attempts in the notes on the supply sensitivity of Gm and on Gm over process, supply and
       temperature.
     - cutoff row, signoff run: 112.1 MHz at ss_hot to 190.1 MHz at ff_cold (open, pending cutoff).
   * - R6.2
     - The changed plan gave each generator an offset sigma of 12 to 14 mV (a ten-seed run made before
       the core was split into 10 um fingers), and the generator plan's table 11.3 mV at 3 sigma on the
       mean VT (script estimate); the reviewer's 40 fixed-seed samples give 7.0 to 8.6 mV per generator
       and 14.4 to 14.9 mV at 3 sigma on the tied line.
     - minor
     - The plan now quotes the reviewer's per-generator figure. The pending mismatch_budget row keeps
       the script's estimate (8.8 mV at 3 sigma) with the simulated figure beside it.
     - Reviewer's ngspice runs, tt and ff_hot, 40 samples each; signoff/pending (mismatch_budget).
   * - R6.3
     - The plan gave MZ 64 fingers of 4.5 um, the netlist has 16.
     - minor
     - The plan was stale: the retargeting kept 16 fingers (sizing/sizes.json), and the plan now says so.
     - Plan text against sizing/sizes.json and build/netlist/jamgm_ptcbvg.spice.
   * - R7.1
     - The changed plan put ready at 22 counts and 250 to 260 ns after en. hold falls 140.5 ns after
       en in the earliest phase of en against clk and 149.7 ns in the latest, which the enable bench
       uses, so ready comes at 240.5 to 249.7 ns. Part of the output CM settling runs from en, so at
       ss_hot (236.8 ns) the earliest phase leaves a margin of 3.7 ns.
     - serious
     - READY_CYCLES is 23, so ready rises 110 ns after hold, 250.5 to 259.7 ns after en, and the plan
       gives the phase range.
     - ready_valid row (enable bench, time from the settled output to ready, at least 0 ns at every
       corner). ``signoff sim`` of the enable bench at ss_hot with en 500 ps and 100 ps before clk falls:
       the output settles 237.9 and 247.3 ns after en and ready follows by 13.4 and 13.6 ns, so the
       settling follows hold and the earliest phase costs no margin. The logic bench times hold and
       ready against its cycle model for en in every phase.
   * - R7.2
     - With en high while the supplies ramp, done and late can power up set with the clock stopped, and
       ready is high with the output unsettled until en falls. A power-up count of 12 gives a hold of
       10 ns and ready after 110 ns, before the bias has settled.
     - serious
     - No logic can tell a random power-up state from a finished sequence. The ports table says that en
       must be low while avdd and dvdd ramp and that ready means a valid output only after a rising edge
       of en. Adding the count to ready was turned down, because a combinational term on the count
       glitches as it steps and would give the clock-stop gate a spurious edge.
     - The logic bench's forced power-up states with en high, which count and print the states that
       power up with ready high.
   * - R7.3
     - The port table, the sequencer text and DR8's fix still said that ready is done.
     - minor
     - The ports table, the plan and this table now give the new ready.
     - README, Ports; Jamgm plan after the corner work, Sequencer.
   * - R7.4
     - With the and2 clock gate, en rising while clk is high gives the gated clock an edge of its own, and
       the first synchroniser flop can take it as it leaves reset. hold then fell 135.1 to 139.9 ns after
       en in the logic bench and 136.5 ns in a transistor-level run of the sequencer at tt.
     - minor
     - u_clk_enable is a kit nand2, so the flops act on the falling edge of clk and the rise of en never
       clocks them. With the nand2 the gated clock sits high in reset, and the transient harness gives
       the operating point the sequencer's reset state as a nodeset, without which it failed at ss_hot.
       Found by the logic bench, not by a reviewer.
     - The logic bench sweeps en over one clock period in 0.25 ns steps and fails a release outside 140
       to 150 ns (failures 0 in the signoff run). Note on the sequencer clocked by the rise of en.
   * - R8.1
     - At tt and 27 C the cutoff reads 137.8, 148.2 and 157.8 MHz at 1.08, 1.20 and 1.32 V, so the supply
       term alone is larger than the whole Gm budget, and the slow and fast corners stack it on the MIM
       spread.
     - serious
     - A row of our own, cutoff_supply, holds the change against 1.20 V to 1 % at every corner's process
       and temperature. The cell's Gm still follows avdd. Cascoded PMOS loads took the cell's own term
       from 3.9 to 6.5 % to 0.7 to 3.3 % over the range, but none fitted the output stack at 1.08 V or
       kept the diode-side cascode saturated at ff_hot, so the cell was not changed (note on the supply
       sensitivity of Gm, Cascoded loads).
     - ac bench, three supply sweeps at each corner (``signoff sim ... ac``): 7.03 % at tt, 6.66 at
       ss_hot, 9.49 at ss_cold, 8.13 at ff_cold, 5.66 at ff_hot. Open, cutoff_supply and cutoff.
   * - R8.2
     - The tails run in moderate inversion, so Gm moves 1.3 % per mV of vt, and the ten cutoff_mismatch
       samples spread from 106.8 to 166.2 MHz.
     - serious
     - The generators' offset was split by device (MM2, MN1 and MN2, MA1 and MA2 carry most of it) and
       twelve sizings were tried. Only the core and amplifier scaled six times reached 2.22 mV, at 335 ns
       of start-up at ss_hot, so none was kept until the core loop has more margin (note on VT offset
       from mismatch).
     - 40-sample ac run at tt outside CI, before the CM loop change (``signoff sim signoff/jamgm.toml ac --corner tt --samples 40``):
       106.8 to 173.9 MHz, mean 147.9, sigma 15.2 MHz, 5 of 40 outside. ``python -m sizing mismatch``:
       tied line sigma 4.21 mV. Open, cutoff_mismatch.
   * - R8.3
     - The CMFB's dominant pole is its 1.2 pF CC, so the CM loop crosses near 1.4 MHz at ss_hot and the
       output CM closes on hold's release with a time constant near 100 ns; the enable row read 222.4 to
       247.3 ns at tt and ss_hot.
     - serious
     - CC 0.6 pF and RZ about 55 kohm put the crossover at 3.3 to 17.8 MHz with 55.3 degrees at worst,
       and the precharge replica's diode MNR is sized for the half of MSP's current that MCP carries once
       the cells sink theirs. The plan's 30 MHz with the node as the dominant pole is not built: it needs
       a node CM conductance near 4 uS per side, about a tenth of today's.
     - cmfb bench at the five corners, and the enable bench. With the precharge ending before hold
       (R11.1): 157.6 ns at tt, 159.8 ss_hot, 159.7 ss_cold, 159.9 ff_cold, 159.1 ff_hot (met), ready
       190.4 to 190.9 ns (met). Note on output CM settling after enable.
   * - R8.4
     - vcm is made from a copy of the generators' current, so it moves while they settle, and the CM loops
       follow it.
     - moderate
     - Not fixed: vcm still takes its current from nbias. The enable bench prints vcm's distance from
       its final value when hold falls (vcm_hold_mv). vcm dips 11 to 21 mV below its final value 9 to 22
       ns after precharge falls, while hold still shorts the states, and stays within 3.2 mV after hold
       falls. A vcm that settles with the en buffer is not built.
     - Enable bench at the five corners: vcm_hold_mv -0.65 (tt), +0.07 (ss_hot), -2.65 (ss_cold), -0.31
       (ff_cold), -0.71 mV (ff_hot), against the plan's 2 mV. The dip was read from the same records of
       the CI run with a short script outside the project; no figure prints it.
   * - R8.5
     - ``python -m sizing check`` gives Gm from -16.5 to +14.9 % of 400 uS over the grid, with ss at
       -8.0 to -9.7 % and ff at +6.6 to +9.0 % at 1.2 V, so the generators carry about half of the NMOS
       process term.
     - serious
     - The placement was searched again on the present cell and is already the least-error one (worst
       15.07 %). Temperature binds it: placed for 1.2 V and 27 C alone the widths carry process to 2.8 %
       but give Gm a slope of about 20 % from -40 to 85 C, and on the 1.2 V points alone the least error
       is still 9 %, with ss and ff near -9 and +9 %. The cell's supply term adds about 5 % at ss 1.08 V
       and ff 1.32 V. A process term that R2B's VBE gate does not tie to temperature is needed (note on
       Gm and cutoff over process, supply and temperature).
     - ``python -m sizing report`` (placement table) and the ac bench at five corners. Open, cutoff.
   * - R8.6
     - hold comes from the sequencer on dvdd and drives four inverters on avdd; at ff_hot with avdd 1.32 V
       and dvdd 1.08 V the power-down current is 2.956 uA.
     - moderate
     - jamgm_hold and jamgm_cmfb rebuild hold on avdd through a NOR with enb_a, whose PMOS is in series
       with the one on hold and off while en is low. With en high it inverts hold as before.
     - Row powerdown_mixed (ours, at most 2 uA at ff_hot with dvdd 1.08 V): 1.509 uA, met; equal
       supplies 1.555 uA. Note on power-down current with dvdd below avdd.
   * - R9.1
     - The corner budget's earlier lines summed to +-7.5 % against the +-5.9 % that the node C spread
       leaves, and one vt slope against avdd leaves about +-1.8 % because the cell's slope moves from 3 to
       6 % per 100 mV.
     - serious
     - The budget's supply line is +-1 %, carried by the cell and not by a vt slope. The cascoded loads
       above show that the cell can reach 0.7 to 1.5 % with an ideal cascode bias; a vt trim is left for
       the input drains' part.
     - cutoff_supply at every corner, as R8.1. Open.
   * - R9.4
     - With the 75 MHz banks in, the CM loop's crossover halves and its settling after hold doubles, so a
       count set in the 150 MHz mode can raise ready before the settled output.
     - moderate
     - Not built yet: the second cutoff and its banks are later work. READY_CYCLES (now 16) must then be
       taken from the slower mode.
     - Enable bench with fsel high, when the mode exists.
   * - R10.1
     - The generators' core loop is compensated only by 24 fF through 82 kohm at the amplifier output, so
       it is barely stable: vt overshoots by 41 to 88 % about 15 ns after en and rings before it settles.
     - serious
     - Not fixed. With the loop broken at the gate of MNO its DC gain is only 20 to 23 dB, and with the
       extracted wiring it crosses at 18 to 22 MHz with 23 to 33 degrees (scratch decks of the tied pair,
       note Extracted bias generator settles later than its schematic, Loop margin). A larger CC with a small RZ reached about 62 degrees but settled in
       104 to 148 ns, so the loop needs more gain and a dominant pole before the offset and MN2's headroom
       can be fixed.
     - startup bench (bias_startup, 82.6 to 141.4 ns, met), which now also prints vt's overshoot past its
       final value: 58.9 % at tt, 41.1 ss_hot, 47.7 ss_cold, 73.3 ff_cold, 87.6 ff_hot (``signoff sim
       signoff/jamgm.toml startup --corner CORNER --samples 0``). No phase margin or overshoot row yet.
   * - R10.2
     - The cells' NMOS output mirrors sink a few uA more than their PMOS copies source, and the CMFB can
       only sink through MCP and MCN against a fixed PMOS source, so a mismatch sample can cut the
       correction off and open the CM loop.
     - moderate
     - Shown by a run, not yet fixed. MSP feeds each node side with 8.9 to 10.4 uA and the cells sink 2.8
       to 4.3 uA of it nominally, but -3.2 to 10.1 uA over 40 samples; where the sink reaches MSP's
       current MCP and MCN cut off. The fix is correction range on both sides (note on the CM correction
       range).
     - cm_op bench at tt (``signoff sim signoff/jamgm.toml cm_op --corner tt --samples 10``, and 40
       outside CI), before the CM loop change: loop 2 opens in seed 4 of 10 (node CM 56.8 mV below vcm)
       and in seeds 4 and 32 of 40; seven more of the 40 close with the node CM 10.1 to 17.9 mV from vcm.
       The 10 samples at this revision: loop 2 still opens in seed 4, 54.5 mV below vcm. At the five corners
       without mismatch the node CM is 1.8 to 4.4 mV above vcm. Open, cm_correction_range.
   * - R11.1
     - ss MOS with bcs passives at 1.08 V and 85 C: enable 219.2 ns, because the precharge replica fits
       only the sign-off corners.
     - minor
     - Precharge ends 50 ns before hold, RZB shorted in hold.
     - jamgm_crossings.toml: 159.0 and 158.5 ns.
   * - R11.2
     - Over mismatch the output CM settles after ready: 2 of 10 samples at tt, 3 of 4 at ss_hot, up to
       327.2 ns.
     - moderate
     - Not fixed. ready is documented as a fixed count.
     - Enable bench, 10 samples at tt, 4 at ss_hot. Pending ready_mismatch.

The reviewer of the tail line also worked these cases and found no fault, all on its own ngspice decks
with the generators and one cell as schematics. About 0.7 uA flows between the two output stages
(2.9 uA in the worst of 40 samples), and the line sits 0.2 to 0.4 mV below the plain mean of the two
open-circuit outputs. Every output mirror device keeps at least 0.55 V over Vdsat, and MZ stays saturated
(4.4 mV at worst over 40 samples at ff_hot). The sigma of the two tails' imbalance at tt falls from 21.3 %
with separate lines to 3.7 % tied. The line's own noise is common to both tails and cancels in the
doublet, so one cell reads 36.8 nV/rtHz at 10 MHz on the tied line, as on an ideal source, against
391 nV/rtHz on separate lines. The line settles within 1 % in 61 to 70 ns at ss_hot, ss_cold and ff_hot,
and still does 51 to 64 ns after a generator that starts 50 ns late. With en low both MD2 pull the line
below 10 mV in 2.3 to 4.0 ns.

The reviewer of the later ready also worked these cases by hand and found no fault. An en glitch shorter
than one or two clock periods sets at most the synchroniser and a count of 1, and en low clears them with
no change at the outputs. en falling during the count or after ready clears done and late at once, and
the clock-stop gate sees no glitch. When late rises it cuts the gated clock's high phase short, and only
the counter bits, which no longer matter, can miss that pulse. A late flop that powers up set with done
clear shows no ready and clears on the next edge. A clock stopped and restarted only delays the count.
The 5-bit counter holds 23 and saturates without wrapping. With en low nothing toggles, so DR1 is
unchanged.

Figures behind DR6
------------------

All from ``review-dr6`` on the schematic netlists. The thd bench is 10 MHz, 200 mVpp differential, through
the whole macro with its sequencer; the dr6 bench drives one jamgm_gm with both generators at 100 mV peak
differential and prints its HD3 as THD.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - thd bench, source CM at vcm (dB)
     - -43.1
     - -39.2
     - -28.2
     - -46.6
     - -49.4
   * - dr6, one cell at 100 mV peak (dB)
     - -35.8
     - -36.1
     - -26.0
     - -35.1
     - -41.8

At tt the thd bench gives -42.6 dB with the source CM at vcm - 50 mV and -43.5 dB at vcm + 50 mV. The
tt, ss_hot and ff_hot thd figures are from ``signoff run``; the same bench gave the same figures in
``review-dr6`` at ff_cold and ss_cold. ff_cold, which the plan named as the binding corner, meets the thd
row (limit -40 dB), and its cell alone is at -35.1 dB, so the filter's cancellation between Gm1 and Gm2 is
worth about 11 dB there. The ss corners miss: Gm and the tails are low there and the input cell's tails
leave saturation (DR2), so the cell alone is at -26.0 dB at ss_cold and no cancellation can save it.
That was the first circuit; the changed cell meets the thd row at every corner (R3.5).

Crossed corners
---------------

The sign-off corners pair slow MOS with wcs passives and 1.08 V, and fast MOS with bcs passives and
1.32 V. ``review-crossings`` runs each block's shortest bench once at the pairs that they leave out: slow
and cold at 1.32 V, fast and hot at 1.08 V, the passives' corners crossed against the MOS corners, and
the skewed MOS corners sf and fs. Every run is plain ngspice on the schematic netlists of this revision,
with the tail line tied (tools.crossings). The cutoff is the ac bench, Gm is one cell biased by both
generators (dr4_gm bench), the start-up time is the tail line within 1 % of final (startup bench), the
output CM is the operating point of the offset bench, and the CM loops' phase margin and DC loop gain
are the cmfb bench for the first and second loop.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, passives, avdd, T
     - Cutoff (MHz)
     - Gm (uS)
     - Start-up (ns)
     - Output CM (V)
     - CM phase margin (deg)
     - CM DC loop gain (dB)
   * - ss_cold_1v32
     - ss, wcs, 1.32 V, -40 C
     - 141.2
     - 385.6
     - 63.6
     - 0.347
     - 93.5, 90.5
     - 37.5, 37.4
   * - ff_hot_1v08
     - ff, bcs, 1.08 V, 85 C
     - 163.9
     - 410.7
     - 75.1
     - 0.285
     - 93.6, 97.8
     - 31.5, 31.7
   * - ss_bcs_cold
     - ss, bcs, 1.08 V, -40 C
     - 144.6
     - 334.7
     - 69.4
     - 0.265
     - 91.9, 102.4
     - 37.8, 37.9
   * - ss_bcs_hot
     - ss, bcs, 1.08 V, 85 C
     - 140.5
     - 343.2
     - 71.4
     - 0.272
     - 92.4, 97.4
     - 31.7, 31.9
   * - ff_wcs_cold
     - ff, wcs, 1.32 V, -40 C
     - 159.5
     - 452.2
     - 63.3
     - 0.344
     - 95.5, 92.1
     - 36.4, 36.3
   * - ff_wcs_hot
     - ff, wcs, 1.32 V, 85 C
     - 148.5
     - 446.1
     - 70.7
     - 0.364
     - 102.5, 106.9
     - 30.6, 30.7
   * - sf_typ
     - sf, typical, 1.2 V, 27 C
     - 153.9
     - 399.8
     - 51.0
     - 0.324
     - 101.9, 110.1
     - 34.1, 34.2
   * - fs_typ
     - fs, typical, 1.2 V, 27 C
     - 150.1
     - 402.2
     - 65.5
     - 0.309
     - 101.5, 109.9
     - 34.2, 34.3

No block stops working at a crossing, and every figure that a row of the specification judges is inside
its limit there: the cutoff within 127 to 173 MHz, the start-up within 200 ns, the output CM within 0.2
to 0.5 V and both CM loops above 45 degrees and 30 dB. The enable bench was not among these runs, and at
ss_bcs_hot it missed the enable row (R11.1), so ss_bcs_hot and tt_bcs_hot are now the corners of
``signoff/jamgm_crossings.toml``, which holds the enable rows there. Gm itself spans
334.7 to 452.2 uS (-16 % to +13 %) over the crossings, and the cutoff stays inside only because the MIM
corner runs against it at these pairs. At the sign-off corners the two add, which is the open cutoff row
(R6.1).

The ac bench also sweeps avdd over 1.08, 1.20 and 1.32 V at each crossing's MOS corner, passives and
temperature (``python -m tools.crossings ac``, run again at this revision on the schematic netlists).
The change against 1.20 V misses the cutoff_supply row's 1 % at every crossing, as it does at the
sign-off corners (pending cutoff_supply), so no crossing is added as a row of its own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff at 1.08 V (MHz)
     - at 1.20 V
     - at 1.32 V
     - Largest change (%)
   * - ss_cold_1v32
     - 117.7
     - 129.9
     - 141.2
     - 9.38
   * - ff_hot_1v08
     - 163.9
     - 173.6
     - 182.6
     - 5.61
   * - ss_bcs_cold
     - 144.6
     - 159.6
     - 173.4
     - 9.42
   * - ss_bcs_hot
     - 140.5
     - 150.3
     - 159.0
     - 6.53
   * - ff_wcs_cold
     - 136.2
     - 148.1
     - 159.5
     - 8.07
   * - ff_wcs_hot
     - 133.3
     - 141.3
     - 148.5
     - 5.63
   * - sf_typ
     - 142.8
     - 153.9
     - 164.1
     - 7.22
   * - fs_typ
     - 139.9
     - 150.1
     - 159.4
     - 6.76

The headroom bench was run at both supply ends at each sign-off corner's MOS corner, passives and
temperature (``signoff sim signoff/jamgm.toml headroom --corner CORNER --samples 0 --at vdd=1.08,1.32``),
which covers slow and cold at 1.32 V and fast and hot at 1.08 V. Each figure is the least VDS - Vdsat of
the block's saturated devices with the source CM at vcm and vcm +- 50 mV. Only the generators' MN2 at
ff_hot misses 50 mV, at both supplies, which is the open headroom row.

.. list-table::
   :header-rows: 1

   * - Corner, avdd
     - jamgm_gm (mV)
     - jamgm_ptcbvg
     - jamgm_cmfb
     - jamgm_ref
     - jamgm_buf
   * - tt, 1.08 V
     - 107.4
     - 147.6
     - 133.7
     - 223.2
     - 104.7
   * - tt, 1.32 V
     - 142.0
     - 140.9
     - 178.0
     - 238.0
     - 140.2
   * - ss_hot, 1.08 V
     - 88.3
     - 133.9
     - 64.4
     - 162.2
     - 88.9
   * - ss_hot, 1.32 V
     - 130.3
     - 126.5
     - 175.4
     - 242.5
     - 126.8
   * - ss_cold, 1.08 V
     - 102.1
     - 51.8
     - 101.9
     - 162.0
     - 139.7
   * - ss_cold, 1.32 V
     - 183.6
     - 248.1
     - 213.0
     - 338.0
     - 181.6
   * - ff_cold, 1.08 V
     - 114.2
     - 164.9
     - 138.8
     - 236.2
     - 113.1
   * - ff_cold, 1.32 V
     - 145.4
     - 159.0
     - 171.6
     - 236.7
     - 145.7
   * - ff_hot, 1.08 V
     - 68.7
     - 40.0
     - 109.5
     - 141.5
     - 66.6
   * - ff_hot, 1.32 V
     - 98.3
     - 37.9
     - 115.3
     - 142.4
     - 97.0
