"""Gm of one cell biased by both generators, ngspice against the sizing script."""

import numpy as np

from . import characterise, design, report, spice

CHECK_TEMPERATURES = tuple(design.TEMPERATURES)


def compare(output, corner, supply, predictor, temperatures=None):
    rows = [row for row in spice.tagged(output, "gm") if temperatures is None or row[0] in temperatures]
    if temperatures is not None and [row[0] for row in rows] != list(temperatures):
        raise spice.SimulationError(f"Gm rows at {[row[0] for row in rows]} C, expected {list(temperatures)}")
    lines = ["| MOS | avdd V | T C | ngspice VT2, VT3 mV | script VT2, VT3 mV | ngspice Gm uS | script Gm uS | "
             "ngspice Gm error % | script - ngspice % |", "|---|---|---|---|---|---|---|---|---|"]
    differences = []
    for celsius, simulated, *vt in rows:
        predicted = predictor.gm(corner, supply, celsius)
        difference = 100 * (predicted / simulated - 1)
        differences.append(difference)
        script_vt = [predictor.vt(net, corner, supply, celsius) * 1e3 for net in ("vt2", "vt3")]
        simulated_vt = " / ".join(f"{value * 1e3:.1f}" for value in vt) if vt else "-"
        lines.append(f"| {corner} | {supply:.2f} | {celsius:g} | {simulated_vt} | "
                     f"{script_vt[0]:.1f} / {script_vt[1]:.1f} | {simulated * 1e6:.1f} | {predicted * 1e6:.1f} | "
                     f"{100 * (simulated / design.GM_TARGET - 1):+.1f} | {difference:+.2f} |")
    return lines, differences


def predictor():
    _source, generators = design.generators()
    return report.Predictor(characterise.load(), generators)


def main():
    spice.netlist()
    script = predictor()
    print("Gm of jamgm_gm biased by both generators, ngspice against the script\n")
    differences = []
    gms = []
    for corner in design.MOS_CORNERS:
        for supply in design.SUPPLIES:
            output = spice.run_bench(design.GM_BENCH, spice.BUILD / "benches", corner, supply)
            lines, found = compare(output, corner, supply, script, CHECK_TEMPERATURES)
            print("\n".join(lines[2:] if differences else lines))
            differences += found
            gms += [row[1] for row in spice.tagged(output, "gm")]
    print(f"\nlargest difference {max(np.abs(differences)):.2f} % over {len(differences)} points")
    print(f"ngspice Gm {min(gms) * 1e6:.1f} to {max(gms) * 1e6:.1f} uS, {100 * (min(gms) / design.GM_TARGET - 1):+.1f} "
          f"to {100 * (max(gms) / design.GM_TARGET - 1):+.1f} % of {design.GM_TARGET * 1e6:.0f} uS")


def dr3():
    spice.netlist()
    script = predictor()
    print("Gm over temperature with both generators, ngspice against the script, 1.2 V\n")
    for corner in ("ss", "tt", "ff"):
        output = spice.run_bench(design.GM_BENCH, spice.BUILD / "benches", corner)
        lines, _ = compare(output, corner, 1.2, script)
        print("\n".join(lines if corner == "ss" else lines[2:]))


