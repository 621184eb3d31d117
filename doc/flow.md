# Sequencer place and route

The sequencer (rtl/jamgm_seq.sv) is placed and routed by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2) from the files in flow/. `make flow` runs it into
build/flow and prints its figures, and the `flow` bench of signoff/jamgm.toml runs the same script in its
own folder. On two threads the whole flow takes about a minute and a half.

![Routed sequencer](jamgm_seq_layout.png)

The picture is the final GDS as KLayout draws it with the platform's layer colours (`make plots`, after
`make flow`). The logic sits right of the middle of the core, and the rest of the rows hold fill cells.

## Floorplan

The die is 140 x 140 um, with a 100 x 100 um core 20 um inside it, because the platform's power ring on
TopMetal1 and TopMetal2 needs a core of at least 100 um. The logic itself takes 896 um², so the core is 9 %
used. We kept the platform's grid and changed only what the kit's cells need:

| Setting | Value | Why |
|---|---|---|
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| FASTROUTE_TCL | layer adjustment 0.3, Metal2 to Metal5 | used together with the tracks above |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| FILL_CELLS | sg13g2_fill_1, _2, _4 and _8 | the decap cells break rule M1.b |
| CORNERS | slow and fast | the flow repairs only the corners it is given |
| HOLD_SLACK_MARGIN | 0.1 ns | |

## Clock

clk must have exactly one load, the kit gate u_clk_enable (a nand2 with en on its other input), so that
nothing toggles while en is low. A buffer on clk would draw about 1.8 uA at ff_hot from the 100 MHz clock
and break the power-down limit. The flow keeps it that way without any exception: the clock tree builder
skips a net with a single sink, and it skips clk and the net between the two gates for that reason. The tree
is built on gated_clk, behind u_clk_stop, with three sg13g2_buf_4 and one dummy load (an inverter). These only
toggle while the sequence runs.

The bench reads the cells on clk from the final netlist (results/6_final.v) and fails when clk drives
anything but u_clk_enable, when u_clk_enable is not a kit and2 or nand2, or when an assign copies clk onto
another net.

## Constraints

| Item | Constraint |
|---|---|
| clk | 10 ns, 0.1 ns uncertainty, propagated after the tree |
| en | asynchronous, through the two-flop synchroniser: at most 10 ns from the port (clock latency ignored), no hold check |
| precharge, hold, ready | output delay 2 ns (max) and 0 ns (min) against clk, 10 fF load |
| inputs | driven by sg13g2_buf_4 |
| derate | 0.95 early and 1.05 late on every cell and net delay |

The slow corner is sg13g2_stdcell_slow_1p08V_125C and the fast corner sg13g2_stdcell_fast_1p32V_m40C. Note
that the finish stage extracts one set of parasitics with the flow's own rules and times both corners with
it, so only the cells move between corners.

## Results

All figures are from the flow bench of `signoff run signoff/jamgm.toml` (by `.ci/run`), run on the
sequencer with PRECHARGE_CYCLES at 7, READY_CYCLES at 16 and the nand2 clock gate. The bench ignores the
corner.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack (ns) | 1.672 | 2.401 |
| Worst hold slack (ns) | 0.377 | 0.095 |

| Figure | Value |
|---|---|
| Die | 140 x 140 um |
| Cells, fill excluded | 51 |
| Violations | 0 (router 0, final rule check 0, antenna nets 0) |
| Cells on clk | 1: u_clk_enable (sg13g2_nand2_1), pin B |

All three flow rows are met: `flow_violations` (0), `flow_setup_slack` (1.672 ns) and `flow_hold_slack`
(0.095 ns).

In the run with READY_CYCLES at 23 (48 cells) the worst setup path ran from done to the ready port. The flops take the falling edge of clk through the
nand2, so ready has half a period less the 2 ns output delay. The worst hold path is count[4] to late at the
fast corner, which the flow repaired to its 0.1 ns margin.

## How the figures are read

`python3 -m meas.flow FOLDER` reads the flow's build folder and prints one `name = number` line per figure,
then the cells on clk. It exits with 1 and prints no figures when a report is missing or a line in it can't
be read.

| Figure | Source |
|---|---|
| setup_slack_ns, hold_slack_ns | the least of the slow and fast values below |
| setup_slack_slow_ns and the other three | reports/6_final_checks.rpt, written at the end of the finish stage after extraction (flow/final_checks.tcl) |
| drc_route | the router's own count after its last iteration (logs/5_2_route.json) |
| drc_final, antenna_nets | check_drc and check_antennas on results/6_final.odb, with the fill cells in (flow/final_rules.tcl) |
| violations | drc_route + drc_final + antenna_nets |
| cells, clk_loads, clk_foreign_loads | results/6_final.v |
| die_width_um, die_height_um | results/6_final.def |

The script also fails when the final SDC has lost the 5 % early and late derates, and when a corner has no
constrained path (OpenSTA gives such a corner a slack of 1e30).

Two parts of the flow's last stage are bypassed. The flow's own pictures hang the final report session on
the clock tree's dummy load, so they are skipped, and the rule check runs in an openroad session of its own
because inside the final report session it reported faults that are not in the layout. The notes "Flow's final
report hangs on its pictures" and "Rule check inside the final report session" have the details.
