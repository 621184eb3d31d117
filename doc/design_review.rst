Design review
=============

The plan was read before any design work by reviewers who had no part in it, and each fault they could
show with a concrete case is listed here with its fix and the run that covers it. DR1 to DR11 come from
the first review of the plan. R2.1 to R2.5 come from a second reading of the plan and the specification,
made after the first circuits existed. Cases R2.1 to R2.4 were run against the circuit before they were
entered; R2.5 was worked through the RTL and the port table, and its simulation is not built yet.

Every figure below is from the schematic netlists at this revision. The review runs are the make targets
``review-dr1`` to ``review-dr6`` (``make review`` runs them all); they gate nothing, and their logs are
left in ``build/review``. Rows of the specification are quoted from ``signoff run signoff/jamgm.toml``.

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
     - Not built: no cell is drawn yet (pending drawn_jamgm_gm, drawn_jamgm_ptcbvg).
   * - DR8
     - A separate hold flop powered up at 1 never clears, and a done at 1 stops the clock.
     - minor
     - One state flop, done; hold is not done and ready is done; the count is compared with at-least.
     - Built in the RTL. The Icarus case that forces each power-up state with en high and the tt run
       that ramps both supplies with en high are not made (pending review_dr8). See also R2.5.
   * - DR9
     - A PMOS gated by a dvdd-level en passes 10 to 30 nA into the subthreshold core at avdd 1.32 V and
       dvdd 1.08 V.
     - minor
     - en is buffered onto avdd by an inverter pair in jamgm_ref, and hold by one in each jamgm_hold.
     - Built. The crossing run at ff_hot with avdd 1.32 V and dvdd 1.08 V is not made (pending
       review_dr9).
   * - DR10
     - With en inside an edge's recovery window, hold drops at 150 ns, not 140 ns.
     - minor
     - The enable budget reads 130 to 150 ns for hold.
     - At transistor level, tt, hold falls 138.8 and 143.8 ns after en for en in either clock phase
       (sequencer netlist run). The enable bench raises en 300 ps after a clock edge. The 1 ns step sweep
       at ss_cold is not made (pending review_dr10).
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
     - ``review-crossings``, ac bench: ss MOS with bcs passives at 1.08 V 95.2 MHz (-40 C) and 109.3 MHz
       (85 C); ff MOS with wcs passives at 1.32 V 216.3 MHz (-40 C) and 172.0 MHz (85 C). Gm does not
       cancel the MIM corner; these miss for the reasons of the cutoff row (pending cutoff). The other
       blocks' crossing runs are not made (pending crossings).
   * - R2.2
     - A PMOS threshold shift that corrects NMOS process error doubles the error at skewed corners: fast
       NMOS with slow PMOS gives Gm 14 % high.
     - serious
     - VT is referenced to an NMOS diode at the tail's length, so the PMOS core only sets the PTAT term;
       sf and fs are in the script's objective.
     - Sizing script: Gm +1.9 % at sf and +0.4 % at fs against tt, predicted. ``review-crossings``, ac
       bench at 1.2 V, 27 C, typical passives: 156.2 MHz at sf and 149.5 MHz at fs, against 152.7 MHz at
       tt (met).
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
     - Stated in Jamgm, Ports (the en row). The reset test and the forced power-up case are not
       built (pending sequencer_bench).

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
leave saturation (DR2), so the cell alone is at -26.0 dB at ss_cold and no cancellation can save it
(pending thd).
