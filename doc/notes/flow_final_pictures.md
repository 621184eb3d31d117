# Flow's final report hangs on its pictures

The first run of the flow wrote its finish reports and then did not end. The final report session sat at a
few percent of CPU for 9 minutes after `[ERROR GUI-0111] Timing pin clkload0/Y has a null net.` The stage
saves its pictures through the GUI whenever openroad is built with it, and the clock tree's dummy load
(clkload0, an inverter with its output left open) stops that script with an error. The hidden GUI then stays
open and the make never returns. The reports and metrics were already written at that point.

Fix: flow/final_checks.tcl, which the stage sources as POST_FINAL_REPORT_TCL just before the pictures,
redefines ord::openroad_gui_compiled to return 0, so the stage skips them. The layout picture is drawn from
the final GDS by KLayout instead (flow/layout_png.py). A whole run now ends in about 1.5 minutes.
