"""Predicted Gm, cutoff, CM window, temperature placement and mismatch limit of the compensated bias."""

import math

import numpy as np

from . import characterise, design, model
from .schematic import GM_SCH, PTCBVG_SCH, read_mos, size, to_metres

K_CORE = 8
OUTPUT_UNITS = 6
MISMATCH_ALLOWANCE = 2.0  # percent of cutoff


class Predictor:
    """Gm and VT at any MOS corner, supply and temperature, from the fitted ngspice data."""

    def __init__(self, fits):
        self.fits = fits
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

    def generator_points(self, net, label, corner, supply):
        table = self.fits["generator"][net][label]["corners"][corner][f"{supply:g}"]
        celsius = np.array(sorted(float(t) for t in table))
        return celsius, [table[f"{t:g}"] for t in celsius]

    def generator_terms(self, net, corner, supply, celsius, wr2=None):
        """VGS of the output diode, core dVSG and z/dVSG at a temperature, interpolated in 1/wr2."""
        entries = self.fits["generator"][net]
        widths = [to_metres(entries[label]["wr2"]) for label in ("nominal", "stretched")]
        target = to_metres(wr2 or entries["nominal"]["wr2"])
        terms = []
        for label in ("nominal", "stretched"):
            temperatures, points = self.generator_points(net, label, corner, supply)
            vgs = np.polyval(np.polyfit(temperatures, [p["vt"] - p["z"] for p in points], 2), celsius)
            dvsg = np.polyval(np.polyfit(temperatures, [p["c"] for p in points], 2), celsius)
            z = np.polyval(np.polyfit(temperatures, [p["z"] for p in points], 2), celsius)
            terms.append((vgs, dvsg, z / dvsg))
        weight = (1 / target - 1 / widths[0]) / (1 / widths[1] - 1 / widths[0])
        return tuple(a + weight * (b - a) for a, b in zip(*terms))

    def vt(self, net, corner, supply, celsius, wr2=None):
        vgs, dvsg, ratio = self.generator_terms(net, corner, supply, celsius, wr2)
        slope_factor = dvsg / (model.thermal_voltage(celsius) * math.log(K_CORE))
        return model.generator_vt(vgs, slope_factor, ratio, K_CORE, celsius)

    def gm(self, corner, supply, celsius, widths=None):
        widths = widths or {}
        vt2 = self.vt("vt2", corner, supply, celsius, widths.get("vt2"))
        vt3 = self.vt("vt3", corner, supply, celsius, widths.get("vt3"))
        return model.gm(self.kn(corner, supply, celsius), self.vthn(corner, supply, celsius), vt2, vt3)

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
    lines = ["| generator | MOS | T C | VGS(MZ) mV | dVSG mV | n | z/dVSG | VT mV |",
             "|---|---|---|---|---|---|---|---|"]
    for net in ("vt2", "vt3"):
        for corner in ("tt", "ss", "ff"):
            for celsius in (-40.0, 27.0, 85.0):
                vgs, dvsg, ratio = predictor.generator_terms(net, corner, 1.2, celsius)
                slope_factor = dvsg / (model.thermal_voltage(celsius) * math.log(K_CORE))
                lines.append(f"| {net} | {corner} | {celsius:g} | {vgs * 1e3:.1f} | {dvsg * 1e3:.1f} | "
                             f"{slope_factor:.2f} | {ratio:.3f} | {predictor.vt(net, corner, 1.2, celsius) * 1e3:.1f} |")
    return lines


def placement(predictor):
    """Common wr2 scale for the least Gm error from -40 to 85 C, against a zero slope at 27 C."""
    nominal = {net: to_metres(predictor.fits["generators"][net]["wr2"]) for net in ("vt2", "vt3")}
    temperatures = np.linspace(-40.0, 85.0, 26)
    corners = ["tt", "ss", "ff", "sf", "fs"]

    def widths(scale):
        return {net: f"{nominal[net] * scale * 1e6:.5g}u" for net in nominal}

    def errors(scale):
        return np.concatenate([
            np.array([predictor.gm(corner, 1.2, t, widths(scale)) for t in temperatures]) /
            np.mean([predictor.gm(corner, 1.2, t, widths(scale)) for t in temperatures]) - 1
            for corner in corners])

    best, worst = model.minimax_scale(errors, 0.5, 1.6, 111)

    def slope_at_27(scale):
        return predictor.gm("tt", 1.2, 28.0, widths(scale)) - predictor.gm("tt", 1.2, 26.0, widths(scale))
    scales = np.linspace(0.5, 1.6, 111)
    slopes = np.array([slope_at_27(scale) for scale in scales])
    zero_slope = float(scales[np.argmin(np.abs(slopes))])
    lines = ["| placement | wr2 scale | wr2 vt2 | wr2 vt3 | worst Gm error over T, 5 MOS corners % |",
             "|---|---|---|---|---|"]
    for name, scale in (("present", 1.0), ("least error", best), ("zero slope at 27 C", zero_slope)):
        spread = 100 * float(np.max(np.abs(errors(scale))))
        chosen = widths(scale)
        lines.append(f"| {name} | {scale:.3f} | {chosen['vt2']} | {chosen['vt3']} | {spread:.2f} |")
    lines.append("")
    lines.append(f"Each corner is taken against its own mean over temperature. Widths outside 1 to {characterise.WR2_STRETCH:g} "
                 "times the present ones are extrapolated in 1/wr2 and need a new characterisation.")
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

    out = ["", "| generator | sigma MZ mV | sigma core dVSG mV | sigma R2/R1 % | sigma mirror % | sigma VT mV |",
           "|---|---|---|---|---|---|"]
    sigmas = []
    for net, parameters in fits["generators"].items():
        vgs, dvsg, ratio = predictor.generator_terms(net, "tt", 1.2, 27.0)
        z = ratio * dvsg
        thermal = model.thermal_voltage(27.0) * 1.3
        sigma_z = model.pelgrom_sigma(a_n, *area("MZ", parameters))
        sigma_core = math.sqrt(model.pelgrom_sigma(a_p, *area("MP1", parameters)) ** 2 +
                               model.pelgrom_sigma(a_p, *area("MP2", parameters)) ** 2 +
                               2 * model.pelgrom_sigma(a_n, *area("MX1", parameters)) ** 2)
        overdrive = 0.3
        sigma_ratio = math.hypot(model.pelgrom_sigma(a_n, *area("MR1", parameters)),
                                 model.pelgrom_sigma(a_n, *area("MR2", parameters))) / overdrive
        # weak-inversion gm/Id as the upper bound of the mirror current error
        sigma_mirror = math.sqrt(2) * model.pelgrom_sigma(a_p, *area("MM1", parameters)) / thermal
        sigma_vt = math.sqrt(sigma_z ** 2 + (ratio * sigma_core) ** 2 + (ratio * thermal * sigma_mirror) ** 2 +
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
    predictor = Predictor(fits)
    capacitances = design.integrating_caps()
    c1, c2 = capacitances("typ")
    print(f"Generators from {fits['generators_from']}: " +
          ", ".join(f"{net} lcore={p['lcore']} wr2={p['wr2']}" for net, p in fits["generators"].items()))
    print(f"Integrating capacitors read from the cap_cmim instances of the front end: C1 {c1 * 1e15:.0f} fF, C2 {c2 * 1e15:.0f} fF per side at typical.")
    print("Gm = 4 Kn (VT2 + VT3 - 2 Vthn), Kn and Vthn the tangent of the cell's ngspice Gm(VT) at 400 uS.\n")
    for title, lines in (("Cell fit", cell_fit_table(predictor)),
                         ("Generators at 1.2 V", generator_table(predictor)),
                         ("Project corners", rows_table(predictor, design.PROJECT_CORNERS, capacitances)),
                         ("Crossings", rows_table(predictor, design.CROSSINGS, capacitances)),
                         ("Temperature placement", placement(predictor)),
                         ("Mismatch", mismatch_table(predictor, fits))):
        print(f"## {title}\n")
        print("\n".join(lines))
        print()


if __name__ == "__main__":
    main()
