"""Figures from AC and noise sweeps."""

import numpy as np

from .wrdata import MeasureError


def check_sweep(frequency, count=2):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < count:
        raise MeasureError(f"{frequency.size} frequency points, at least {count} needed")
    if frequency[0] <= 0:
        raise MeasureError("frequency sweep starts at or below zero")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep does not rise strictly")
    return frequency


def decibel(response):
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("response is zero or not finite at some frequency")
    return 20 * np.log10(magnitude)


def log_crossing(frequency, level_db, target_db, index):
    """Frequency between points index and index + 1 where level_db meets target_db (log f, dB)."""
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    first, second = level_db[index], level_db[index + 1]
    fraction = (target_db - first) / (second - first)
    return 10 ** (low + fraction * (high - low))


def lowpass_figures(frequency, response, drop_db=3.0):
    """Cutoff, peaking and low-frequency gain of a low-pass response."""
    frequency = check_sweep(frequency)
    level = decibel(response)
    reference = level[0]
    target = reference - drop_db

    below = np.nonzero(level[1:] <= target)[0]
    if below.size == 0:
        raise MeasureError(
            f"|h| never falls {drop_db:g} dB below its value at {frequency[0]:.4g} Hz "
            f"(lowest is {level.min() - reference:.2f} dB) up to {frequency[-1]:.4g} Hz")
    index = below[0]
    cutoff = log_crossing(frequency, level, target, index)

    return {
        "f3db_mhz": cutoff / 1e6,
        "peak_db": float(level.max() - reference),
        "gain_dc_db": float(reference),
    }


def supply_pct(nominal, others):
    """Largest change from the nominal-supply value, in percent of it."""
    values = np.asarray(others, dtype=float)
    if values.size == 0:
        raise MeasureError("no figures at the other supplies")
    if not np.isfinite(nominal) or nominal <= 0:
        raise MeasureError(f"nominal-supply figure {nominal} is not a positive number")
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise MeasureError("a figure at the other supplies is not a positive number")
    return float(100 * np.max(np.abs(values / nominal - 1)))


def loglog_at(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes."""
    frequency = check_sweep(frequency)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density is zero, negative or not finite")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    value = np.interp(np.log10(at), np.log10(frequency), np.log10(density))
    return float(10 ** value)
