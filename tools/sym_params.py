"""Append a cell's symbol parameters to the .subckt line of its xschem netlist.

xschem writes a top cell's .subckt line without parameters, even where the symbol declares them, so a
parameterised leaf cell would not take per-instance values in the SPICE above it.
"""
import re
import sys
from pathlib import Path


def symbol_parameters(symbol_text):
    block = re.search(r'^K \{(.*?)^\}', symbol_text, re.S | re.M)
    if not block:
        raise ValueError("symbol has no K block")
    template = re.search(r'template="(.*?)"', block.group(1), re.S)
    if not template:
        raise ValueError("symbol has no template")
    pairs = re.findall(r'(\w+)=(\S+)', template.group(1))
    return [(key, value) for key, value in pairs if key != "name"]


def append_parameters(netlist_text, cell, parameters):
    pattern = re.compile(rf'^(\.subckt {re.escape(cell)}\b[^\n]*)$', re.M)
    if len(pattern.findall(netlist_text)) != 1:
        raise ValueError(f".subckt {cell} not found exactly once")
    extra = " ".join(f"{key}={value}" for key, value in parameters)
    return pattern.sub(lambda match: f"{match.group(1)} {extra}", netlist_text)


def main(symbol, netlist):
    cell = Path(netlist).stem
    parameters = symbol_parameters(Path(symbol).read_text())
    if not parameters:
        raise ValueError(f"{symbol} declares no parameters")
    path = Path(netlist)
    path.write_text(append_parameters(path.read_text(), cell, parameters))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: sym_params.py CELL.sym CELL.spice")
    main(sys.argv[1], sys.argv[2])
