"""Predicted Gm, cutoff, CM window, temperature placement and mismatch limit of the compensated bias."""

import math

import numpy as np

from . import characterise, design, model
from .schematic import GM_SCH, PTCBVG_SCH, ROOT, read_mos, size, to_metres

K_CORE = 8
MISMATCH_ALLOWANCE = 2.0  # percent of cutoff
KNOB_STEP = 0.25  # um, step of the R2 and R2B widths searched by placement
# Gm rests on the sum of vt2 and vt3, but the cell's two pairs should run near one overdrive for linearity
SPLIT_LIMIT = 0.030  # V, largest vt2 - vt3 at tt, 1.2 V, 27 C


class Predictor:
    """Gm and VT at any MOS corner, supply and temperature, from the fitted ngspice data."""

    def __init__(self, fits, generators):
        self.fits = fits
        self.widths = {net: (to_metres(p["wr2"]) * 1e6, to_metres(p["wrb"]) * 1e6) for net, p in generators.items()}
        self.terms = {}
        self.cell = {}
        for corner, supplies in fits["gm"].items():
            for supply, temperatures in supplies.items():
                celsius = np.array(sorted(float(t) for t in temperatures))
                kn, vth = zip(*(characterise.local_fit(temperatures[f"{t:g}"]) for t in celsius))
                kn = np.array(kn)
                # Kn = Kn27 (T/300 K)^-alpha, fitted in log space
                slope, offset = np.polyfit(np.log((celsius + model.T_ZERO) / (27 + model.T_ZERO)), np.log(kn), 1)
                vth_coefficients = np.polyfit(celsius - 27.0, np.array(vth), 2)[::-1]
                # the tangent Kn is not a clean power law, so predictions use a quadratic in ln Kn
                log_kn = np.polyfit(celsius - 27.0, np.log(kn), 2)
                self.cell[(corner, float(supply))] = {"kn27": math.exp(offset), "alpha": -slope, "log_kn": log_kn,
                                                     "vthn": vth_coefficients, "raw": temperatures}

    def cell_fit(self, corner, supply):
        key = (corner, float(supply))
        if key not in self.cell:
            raise KeyError(f"no Gm fit at {corner} {supply} V")
        return self.cell[key]

    def kn(self, corner, supply, celsius):
        return math.exp(np.polyval(self.cell_fit(corner, supply)["log_kn"], celsius - 27.0))

    def vthn(self, corner, supply, celsius):
        return model.vthn_at(celsius, self.cell_fit(corner, supply)["vthn"])

    def generator_terms(self, corner, supply, celsius):
        """VGS of the output diode at z = 0, its output terms (model.output_drop) and the core drop at a temperature."""
        key = (corner, float(supply))
        if key not in self.terms:
            samples = self.fits["generator"]
            temperatures = np.array(sorted(float(t) for t in samples[0]["corners"][corner][f"{supply:g}"]))
            columns = {"vgs": [], "body": [], "dvsg": [], "table": []}
            for celsius_point in temperatures:
                points = [(s["wr2"], s["wrb"], s["corners"][corner][f"{supply:g}"][f"{celsius_point:g}"]) for s in samples]
                # MZ has its source on z, so its VGS rises with z by the body effect
                body, vgs = np.polyfit([p["z"] for _w, _b, p in points], [p["vt"] - p["z"] for _w, _b, p in points], 1)
                columns["vgs"].append(vgs)
                columns["body"].append(body)
                columns["dvsg"].append(np.mean([p["c"] for _w, _b, p in points]))
                first, second, table = model.conductance_table([(w, b, p["z"]) for w, b, p in points])
                columns["table"].append(table)
            stacked = np.array(columns["table"])
            self.terms[key] = {"vgs": np.polyfit(temperatures, columns["vgs"], 2),
                               "body": np.polyfit(temperatures, columns["body"], 2),
                               "dvsg": np.polyfit(temperatures, columns["dvsg"], 2),
                               "axes": (first, second),
                               "table": np.polyfit(temperatures, stacked.reshape(len(temperatures), -1), 2)}
        fit = self.terms[key]
        first, second = fit["axes"]
        table = (fit["table"][0] * celsius ** 2 + fit["table"][1] * celsius + fit["table"][2]).reshape(len(first), len(second))
        return (float(np.polyval(fit["vgs"], celsius)), (first, second, table, float(np.polyval(fit["body"], celsius))),
                float(np.polyval(fit["dvsg"], celsius)))

    def vt(self, net, corner, supply, celsius, widths=None):
        wr2, wrb = (widths or {}).get(net) or self.widths[net]
        vgs, terms, _ = self.generator_terms(corner, supply, celsius)
        return model.generator_vt(vgs, wr2, wrb, terms)

    def curve(self, corner, supply, celsius):
        """The cell's Gm against VT (vt2 = vt3) at a temperature, linear between the swept temperatures."""
        raw = self.cell_fit(corner, supply)["raw"]
        temperatures = sorted(float(t) for t in raw)
        if not temperatures[0] <= celsius <= temperatures[-1]:
            raise ValueError(f"{celsius} C outside the swept {temperatures[0]:g} to {temperatures[-1]:g} C")
        upper = min(index for index, t in enumerate(temperatures) if t >= celsius)
        lower = max(upper - 1, 0)
        low, high = raw[f"{temperatures[lower]:g}"], raw[f"{temperatures[upper]:g}"]
        weight = 0.0 if upper == lower else (celsius - temperatures[lower]) / (temperatures[upper] - temperatures[lower])
        vt = np.array(low["vt"])
        return vt, (1 - weight) * np.array(low["gm"]) + weight * np.array(high["gm"])

    def gm(self, corner, supply, celsius, widths=None):
        """Gm at the mean of VT2 and VT3, read from the cell's own sweep rather than the tangent."""
        vt2 = self.vt("vt2", corner, supply, celsius, widths)
        vt3 = self.vt("vt3", corner, supply, celsius, widths)
        vt, gm = self.curve(corner, supply, celsius)
        return float(np.interp((vt2 + vt3) / 2, vt, gm))

    def peak(self, corner, supply, celsius):
        """Largest Gm of the cell over the VT sweep at the nearest characterised temperature."""
        raw = self.cell_fit(corner, supply)["raw"]
        nearest = min(raw, key=lambda t: abs(float(t) - celsius))
        return max(raw[nearest]["gm"])

    def window(self, corner, supply, celsius, vt_mean):
        """CM window bounds at the nearest characterised temperature, interpolated in VT."""
        raw = self.cell_fit(corner, supply)["raw"]
        nearest = min(raw, key=lambda t: abs(float(t) - celsius))
        entry = raw[nearest]
        def at(key):
            return float(np.interp(vt_mean, entry["vt"], entry[key]))
        return model.cm_window(at("vgs_input"), at("vdsat_tail"), supply, at("vdsat_output"))


def rows_table(predictor, rows, capacitances):
    lines = ["| case | MOS | avdd V | T C | MIM | VT2 mV | VT3 mV | Gm uS | Gm error % | f0 MHz | CM low V | CM high V | cell peak uS |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, corner, supply, celsius, mim in rows:
        vt2 = predictor.vt("vt2", corner, supply, celsius)
        vt3 = predictor.vt("vt3", corner, supply, celsius)
        gm = predictor.gm(corner, supply, celsius)
        c1, c2 = capacitances(mim)
        low, high = predictor.window(corner, supply, celsius, (vt2 + vt3) / 2)
        lines.append(f"| {name} | {corner} | {supply:.2f} | {celsius:g} | {mim} | {vt2 * 1e3:.1f} | {vt3 * 1e3:.1f} | "
                     f"{gm * 1e6:.0f} | {100 * (gm / design.GM_TARGET - 1):+.1f} | {model.cutoff(gm, c1, c2) / 1e6:.1f} | "
                     f"{low:.3f} | {high:.3f} | {predictor.peak(corner, supply, celsius) * 1e6:.0f} |")
    return lines


def generator_table(predictor):
    lines = ["| MOS | T C | VGS(MZ) mV | dVSG mV | z2 mV | z3 mV | VT2 mV | VT3 mV |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in design.MOS_CORNERS:
        for celsius in (-40.0, 27.0, 85.0):
            vgs, terms, dvsg = predictor.generator_terms(corner, 1.2, celsius)
            drops = [model.output_drop(*predictor.widths[net], terms) for net in ("vt2", "vt3")]
            lines.append(f"| {corner} | {celsius:g} | {vgs * 1e3:.1f} | {dvsg * 1e3:.1f} | {drops[0] * 1e3:.1f} | "
                         f"{drops[1] * 1e3:.1f} | {predictor.vt('vt2', corner, 1.2, celsius) * 1e3:.1f} | "
                         f"{predictor.vt('vt3', corner, 1.2, celsius) * 1e3:.1f} |")
    return lines


GRID_TEMPERATURES = np.linspace(-40.0, 85.0, 6)


def grid_points(predictor=None):
    """Grid of the placement; with a predictor, points where the cell cannot reach the target are left out."""
    points = [(corner, supply, celsius) for corner in design.MOS_CORNERS for supply in design.SUPPLIES
              for celsius in GRID_TEMPERATURES]
    if predictor is None:
        return points
    return [point for point in points if predictor.peak(*point) >= 1.1 * design.GM_TARGET]


def grid_errors(predictor, first, second):
    """Gm error against the target over MOS corners, supplies and temperatures for vt2 and vt3 widths."""
    widths = {"vt2": first, "vt3": second}
    return np.array([predictor.gm(*point, widths) / design.GM_TARGET - 1 for point in grid_points(predictor)])


def place(predictor, grid=None, split_limit=SPLIT_LIMIT, points=None, targets=None):
    """vt2 and vt3 widths (wr2, wrb) in um for the least worst Gm error over the whole grid.

    Pairs whose vt2 and vt3 differ by more than split_limit at tt, 1.2 V and 27 C are not taken. points and
    targets, if given, replace the grid and the 400 uS target at each point.

    Both generators share one core, so each VT is VGS(MZ) plus the drop of its own R2 and R2B on common
    terms. The search is exhaustive over the grid for each generator, and each unordered pair is taken once.
    """
    points = grid_points(predictor) if points is None else points
    targets = np.full(len(points), design.GM_TARGET) if targets is None else np.asarray(targets)
    terms = [predictor.generator_terms(*point) for point in points]
    if grid is None:
        first, second = terms[0][1][:2]
        grid = [np.arange(axis[0], axis[-1] + 1e-9, KNOB_STEP) for axis in (first, second)]
    else:
        grid = [np.asarray(grid), np.asarray(grid)]
    curves = [predictor.curve(*point) for point in points]
    knobs = np.array([(wr2, wrb) for wr2 in grid[0] for wrb in grid[1]])
    vt = np.array([[model.generator_vt(vgs, wr2, wrb, output) for vgs, output, _ in terms] for wr2, wrb in knobs])
    vgs, output, _ = predictor.generator_terms("tt", 1.2, 27.0)
    typical = np.array([model.generator_vt(vgs, wr2, wrb, output) for wr2, wrb in knobs])
    best = (math.inf, None, None)
    for index in range(len(knobs)):
        mean = (vt[index][None, :] + vt[index:]) / 2
        gm = np.column_stack([np.interp(mean[:, column], *curves[column]) for column in range(len(points))])
        worst = np.max(np.abs(gm / targets - 1), axis=1)
        worst[np.abs(typical[index:] - typical[index]) > split_limit] = math.inf
        pick = int(np.argmin(worst))
        if worst[pick] < best[0]:
            best = (float(worst[pick]), tuple(float(x) for x in knobs[index]),
                    tuple(float(x) for x in knobs[index + pick]))
    return best


def placement(predictor):
    present = (predictor.widths["vt2"], predictor.widths["vt3"])
    worst, first, second = place(predictor)
    lines = ["| placement | vt2 wr2, wrb um | vt3 wr2, wrb um | worst Gm error % |", "|---|---|---|---|"]
    for name, (a, b) in (("present", present), ("least error", (first, second))):
        spread = 100 * float(np.max(np.abs(grid_errors(predictor, a, b))))
        lines.append(f"| {name} | {a[0]:g}, {a[1]:g} | {b[0]:g}, {b[1]:g} | {spread:.2f} |")
    first = sorted({sample["wr2"] for sample in predictor.fits["generator"]})
    second = sorted({sample["wrb"] for sample in predictor.fits["generator"]})
    left_out = sorted(set(grid_points()) - set(grid_points(predictor)))
    lines.append("")
    lines.append(f"Worst over {', '.join(design.MOS_CORNERS)}, {', '.join(f'{s:g}' for s in design.SUPPLIES)} V and "
                 f"-40 to 85 C against {design.GM_TARGET * 1e6:.0f} uS, Gm read from the cell's own sweep at the "
                 f"mean of vt2 and vt3. Widths are searched in {KNOB_STEP:g} um steps inside the characterised "
                 f"grid (wr2 {first[0]:g} to {first[-1]:g} um, wrb {second[0]:g} to {second[-1]:g} um), with vt2 "
                 f"and vt3 at most {SPLIT_LIMIT * 1e3:.0f} mV apart at tt, 1.2 V and 27 C.")
    if left_out:
        lines.append("Left out because the cell's own Gm peaks below 1.1 times the target there: " +
                     ", ".join(f"{corner} {supply:g} V {celsius:g} C" for corner, supply, celsius in left_out) + ".")
    return lines


def mismatch_table(predictor, fits):
    devices = read_mos(PTCBVG_SCH)
    a_n = fits["mismatch"]["a_vt_nmos"]  # V um, from a 1 um by 1 um device
    a_p = fits["mismatch"]["a_vt_pmos"]
    lines = ["| corner | dGm/dVT %/mV | VT offset limit mV | note |", "|---|---|---|---|"]
    limits = []
    for name, corner, supply, celsius, _mim in design.PROJECT_CORNERS:
        gm = predictor.gm(corner, supply, celsius)
        slope = model.gm_slope_percent_per_mv(predictor.kn(corner, supply, celsius), gm)
        limit = model.offset_limit_mv(MISMATCH_ALLOWANCE, slope)
        saturated = predictor.peak(corner, supply, celsius) < 1.1 * design.GM_TARGET
        if not saturated:
            limits.append(limit)
        note = "cell near its Gm peak, slope not valid" if saturated else ""
        lines.append(f"| {name} | {slope:.3f} | {limit:.2f} | {note} |")

    def area(name, parameters):
        return size(devices, name, "w", parameters) * 1e6, size(devices, name, "l", parameters) * 1e6

    out = ["", "| generator | sigma MZ mV | sigma core drop mV | sigma R2/R1 % | sigma mirror % | sigma VT mV |",
           "|---|---|---|---|---|---|"]
    sigmas = []
    for net in ("vt2", "vt3"):
        wr2, wrb = predictor.widths[net]
        parameters = {"wr2": f"{wr2:g}u", "wrb": f"{wrb:g}u"}
        vgs, terms, dvsg = predictor.generator_terms("tt", 1.2, 27.0)
        z = model.output_drop(wr2, wrb, terms)
        # share of the drop carried by R2, whose gate follows the core
        share = wr2 / (wr2 + wrb)
        thermal = model.thermal_voltage(27.0) * 1.3
        sigma_z = model.pelgrom_sigma(a_n, *area("MZ", parameters))
        # amplifier pair and loads, and the core pair, all add to the PTAT drop
        sigma_core = math.sqrt(2 * model.pelgrom_sigma(a_p, *area("MA1", parameters)) ** 2 +
                               2 * model.pelgrom_sigma(a_n, *area("MN1", parameters)) ** 2 +
                               model.pelgrom_sigma(a_p, *area("MP1", parameters)) ** 2 +
                               model.pelgrom_sigma(a_p, *area("MP2", parameters)) ** 2)
        # the core current goes as the drop squared and R2 as its inverse, R2B does not
        drop_gain = 2.0 - share
        overdrive = 0.3
        sigma_ratio = math.sqrt(sum(model.pelgrom_sigma(a_n, *area(name, parameters)) ** 2
                                    for name in ("MR1", "MG", "MG2", "MR2", "MR2B"))) / overdrive
        # weak-inversion gm/Id as the upper bound of the mirror current error
        sigma_mirror = math.sqrt(2) * model.pelgrom_sigma(a_p, *area("MM1", parameters)) / thermal
        sigma_vt = math.sqrt(sigma_z ** 2 + (z * drop_gain * sigma_core / dvsg) ** 2 +
                             (z * drop_gain * thermal * sigma_mirror / dvsg) ** 2 +
                             (z * sigma_ratio) ** 2 + (z * sigma_mirror) ** 2)
        sigmas.append(sigma_vt)
        out.append(f"| {net} | {sigma_z * 1e3:.2f} | {sigma_core * 1e3:.2f} | {100 * sigma_ratio:.2f} | "
                   f"{100 * sigma_mirror:.2f} | {sigma_vt * 1e3:.2f} |")
    common = 0.5 * math.hypot(*sigmas)
    out.append("")
    out.append(f"Mean of vt2 and vt3: sigma {common * 1e3:.2f} mV, 3 sigma {3 * common * 1e3:.2f} mV against the "
               f"tightest limit {min(limits):.2f} mV (A_VT {a_n * 1e3:.2f} mV um NMOS, {a_p * 1e3:.2f} mV um PMOS, "
               f"{fits['mismatch']['samples']} seeds).")
    return lines + out


def cell_fit_table(predictor):
    lines = ["| MOS | avdd V | Kn(27 C) uA/V2 | alpha of T^-alpha | worst power-law error % | Vthn(27 C) mV | dVthn/dT mV/K |",
             "|---|---|---|---|---|---|---|"]
    for corner in design.MOS_CORNERS:
        fit = predictor.cell_fit(corner, 1.2)
        power_law = max(abs(model.kn_at(t, fit["kn27"], fit["alpha"]) / predictor.kn(corner, 1.2, t) - 1)
                        for t in design.TEMPERATURES)
        lines.append(f"| {corner} | 1.20 | {predictor.kn(corner, 1.2, 27.0) * 1e6:.0f} | {fit['alpha']:.2f} | "
                     f"{100 * power_law:.1f} | {fit['vthn'][0] * 1e3:.1f} | "
                     f"{fit['vthn'][1] * 1e3:.3f} |")
    return lines


def main():
    read_mos(GM_SCH)
    read_mos(PTCBVG_SCH)
    fits = characterise.load()
    source, generators = design.generators()
    predictor = Predictor(fits, generators)
    capacitances = design.integrating_caps()
    c1, c2 = capacitances("typ")
    print(f"Generators from {source.relative_to(ROOT)}: " +
          ", ".join(f"{net} wr2={p['wr2']} wrb={p['wrb']}" for net, p in generators.items()))
    print(f"Integrating capacitors read from the cap_cmim instances of the front end: C1 {c1 * 1e15:.0f} fF, C2 {c2 * 1e15:.0f} fF per side at typical.")
    print("Gm is read from the cell's ngspice Gm(VT) sweep at the mean of VT2 and VT3. Kn and Vthn are its tangent "
          "at 400 uS, Gm = 4 Kn (VT2 + VT3 - 2 Vthn), and serve the slope and mismatch tables.\n")
    for title, lines in (("Cell fit", cell_fit_table(predictor)),
                         ("Generators at 1.2 V", generator_table(predictor)),
                         ("Project corners", rows_table(predictor, design.PROJECT_CORNERS, capacitances)),
                         ("Crossings", rows_table(predictor, design.CROSSINGS, capacitances)),
                         ("Placement of R2 and R2B", placement(predictor)),
                         ("Mismatch", mismatch_table(predictor, fits))):
        print(f"## {title}\n")
        print("\n".join(lines))
        print()


if __name__ == "__main__":
    main()
