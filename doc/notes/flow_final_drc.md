# Rule check inside the final report session

We first ran drt::check_drc at the end of the flow's final report session (POST_FINAL_REPORT_TCL). It
reported 111 faults on signal nets: 39 shorts, 68 min-area, 3 metal spacing and 1 NS metal, for example a
short between clk and net1 on Metal2. The router had ended that run with 0 violations, and check_drc in a
fresh openroad session reported 0 on the same run's 5_2_route.odb and 6_1_fill.odb, and on the 6_final.odb
of the run before. We did not find what changes the checker's view in the final report session, which has
run extraction and the IR drop analysis by then.

Fix: the check runs after the flow in an openroad session of its own on results/6_final.odb
(flow/final_rules.tcl, called by flow/run.sh), together with check_antennas. The bench adds both counts to
the router's own.
