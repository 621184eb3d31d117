"""python -m sizing [characterise | report | check | dr3 | schematic]"""

import sys

import numpy as np

from . import characterise, design, report, schematic, spice

CHECK_TEMPERATURES = (-40.0, 27.0, 85.0)


def compare(output, corner, supply, predictor, temperatures=None):
    rows = [row for row in spice.tagged(output, "gm") if temperatures is None or row[0] in temperatures]
    if temperatures is not None and [row[0] for row in rows] != list(temperatures):
        raise spice.SimulationError(f"Gm rows at {[row[0] for row in rows]} C, expected {list(temperatures)}")
    lines = [f"| MOS | T C | ngspice uS | script uS | difference % |", "|---|---|---|---|---|"]
    differences = []
    for celsius, simulated in rows:
        predicted = predictor.gm(corner, supply, celsius)
        difference = 100 * (predicted / simulated - 1)
        differences.append(difference)
        lines.append(f"| {corner} | {celsius:g} | {simulated * 1e6:.1f} | {predicted * 1e6:.1f} | {difference:+.2f} |")
    return lines, differences


def check():
    spice.netlist()
    predictor = report.Predictor(characterise.load())
    output = spice.run_bench(design.GM_BENCH, spice.BUILD / "benches")
    lines, differences = compare(output, "tt", 1.2, predictor, CHECK_TEMPERATURES)
    print("Gm of jamgm_gm biased by both generators, ngspice against the script, tt 1.2 V\n")
    print("\n".join(lines))
    print(f"\nlargest difference {max(np.abs(differences)):.2f} %")


def dr3():
    spice.netlist()
    predictor = report.Predictor(characterise.load())
    print("Gm over temperature with both generators, ngspice against the script, 1.2 V\n")
    for corner in ("ss", "tt", "ff"):
        output = spice.run_bench(design.GM_BENCH, spice.BUILD / "benches", corner)
        lines, _ = compare(output, corner, 1.2, predictor)
        print("\n".join(lines if corner == "ss" else lines[2:]))


COMMANDS = {"characterise": characterise.main, "report": report.main, "check": check, "dr3": dr3,
            "schematic": schematic.main}


def main(argv):
    command = argv[1] if len(argv) > 1 else "report"
    if command not in COMMANDS:
        sys.exit(__doc__)
    COMMANDS[command]()


if __name__ == "__main__":
    main(sys.argv)
