"""python -m sizing [characterise | report | check | dr3 | supply | schematic]"""

import sys

import numpy as np

from . import characterise, design, report, schematic, spice, supply

CHECK_TEMPERATURES = (-40.0, 27.0, 85.0)


def compare(output, corner, supply, predictor, temperatures=None):
    rows = [row for row in spice.tagged(output, "gm") if temperatures is None or row[0] in temperatures]
    if temperatures is not None and [row[0] for row in rows] != list(temperatures):
        raise spice.SimulationError(f"Gm rows at {[row[0] for row in rows]} C, expected {list(temperatures)}")
    lines = ["| MOS | avdd V | T C | ngspice uS | script uS | difference % |", "|---|---|---|---|---|---|"]
    differences = []
    for celsius, simulated in rows:
        predicted = predictor.gm(corner, supply, celsius)
        difference = 100 * (predicted / simulated - 1)
        differences.append(difference)
        lines.append(f"| {corner} | {supply:.2f} | {celsius:g} | {simulated * 1e6:.1f} | {predicted * 1e6:.1f} | "
                     f"{difference:+.2f} |")
    return lines, differences


def predictor():
    _source, generators = design.generators()
    return report.Predictor(characterise.load(), generators)


def check():
    spice.netlist()
    script = predictor()
    print("Gm of jamgm_gm biased by both generators, ngspice against the script\n")
    differences = []
    for corner in design.MOS_CORNERS:
        for supply in design.SUPPLIES:
            output = spice.run_bench(design.GM_BENCH, spice.BUILD / "benches", corner, supply)
            lines, found = compare(output, corner, supply, script, CHECK_TEMPERATURES)
            print("\n".join(lines[2:] if differences else lines))
            differences += found
    print(f"\nlargest difference {max(np.abs(differences)):.2f} % over {len(differences)} points")


def dr3():
    spice.netlist()
    script = predictor()
    print("Gm over temperature with both generators, ngspice against the script, 1.2 V\n")
    for corner in ("ss", "tt", "ff"):
        output = spice.run_bench(design.GM_BENCH, spice.BUILD / "benches", corner)
        lines, _ = compare(output, corner, 1.2, script)
        print("\n".join(lines if corner == "ss" else lines[2:]))


COMMANDS = {"characterise": characterise.main, "report": report.main, "check": check, "dr3": dr3,
            "supply": supply.main, "schematic": schematic.main}


def main(argv):
    command = argv[1] if len(argv) > 1 else "report"
    if command not in COMMANDS:
        sys.exit(__doc__)
    COMMANDS[command]()


if __name__ == "__main__":
    main(sys.argv)
