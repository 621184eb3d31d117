# Jamgm

Jamgm is a 150 MHz second-order Butterworth gm-C low-pass filter, a hard macro that sits between the
transimpedance amplifier and the ADC of an optical receiver. It is built on IHP SG13G2 with sg13_lv MOS and
cap_cmim, for 1.08 to 1.32 V and -40 to 85 C. Four identical transconductors form a two-integrator loop, and
all four are biased from two process and temperature compensated bias generators (PTCBVG), so that the
cutoff holds without trim. Between bursts the macro powers down to leakage, and a small sequencer holds the
integrator states shorted after enable until the bias has settled.

The circuit has been taken through its corners and drawn in part: the transconductor and both bias
generators are laid out by script, DRC-clean and LVS-matched, and every bench of the sign-off
configuration simulates their extracted netlists in all their positions. Rows still open are listed below and in `signoff/pending`. The
circuits as they now stand are described in `doc/plan.md` (the transconductor, the CM loop and the
reference) and `doc/plan_ptcbvg.md` (the bias generators).

## Block diagram

```
  en ──► jamgm_ref: en buffer on avdd, bias lines, vcm replica ──► vcm (to the TIA)
            │ en_a                 ▲ ib from both
            ├──► jamgm_ptcbvg_a ───┤──► vt ──► both tails of all four cells
            └──► jamgm_ptcbvg_b ───┘    (the two outputs tied into one line)

  inp/inn ─200 Ω─► Gm1 ──► node 1 ──► Gm3 ──► node 2 ──► jamgm_buf ──► outp/outn (250 fF each)
                    ▲        C1, hold,          │ C2, hold, cmfb2, Gm4 (node 2 into node 2)
                    │        cmfb1              │
                    └────────── Gm2 ◄───────────┘  (node 2 into node 1, negative)

  clk, en ──► jamgm_seq (dvdd, sg13g2_stdcell) ──► precharge (both jamgm_cmfb),
                                                   hold (both jamgm_hold and jamgm_cmfb), ready
```

Node 1 integrates Gm1·vin − Gm2·v2 on C1 and node 2 integrates Gm3·v1 − Gm4·v2 on C2, so with four equal
cells w0 = Gm/sqrt(C1·C2), Q = sqrt(C2/C1) and the DC gain is one. C1 = 2·C2 gives the Butterworth
response. Each integrating MIM has a small rppd in series whose zero cancels the cells' excess phase.
Both generators drive the one tail line, so that the two input pairs of every cell always run at the
same tail voltage and their third-order terms cancel over mismatch.

## Results

All figures are from `signoff run signoff/jamgm.toml` at this revision, run by `.ci/run`, with jamgm_gm
extracted from its layout in all four positions, both generators extracted from theirs, and jamgm_cmfb,
jamgm_ref, jamgm_buf, jamgm_hold and the sequencer as schematics (junction areas and estimated wire loads).
The model_agreement row compares the Verilog-A model with these transistors. The datasheet
(`doc/datasheet.md`) gives the same figures as min, typical and max with their conditions, the enable
timing, the interfaces and the curves.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| cutoff (MHz) | 127 to 173 | 148.2 | 112.1 | 115.5 | 190.1 | 177.4 | open |
| cutoff_supply (%, change over 1.08 to 1.32 V) | at most 1 | 7.03 | 6.66 | 9.49 | 8.13 | 5.66 | open |
| thd (dB) | at most -40 | -53.7 | -52.6 | -46.6 | -50.1 | -56.3 | met |
| noise (nV/rtHz, 10 MHz) | at most 80 | 49.3 | 59.0 | 44.4 | 40.0 | 54.0 | met |
| supply_current (mA) | at most 2, tt | 0.969 | | | | | met |
| powerdown_current (uA) | at most 2, ff_hot | | | | | 1.613 | met |
| powerdown_mixed (uA, dvdd 1.08 V) | at most 2, ff_hot | | | | | 1.562 | met |
| enable_settling (ns) | at most 200 | 157.6 | 159.8 | 159.7 | 159.9 | 159.1 | met |
| output_cm (V) | 0.2 to 0.5 | 0.317 | 0.315 | 0.304 | 0.301 | 0.316 | met |
| ready_valid (ns, settled output to ready) | at least 0 | 33.0 | 31.1 | 31.2 | 30.6 | 31.4 | met |
| ready_time (ns) | at most 200 | 190.6 | 190.9 | 190.9 | 190.4 | 190.4 | met |
| bias_startup (ns) | at most 200 | 84.2 | 137.6 | 111.0 | 82.6 | 141.4 | met |
| function, function_tt (dB) | -3 to 1 | -1.64 | -1.96 | -1.67 | -1.43 | -1.75 | met |
| headroom (mV) | at least 50 | 123.5 | 64.4 | 51.8 | 145.4 | 37.9 | open |
| cmfb_phase_margin (deg) | at least 45 | 55.3 to 113.3 over both loops, running and in hold, and all five corners | | | | | met |
| model_agreement (%, model against transistors) | at most 5 | 0.07 | 0.16 | 0.03 | 0.14 | 0.35 | met |
| cutoff_mismatch (MHz) | 127 to 173, 10 samples at tt | 106.9 to 166.2, 2 outside | | | | | open |
| thd_mismatch (dB) | at most -40, 10 samples at tt | -53.3 to -45.7 | | | | | met |
| output_offset (mV) | reported, 3 sigma of 20 samples at tt | -43.4 to +31.4 | | | | | reported |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 1.672 ns, 0.095 ns | | | | | met |

The same run prints the stretch rows: THD at most -46 dB is met at every corner, and the cutoff within 138
to 162 MHz is not. `signoff run signoff/jamgm_crossings.toml`, on the same netlists (jamgm_gm and both
generators extracted, the other blocks as schematics), holds the enable rows at two crossings of
the MOS and passive corners, ss and tt MOS with bcs resistors, MIM and HBT at 1.08 V and 85 C: the output
settles 159.0 and 158.5 ns after en and ready follows 31.9 and 32.2 ns later, with the output CM at
0.272 and 0.279 V (SIGNOFF PASS). The drawn cells are signed off on their own by `signoff run signoff/jamgm_gm.toml` (Gm of the
extracted cell with its tail gates forced, 399.6 to 400.0 uS) and `signoff/jamgm_ptcbvg.toml` (vt of each
extracted generator within 13 uV of its schematic), each with zero DRC errors and an LVS match; `make
layout-rules` measures LU.b and the space beside wide metal on every drawn cell with our own script.

The three flow rows are met at this revision by the flow bench of `signoff run signoff/jamgm.toml`: 0 routing
and antenna violations, and a worst slack of 1.672 ns (setup) and 0.095 ns (hold) over the slow
and fast corners with a 5 % derate. clk drives u_clk_enable alone. The floorplan, constraints and figures are
in Sequencer place and route (doc folder).

Open rows, with their best figure and the reason, are in `signoff/pending`, which CI prints. The design
review findings, the runs that cover them and their figures are in the design review table (Design review,
Findings), with the crossed-corner runs. Design failures met on the way, each with its cause and fix, are
short notes in `doc/notes/`.

The drawn cells' sizes, as `make layout` prints them:

| Layout | Size |
|---|---|
| jamgm_gm (`doc/jamgm_gm_layout.png`) | 38.4 x 56.2 um |
| jamgm_ptcbvg_a (`doc/jamgm_ptcbvg_layout.png`) | 89.3 x 130.0 um |
| jamgm_ptcbvg_b | 89.3 x 130.8 um |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| avdd, dvdd, vss | supply | analog and logic supplies (1.08 to 1.32 V), one ground |
| inp, inn | in | from the TIA through 200 Ω differential, CM at vcm ± 50 mV |
| vcm | out | CM reference for the TIA |
| outp, outn | out | to the ADC, 250 fF per side, CM 0.2 to 0.5 V |
| en | in | high to run, asynchronous to clk |
| clk | in | 100 MHz |
| ready | out | high after a fixed count, about 190 ns after en, by which time the output has settled at the five corners without mismatch |

en must be held low until avdd and dvdd are both valid. The sequencer has no power-on reset, and en low is
its only reset: with en high while the supplies rise, the done and late flops can power up set, which leaves
the integrators unshorted and ready high while the bias is still starting, until en next falls. ready
therefore means a valid output only after a rising edge of en. With en low at power-up, every state of the
sequencer ends in ready after the count.

## Set-up and use

The project needs, on the machine: `signoff`, the project's sign-off command (read `signoff help`); ngspice
45; xschem; Yosys with read_slang; Icarus Verilog; OpenVAF for the filter model; OpenROAD-flow-scripts with
OpenROAD under `FLOW_HOME` (default `/opt/orfs/flow`) for the sequencer's layout; GNU make; Python 3.11 with
venv; the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`); and KLayout for the layouts. numpy, scipy,
pytest, matplotlib and the klayout module come from PyPI into `.venv`.

Two commands do all the set-up on a fresh machine:

```
make characterise   # the main job: builds everything and simulates every bench at the typical corner
make test           # builds everything, runs the tests and signoff run on each configuration in signoff/
```

`make characterise` runs each bench that a row of jamgm.toml reads, one after another at tt with `signoff
sim`, and ends with one table of the typical figures against their limits, taken from signoff's own table of
each bench. A missed row is listed as missed and does not stop the run. The target fails only where a bench
could not run (a crash, or a figure that a row needs and did not get). The offset bench's only row takes 20
mismatch samples, so at tt alone it is listed as run with no row. The logs and the table are left in
build/characterise. One run on this machine, before the CM loop change, took 22 minutes, with all 14
benches run and two rows missed (enable_settling and ready_time, both met since).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, and `SIGNOFF FAIL` fails CI. `.ci/run` installs what it uses, runs
`make test` and prints `signoff/pending`. On this machine (8 cores) the last run took 25.1 minutes on a
clean clone with an empty HOME, against an aim of 30. Earlier runs of the same benches took 24.4, 33.6
and 44.2 minutes, so the time varies widely between runs on this machine. Most of the time is the 15 THD
runs, the five 1 us enable records and the five function records, and
jamgm_crossings.toml adds 6.0 minutes for its two enable records, because the configurations run one
after another.

`make layout` draws the three cells into build/gds (KLayout with the kit's PCells), and `make plots`
remakes the committed layout pictures. `make flow` places and routes the sequencer, and `make
model-records` runs the model's long THD and IM3 records at the five corners (doc/model.md). The
datasheet's curves are remade by `make datasheet-temperature` and `make datasheet-plots`, after a `signoff
run` of jamgm.toml and `make model-records`. The design review runs are `make review` (or `review-dr1` to
`review-dr10`, `review-headroom`, `review-crossings`). The sizing script is `.venv/bin/python -m sizing
report` (and `characterise`, `check`, `dr3`, `supply`); after a change of the transconductor, `python -m
sizing retarget` characterises the cell again, places both generators' widths and writes them (about six
minutes).

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: jamgm_gm, jamgm_ptcbvg, jamgm_cmfb, jamgm_ref, jamgm_buf, jamgm_hold |
| `spice/` | jamgm_afe (all the analog) and jamgm (afe and sequencer), hand-written; jamgm_ptcbvg_a and _b, the generators at their widths, written by `python -m sizing retarget` |
| `rtl/`, `synth/` | the sequencer and its synthesis to sg13g2_stdcell and to a transistor-level netlist |
| `model/` | the Verilog-A filter model, compiled by OpenVAF |
| `flow/` | the sequencer's place and route: the stock OpenROAD flow's configuration, constraints and hooks, `make flow` |
| `benches/` | ngspice decks, one for each bench of the sign-off and of the design review |
| `meas/` | measurement code (numpy, scipy) that the benches' posts call |
| `sizing/` | the sizing script of the generators and the transconductor |
| `layout/` | KLayout scripts of the drawn cells and their pictures |
| `tools/` | the crossing runner, our own measurement of two layout rules, the logic bench and the datasheet plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the sequencer's Icarus testbenches (tests/logic) and the planted faults (tests/faults) |
| `doc/` | the datasheet, the plan, the design review table, the model and flow documents, and the notes |
