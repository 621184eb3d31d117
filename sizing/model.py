"""Pure functions of the sizing script: Gm, generator VT, cutoff, CM window and mismatch."""

import math

import numpy as np

T_ZERO = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5
MIM_PERIMETER = 40e-12  # F/m, cmim_core CJSW


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + T_ZERO)


def gm(kn, vthn, vt2, vt3):
    """Gm = 4 Kn (VT2 + VT3 - 2 Vthn)."""
    return 4.0 * kn * (vt2 + vt3 - 2.0 * vthn)


def kn_at(celsius, kn27, alpha):
    """Kn scaled as (T/300 K)^-alpha."""
    return kn27 * ((celsius + T_ZERO) / (27.0 + T_ZERO)) ** (-alpha)


def vthn_at(celsius, coefficients):
    """Vthn as a quadratic in (T - 27 C); coefficients are constant, slope, curvature."""
    x = celsius - 27.0
    return coefficients[0] + coefficients[1] * x + coefficients[2] * x * x


def conductance_table(samples):
    """Axes and table of 1/z from (wr2 um, wrb um, z V) samples on a full rectangular grid of widths.

    z is the drop across R2 and R2B in parallel at the output current, so 1/z is their conductance per amp
    of output. It is nearly linear in both widths, which makes it the quantity to interpolate.
    """
    samples = list(samples)
    first = sorted({float(wr2) for wr2, _wrb, _z in samples})
    second = sorted({float(wrb) for _wr2, wrb, _z in samples})
    if len(first) < 2 or len(second) < 2:
        raise ValueError("need at least two widths of each resistor")
    table = np.full((len(first), len(second)), np.nan)
    for wr2, wrb, z in samples:
        if z <= 0:
            raise ValueError(f"drop {z} at wr2={wr2} wrb={wrb} is not positive")
        table[first.index(float(wr2)), second.index(float(wrb))] = 1.0 / z
    if np.isnan(table).any():
        raise ValueError("width samples do not fill the grid")
    return np.array(first), np.array(second), table


def output_drop(wr2, wrb, axes_and_table):
    """z at widths inside the sampled grid, bilinear in 1/z."""
    first, second, table = axes_and_table[:3]
    if not (first[0] <= wr2 <= first[-1] and second[0] <= wrb <= second[-1]):
        raise ValueError(f"wr2={wr2}, wrb={wrb} outside the sampled widths")
    i = min(int(np.searchsorted(first, wr2, side="right")) - 1, len(first) - 2)
    j = min(int(np.searchsorted(second, wrb, side="right")) - 1, len(second) - 2)
    u = (wr2 - first[i]) / (first[i + 1] - first[i])
    v = (wrb - second[j]) / (second[j + 1] - second[j])
    conductance = ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j] +
                   (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])
    return 1.0 / conductance


def generator_vt(vgs, wr2, wrb, terms):
    """VT = VGS(MZ) + z, with z the drop across R2 (wr2 um) in parallel with R2B (wrb um).

    terms is (wr2 axis, wrb axis, 1/z table, body), and VGS(MZ) grows by body times z because its source
    sits on z.
    """
    z = output_drop(wr2, wrb, terms)
    return vgs + (1.0 + terms[3]) * z


def cutoff(gm_value, c1, c2):
    """f0 in Hz of the two-integrator loop, w0 = Gm / sqrt(C1 C2)."""
    if c1 <= 0 or c2 <= 0:
        raise ValueError("capacitances must be positive")
    return gm_value / (2.0 * math.pi * math.sqrt(c1 * c2))


def mim_capacitance(width, length, area_density):
    """cap_cmim value in F from w and l in m, area term plus the fixed perimeter term."""
    return area_density * width * length + MIM_PERIMETER * 2.0 * (width + length)


def cm_window(vgs_input, vdsat_tail, avdd, vdsat_output):
    """Node CM window (lower, upper) in V."""
    lower = vgs_input + vdsat_tail + 0.050
    upper = avdd - vdsat_output - 0.100
    return lower, upper


def gm_slope_percent_per_mv(kn, gm_value):
    """dGm/dVT in percent per mV for an error common to vt2 and vt3."""
    return 8.0 * kn / gm_value * 1e-3 * 100.0


def offset_limit_mv(allowance_percent, slope_percent_per_mv):
    """Largest common VT offset in mV that keeps Gm inside the allowance."""
    if slope_percent_per_mv <= 0:
        raise ValueError("slope must be positive")
    return allowance_percent / slope_percent_per_mv


def pelgrom_sigma(a_vt, width_um, length_um):
    """Threshold sigma of one device in V, with a_vt in V um."""
    return a_vt / math.sqrt(width_um * length_um)


def minimax_scale(error_of_scale, low, high, points=401):
    """Scale in [low, high] that minimises the largest absolute error, searched on a grid."""
    scales = np.linspace(low, high, points)
    worst = [float(np.max(np.abs(error_of_scale(scale)))) for scale in scales]
    best = int(np.argmin(worst))
    return float(scales[best]), worst[best]
