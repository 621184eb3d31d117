import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas import flow
from meas.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/flow"

SLACK_LINES = [
    "slack slow setup -0.2500",
    "slack slow hold 0.4000",
    "slack fast setup 1.5000",
    "slack fast hold 0.0500",
]


def run(folder):
    return subprocess.run(
        [sys.executable, "-m", "meas.flow", str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# The die area that the bench reads from the final DEF, written here rather than kept as a layout file
DEF_TEXT = """VERSION 5.8 ;
DESIGN jamgm_seq ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 300000 250000 ) ;
END DESIGN
"""


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    (folder / "results/6_final.def").write_text(DEF_TEXT)
    return folder


def assert_fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# Known answers

def test_case_figures(case):
    result = run(case)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == 0.05
    assert values["setup_slack_fast_ns"] == 1.5
    assert values["hold_slack_slow_ns"] == 0.4
    assert values["drc_route"] == 3
    assert values["drc_final"] == 2
    assert values["antenna_nets"] == 1
    assert values["violations"] == 6
    assert values["cells"] == 6
    assert (values["die_width_um"], values["die_height_um"]) == (150, 125)
    assert values["clk_loads"] == 1
    assert values["clk_foreign_loads"] == 0
    assert "clk load: u_clk_enable (sg13g2_and2_1) pin B" in result.stdout


@pytest.mark.parametrize("lines", [SLACK_LINES, SLACK_LINES[::-1]])
def test_worst_over_corners_in_both_orders(lines):
    worst = flow.worst_slacks(flow.corner_slacks("\n".join(lines)))
    assert worst == {"setup": -0.25, "hold": 0.05}


def test_worst_follows_the_corner():
    lines = ["slack slow setup 2.0", "slack slow hold 0.01", "slack fast setup 0.7", "slack fast hold 0.3"]
    assert flow.worst_slacks(flow.corner_slacks("\n".join(lines))) == {"setup": 0.7, "hold": 0.01}


def test_escaped_names_and_constants():
    netlist = """module top (clk, a);
 input clk;
 input a;
 // a comment with clk in it
 sg13g2_dfrbp_1 \\state[2]$_DFF_  (.CLK(clk), .D(1'b0), .Q(\\state[2] ), .Q_N());
 sg13g2_and2_2 u_clk_enable (.A(a), .B(clk), .X(x[1]));
endmodule
"""
    instances = flow.netlist_instances(netlist)
    loads = flow.net_loads(instances, "clk")
    assert loads == [("state[2]$_DFF_", "sg13g2_dfrbp_1", "CLK"), ("u_clk_enable", "sg13g2_and2_2", "B")]
    assert flow.foreign_clock_loads(loads) == [("state[2]$_DFF_", "sg13g2_dfrbp_1", "CLK")]


# The clock net

def test_buffer_on_clk_fails(case):
    netlist = case / "results/6_final.v"
    text = netlist.read_text().replace(".B(clk),", ".B(clknet_0_clk),")
    text = text.replace("endmodule", " sg13g2_buf_4 clkbuf_0_clk (.A(clk),\n    .X(clknet_0_clk));\nendmodule")
    netlist.write_text(text)
    result = run(case)
    assert result.returncode != 0
    values = figures(result)
    assert values["clk_loads"] == 1
    assert values["clk_foreign_loads"] == 1
    assert "clk load: clkbuf_0_clk (sg13g2_buf_4) pin A" in result.stdout


def test_second_load_on_clk_fails(case):
    netlist = case / "results/6_final.v"
    netlist.write_text(netlist.read_text().replace(".A(hold),", ".A(clk),"))
    result = run(case)
    assert result.returncode != 0
    assert figures(result)["clk_loads"] == 2
    assert figures(result)["clk_foreign_loads"] == 1


def test_assign_from_clk_fails(case):
    netlist = case / "results/6_final.v"
    netlist.write_text(netlist.read_text().replace("endmodule", " assign spare = clk;\nendmodule"))
    result = run(case)
    assert result.returncode != 0
    assert figures(result)["clk_foreign_loads"] == 1
    assert "clk load: assign to spare (assign) pin source" in result.stdout


def test_unconnected_clk_fails(case):
    netlist = case / "results/6_final.v"
    netlist.write_text(netlist.read_text().replace(".B(clk),", ".B(net1),"))
    result = run(case)
    assert result.returncode != 0
    assert figures(result)["clk_loads"] == 0


def test_nand_gate_on_clk_passes(case):
    netlist = case / "results/6_final.v"
    text = netlist.read_text().replace("sg13g2_and2_1 u_clk_enable", "sg13g2_nand2_1 u_clk_enable")
    netlist.write_text(text.replace(".X(clk_enabled));", ".Y(clk_enabled));", 1))
    result = run(case)
    assert result.returncode == 0, result.stderr
    assert "clk load: u_clk_enable (sg13g2_nand2_1) pin B" in result.stdout


def test_other_gate_named_u_clk_enable_fails(case):
    netlist = case / "results/6_final.v"
    netlist.write_text(netlist.read_text().replace("sg13g2_and2_1 u_clk_enable", "sg13g2_dlhq_1 u_clk_enable"))
    result = run(case)
    assert result.returncode != 0
    assert figures(result)["clk_foreign_loads"] == 1


# Missing and garbled inputs

@pytest.mark.parametrize("name", [
    "reports/6_final_checks.rpt", "reports/6_final_rules.rpt", "logs/5_2_route.json",
    "results/6_final.sdc", "results/6_final.v", "results/6_final.def"])
def test_missing_file_fails(case, name):
    (case / name).unlink()
    assert_fails(run(case), Path(name).name)


@pytest.mark.parametrize("text, reason", [
    ("\n".join(SLACK_LINES[:3]), "no hold slack at fast"),
    ("\n".join(SLACK_LINES + ["slack slow setup 0.1"]), "given twice"),
    ("\n".join(SLACK_LINES[:3] + ["slack fast hold 1e+30"]), "no constrained hold path"),
    ("\n".join(SLACK_LINES[:3] + ["slack fast hold INF"]), "no constrained hold path"),
    ("\n".join(SLACK_LINES[:3] + ["slack fast hold 0.05 ns"]), "unparsed line"),
    ("\n".join(SLACK_LINES[:3] + ["slack fast hold -"]), "not a number"),
    ("", "no setup slack at slow"),
])
def test_garbled_slack_fails(text, reason):
    with pytest.raises(MeasureError, match=reason):
        flow.corner_slacks(text)


@pytest.mark.parametrize("text, reason", [
    ("drc 0", "no antenna_nets count"),
    ("drc 0\nantenna_nets 0\ndrc 0", "unparsed line"),
    ("drc -1\nantenna_nets 0", "unparsed line"),
    ("drc 0\nantenna_nets 0\nshorts 4", "unparsed line"),
])
def test_garbled_rules_fail(text, reason):
    with pytest.raises(MeasureError, match=reason):
        flow.rule_counts(text)


@pytest.mark.parametrize("text", ["{}", "not json", '{"detailedroute__route__drc_errors": "0"}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(MeasureError):
        flow.route_drc(text)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500",
    "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500",
    "create_clock -name clk -period 10 [get_ports clk]",
])
def test_weak_or_missing_derate_fails(text):
    with pytest.raises(MeasureError):
        flow.check_derates(text)


def test_garbled_netlist_fails(case):
    netlist = case / "results/6_final.v"
    netlist.write_text(netlist.read_text().replace(".X(clk_enabled));", ".X({clk_enabled, net1}));"))
    assert_fails(run(case), "unparsed connection")


def test_cut_netlist_fails(case):
    netlist = case / "results/6_final.v"
    netlist.write_text(netlist.read_text().replace("endmodule", ""))
    assert_fails(run(case), "no module")
