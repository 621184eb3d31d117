"""Structure of the synthesised sequencer netlist against the kit's cell subcircuits."""

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "synth" / "jamgm_seq.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

PORTS = ["clk", "en", "precharge", "hold", "ready", "dvdd", "vss"]
OUTPUTS = ["precharge", "hold", "ready"]
CLOCK_GATES = {"sg13g2_and2_1", "sg13g2_nand2_1"}
# output pins of the kit cells
CELL_OUTPUTS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


def read_lines(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing (run make synth)")
    return path.read_text().splitlines()


@pytest.fixture(scope="module")
def kit_pins():
    pins = {}
    for line in read_lines(KIT_SPICE):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    assert pins, f"no subcircuits in {KIT_SPICE}"
    return pins


@pytest.fixture(scope="module")
def netlist():
    lines = read_lines(NETLIST)
    body = [line for line in lines if line.strip() and not line.startswith("*")]
    assert body, f"{NETLIST} has no statements"

    header = body[0].split()
    assert header[0].lower() == ".subckt", f"first statement is not .subckt: {body[0]}"
    assert body[-1].strip().lower() == ".ends", f"last statement is not .ends: {body[-1]}"

    instances = []
    for line in body[1:-1]:
        fields = line.split()
        assert fields[0][0] in "xX", f"unexpected statement inside the subcircuit: {line}"
        instances.append((fields[0], fields[1:-1], fields[-1]))
    assert instances, "the subcircuit has no instances"
    return {"lines": lines, "header": header, "instances": instances}


def test_first_line_says_generated(netlist):
    first = netlist["lines"][0]
    assert first.startswith("*") and "generated" in first.lower() and "seq_spice.py" in first


def test_subckt_ports(netlist):
    assert netlist["header"][1] == "jamgm_seq"
    assert netlist["header"][2:] == PORTS


def test_single_subckt_without_definitions_or_sources(netlist):
    statements = [line.split()[0].lower() for line in netlist["lines"] if line.strip() and not line.startswith("*")]
    assert statements.count(".subckt") == 1
    assert not {".include", ".inc", ".lib", ".model", ".param"} & set(statements)
    assert all(word[0] in "x." for word in statements)


def test_instances_match_kit(netlist, kit_pins):
    names = [name for name, _, _ in netlist["instances"]]
    assert len(names) == len(set(names)), "duplicate instance names"

    for name, nets, cell in netlist["instances"]:
        assert cell in kit_pins, f"{name}: {cell} is not a kit cell"
        assert len(nets) == len(kit_pins[cell]), f"{name}: {len(nets)} nets for {cell} {kit_pins[cell]}"
        assert kit_pins[cell][-2:] == ["VDD", "VSS"], f"{cell} does not end in VDD VSS"
        assert nets[-2:] == ["dvdd", "vss"], f"{name}: supplies are {nets[-2:]}"


def test_clock_has_one_static_gate_with_en(netlist, kit_pins):
    loads = [(name, nets, cell) for name, nets, cell in netlist["instances"] if "clk" in nets]
    assert len(loads) == 1, f"clk drives {[name for name, _, _ in loads]}"

    name, nets, cell = loads[0]
    assert cell in CLOCK_GATES, f"clk drives {cell}"
    assert nets.count("clk") == 1
    assert sorted(nets[1:-2]) == ["clk", "en"], f"{name} inputs are {nets[1:-2]}"


@pytest.mark.parametrize("port", OUTPUTS)
def test_output_port_has_one_driver(netlist, kit_pins, port):
    drivers = [name for name, nets, cell in netlist["instances"]
               if any(net == port and pin in CELL_OUTPUTS for pin, net in zip(kit_pins[cell], nets))]
    assert len(drivers) == 1, f"{port} is driven by {drivers}"


def test_input_ports_have_no_driver(netlist, kit_pins):
    for name, nets, cell in netlist["instances"]:
        for pin, net in zip(kit_pins[cell], nets):
            assert not (pin in CELL_OUTPUTS and net in {"clk", "en"}), f"{name} drives {net} from {pin}"
