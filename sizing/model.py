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


def generator_vt(vgs, slope_factor, ratio, k, celsius):
    """VT = VGS + (R2/R1) n vt ln k, with ratio the output over core current times R2/R1."""
    return vgs + ratio * slope_factor * thermal_voltage(celsius) * math.log(k)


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
