"""Small-signal and curvature figures of single blocks, for the filter model's parameters."""

import numpy as np

from .freq import check_sweep
from .wrdata import MeasureError


def at_frequency(frequency, values, at):
    """A complex response at one frequency of the sweep. No interpolation: an admittance that rises
    with frequency would be misread between points."""
    frequency = check_sweep(frequency, count=1)
    values = np.asarray(values)
    if values.shape != frequency.shape:
        raise MeasureError("response and frequency differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasureError("response is not finite at some frequency")
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise MeasureError(f"{at:.4g} Hz is not a point of the sweep")
    return complex(values[index])


def shunt(frequency, admittance, at):
    """Conductance and capacitance of a shunt admittance G + jwC."""
    value = at_frequency(frequency, admittance, at)
    return value.real, value.imag / (2 * np.pi * at)


def series_rc(frequency, admittance, at):
    """Resistance and capacitance of an R in series with a C, from the admittance into the R."""
    value = at_frequency(frequency, admittance, at)
    if value == 0:
        raise MeasureError(f"no admittance at {at:.4g} Hz")
    impedance = 1 / value
    if not impedance.imag < 0:
        raise MeasureError(f"impedance at {at:.4g} Hz is not capacitive ({impedance:.4g} ohm)")
    if impedance.real < 0:
        raise MeasureError(f"negative series resistance at {at:.4g} Hz ({impedance.real:.4g} ohm)")
    return impedance.real, -1 / (2 * np.pi * at * impedance.imag)


def lag_deg(frequency, response, at):
    """Phase lag of a response whose phase is near zero at low frequency, in degrees."""
    value = at_frequency(frequency, response, at)
    if value == 0:
        raise MeasureError(f"response is zero at {at:.4g} Hz")
    return float(-np.degrees(np.angle(value)))


def twin_pole(lag, at):
    """Frequency of each of two equal poles that together lag by lag degrees at frequency at."""
    if not 0 < lag < 180:
        raise MeasureError(f"a lag of {lag:.4g} degrees at {at:.4g} Hz cannot come from two poles")
    return at / np.tan(np.radians(lag / 2))


def odd_curve(voltage, current, order=7):
    """Coefficients g1, g3, ... of the odd part of a transfer curve i(v), over a sweep symmetric about 0.

    The odd part (i(v) - i(-v)) / 2 drops the offset and every even term, and a least-squares fit of
    odd powers up to order follows it.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape:
        raise MeasureError("current and voltage differ in length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasureError("NaN or infinite point in the transfer curve")
    if order < 1 or order % 2 == 0:
        raise MeasureError(f"order {order} is not odd")
    count = (order + 1) // 2
    if voltage.size < 2 * count + 1:
        raise MeasureError(f"{voltage.size} points, at least {2 * count + 1} needed for order {order}")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("sweep voltage does not rise strictly")
    span = max(abs(voltage[0]), abs(voltage[-1]))
    if not np.allclose(voltage, -voltage[::-1], atol=1e-9 * span):
        raise MeasureError("sweep is not symmetric about zero")

    odd = (current - current[::-1]) / 2
    powers = np.arange(1, order + 1, 2)
    scaled = voltage / span
    basis = scaled[:, None] ** powers[None, :]
    coefficients, _, rank, _ = np.linalg.lstsq(basis, odd, rcond=None)
    if rank < count:
        raise MeasureError("transfer curve fit is singular")
    return coefficients / span ** powers


def follower(gain, output, feedback, input_admittance, at):
    """Source follower per side from three fixtures, each a (frequency, response) pair.

    gain: output over input with the load on. output: admittance into the output with the input held.
    feedback: current out of the held input over the output voltage. input_admittance: into the input
    with the load on. Returns abuf, gbuf, cgs, cgd and the output's own capacitance to ground.
    """
    low = at_frequency(*gain, at)
    abuf = abs(low)
    if not 0 < abuf < 1.5:
        raise MeasureError(f"follower gain {abuf:.4g} at {at:.4g} Hz is not a follower's")
    gbuf, output_c = shunt(*output, at)
    if not gbuf > 0:
        raise MeasureError(f"follower output conductance {gbuf:.4g} S is not positive")
    _, cgs = shunt(*feedback, at)
    _, input_c = shunt(*input_admittance, at)
    cgd = input_c - cgs * (1 - abuf)
    cout = output_c - cgs
    for name, value in (("cgs", cgs), ("cgd", cgd), ("output capacitance", cout)):
        if value < 0:
            raise MeasureError(f"follower {name} comes out negative ({value:.4g} F)")
    return {"abuf": abuf, "gbuf": gbuf, "cgs_buf": cgs, "cgd_buf": cgd, "cout_buf": cout}


def error_pct(value, reference):
    """Absolute error of value against reference, in percent of the reference."""
    if not (np.isfinite(value) and np.isfinite(reference)) or reference == 0:
        raise MeasureError(f"cannot compare {value!r} with {reference!r}")
    return float(abs(value - reference) / abs(reference) * 100)
