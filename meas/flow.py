"""Print the sequencer flow's figures from its build folder: python3 -m meas.flow FOLDER."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from .wrdata import MeasureError

CORNERS = ("slow", "fast")
CLOCK_PORT = "clk"
CLOCK_GATE = "u_clk_enable"
CLOCK_GATE_CELL = re.compile(r"sg13g2_n?and2_\d+$")
DERATE = 0.05

# OpenSTA prints 1e30 for a corner with no constrained path
NO_PATH_NS = 1e20

SLACK_LINE = re.compile(r"slack (\w+) (setup|hold) (\S+)$")
COUNT_LINE = re.compile(r"(\w+) (\d+)$")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONSTANT = r"\d*'[bdhBDH][0-9a-fA-FxzXZ_]+"
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}(?:\s*\[\d+\])?|{CONSTANT})?\s*\)")
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "supply0", "supply1", "tri"}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error


def corner_slacks(text, path="corner slack report"):
    """Slack of each corner and check, in ns, from the final report's own lines."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise MeasureError(f"{path}:{number}: no constrained {check} path at {corner}")
        if (corner, check) in slacks:
            raise MeasureError(f"{path}:{number}: {corner} {check} given twice")
        slacks[corner, check] = slack
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise MeasureError(f"{path}: no {check} slack at {corner}")
    return slacks


def worst_slacks(slacks):
    """Least setup and hold slack over the corners."""
    return {check: min(value for (corner, kind), value in slacks.items() if kind == check)
            for check in ("setup", "hold")}


def rule_counts(text, path="rule report"):
    """DRC markers and antenna nets of the final layout."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = COUNT_LINE.match(line.strip())
        if not match or match.group(1) not in ("drc", "antenna_nets") or match.group(1) in counts:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        counts[match.group(1)] = int(match.group(2))
    for name in ("drc", "antenna_nets"):
        if name not in counts:
            raise MeasureError(f"{path}: no {name} count")
    return counts


def route_drc(text, path="route metrics"):
    """The detailed router's own count of violations left after its last iteration."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{path}: no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or value < 0:
        raise MeasureError(f"{path}: drc count {value!r} is not a count")
    return value


def check_derates(text, path="final SDC"):
    """The final SDC must still carry early and late derates of 5 % or more."""
    derates = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["set_timing_derate"]:
            for side in ("-early", "-late"):
                if side in words:
                    derates[side] = float(words[-1])
    early, late = derates.get("-early"), derates.get("-late")
    if early is None or late is None:
        raise MeasureError(f"{path}: no early and late set_timing_derate")
    if early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
        raise MeasureError(f"{path}: derates {early} and {late} are under 5 %")


def net_name(text):
    return text[1:].strip() if text.startswith("\\") else text.strip()


def netlist_instances(text, path="netlist"):
    """(cell, instance, {pin: net}) of every instance in a flat structural netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    start, end = text.find("module "), text.find("endmodule")
    if start < 0 or end < 0:
        raise MeasureError(f"{path}: no module")
    header, body = text[start:end].split(";", 1)

    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        if statement.startswith("assign"):
            target, _, source = statement[len("assign"):].partition("=")
            target, source = net_name(target), net_name(source)
            instances.append(("assign", f"assign to {target}", {"target": target, "source": source}))
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise MeasureError(f"{path}: unparsed statement {statement[:60]!r}")
        cell, name, connections = match.groups()
        pins = {}
        for piece in connections.split(","):
            connection = CONNECTION.fullmatch(piece.strip())
            if not connection:
                raise MeasureError(f"{path}: {net_name(name)}: unparsed connection {piece.strip()!r}")
            if connection.group(2):
                pins[net_name(connection.group(1))] = net_name(connection.group(2))
        instances.append((cell, net_name(name), pins))
    if not instances:
        raise MeasureError(f"{path}: no instances")
    return instances


def net_loads(instances, net):
    """(instance, cell, pin) on a net. An assign from it counts as a foreign load, because it hides the rest."""
    return [(name, cell, pin) for cell, name, pins in instances
            for pin, connected in pins.items() if connected == net]


def foreign_clock_loads(loads):
    return [load for load in loads
            if load[0] != CLOCK_GATE or not CLOCK_GATE_CELL.fullmatch(load[1])]


def die_size_um(text, path="DEF"):
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    die = re.search(r"DIEAREA\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    if not units or not die:
        raise MeasureError(f"{path}: no UNITS or DIEAREA")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) for value in die.groups())
    return (x1 - x0) / scale, (y1 - y0) / scale


def flow_figures(folder):
    folder = Path(folder)
    slacks = corner_slacks(read_text(folder / "reports/6_final_checks.rpt"), "6_final_checks.rpt")
    rules = rule_counts(read_text(folder / "reports/6_final_rules.rpt"), "6_final_rules.rpt")
    routed = route_drc(read_text(folder / "logs/5_2_route.json"), "5_2_route.json")
    check_derates(read_text(folder / "results/6_final.sdc"), "6_final.sdc")
    instances = netlist_instances(read_text(folder / "results/6_final.v"), "6_final.v")
    width, height = die_size_um(read_text(folder / "results/6_final.def"), "6_final.def")

    loads = net_loads(instances, CLOCK_PORT)
    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    worst = worst_slacks(slacks)
    figures["setup_slack_ns"] = worst["setup"]
    figures["hold_slack_ns"] = worst["hold"]
    figures["drc_route"] = routed
    figures["drc_final"] = rules["drc"]
    figures["antenna_nets"] = rules["antenna_nets"]
    figures["violations"] = routed + rules["drc"] + rules["antenna_nets"]
    figures["cells"] = sum(1 for cell, _, _ in instances if cell != "assign")
    figures["die_width_um"] = width
    figures["die_height_um"] = height
    figures["clk_loads"] = len(loads)
    figures["clk_foreign_loads"] = len(foreign_clock_loads(loads))
    return figures, loads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.flow")
    parser.add_argument("folder", help="the flow's build folder, as given to flow/run.sh")
    options = parser.parse_args(argv)
    try:
        figures, loads = flow_figures(options.folder)
    except MeasureError as error:
        print(f"meas.flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    for name, cell, pin in loads:
        print(f"clk load: {name} ({cell}) pin {pin}")

    if figures["clk_loads"] != 1 or figures["clk_foreign_loads"]:
        print(f"meas.flow: clk must drive {CLOCK_GATE} alone, and drives {len(loads)} loads", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
