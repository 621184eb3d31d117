"""Tone amplitudes from transient records with uneven time steps."""

import numpy as np

from .wrdata import MeasureError

# Method: trapezoid-weighted least squares of DC and the tones on the raw samples over whole periods.

# A record whose fit leaves more than this fraction of the largest tone is not
# a steady tone at the frequencies given (wrong --f0, or still settling).
RESIDUAL_LIMIT = 0.1


def _check_record(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if any(signal.shape != time.shape for signal in signals):
        raise MeasureError("signal and time differ in length")
    if any(not np.all(np.isfinite(signal)) for signal in (time, *signals)):
        raise MeasureError("NaN or infinite sample")
    return time, signals


def whole_periods(time, start, period, min_periods):
    """End of the longest run of whole periods from start that the record holds."""
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    # Allow a hair of rounding so a record ending exactly on a period keeps it
    count = int(np.floor((time[-1] - start) / period + 1e-6))
    if count < min_periods:
        raise MeasureError(
            f"{count} whole periods of {period:.4g} s from {start:.4g} s, at least {min_periods} needed")
    return start + count * period, count


def fit_tones(time, signal, frequencies, start, period, min_periods=2):
    """Complex amplitudes (peak, cosine phase) of each frequency, and the rms residual."""
    time, (signal,) = _check_record(time, signal)
    frequencies = np.asarray(frequencies, dtype=float)
    stop, _ = whole_periods(time, start, period, min_periods)

    inside = (time >= start) & (time <= stop)
    t = time[inside] - start
    x = signal[inside]
    columns = 1 + 2 * frequencies.size
    if t.size < 2 * columns:
        raise MeasureError(f"{t.size} samples in the window, at least {2 * columns} needed")

    largest_step = np.max(np.diff(t))
    if largest_step > 0.25 / frequencies.max():
        raise MeasureError(
            f"time step up to {largest_step:.3g} s, above a quarter period of {frequencies.max():.4g} Hz")

    # Trapezoid weights
    step = np.diff(t)
    weight = np.zeros_like(t)
    weight[:-1] += step / 2
    weight[1:] += step / 2

    basis = [np.ones_like(t)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * t
        basis += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(basis)

    root = np.sqrt(weight)
    coefficients, _, rank, _ = np.linalg.lstsq(basis * root[:, None], x * root, rcond=None)
    if rank < columns:
        raise MeasureError("tones cannot be told apart over this window (singular fit)")

    residual = x - basis @ coefficients
    residual_rms = float(np.sqrt(np.sum(weight * residual ** 2) / np.sum(weight)))
    phasors = coefficients[1::2] - 1j * coefficients[2::2]
    return phasors, residual_rms


def _steady(phasors, residual_rms, name):
    largest = np.max(np.abs(phasors))
    if not largest > 0:
        raise MeasureError(f"{name} carries none of the tones")
    if residual_rms > RESIDUAL_LIMIT * largest:
        raise MeasureError(
            f"{name} fit leaves {residual_rms:.3g} rms against a {largest:.3g} tone: not a steady tone record")


def harmonic_distortion_db(time, signal, fundamental, start, harmonics=5, min_periods=2):
    """20 log10 of the rss of harmonics 2..harmonics over the fundamental."""
    frequencies = fundamental * np.arange(1, harmonics + 1)
    phasors, residual_rms = fit_tones(time, signal, frequencies, start, 1 / fundamental, min_periods)
    _steady(phasors, residual_rms, "output")

    amplitude = np.abs(phasors)
    if not amplitude[0] > 0:
        raise MeasureError("no fundamental in the output")
    distortion = np.sqrt(np.sum(amplitude[1:] ** 2))
    if not distortion > 0:
        raise MeasureError("harmonics fit to exactly zero, THD cannot be given")
    return float(20 * np.log10(distortion / amplitude[0]))


def tone_gains_db(time, output, source, frequencies, start, min_periods=2, min_share=0.01):
    """Output over source amplitude, in dB, at each of several simultaneous tones.

    The window is a whole number of periods of the lowest tone.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    period = 1 / frequencies.min()
    source_phasors, source_residual = fit_tones(time, source, frequencies, start, period, min_periods)
    output_phasors, output_residual = fit_tones(time, output, frequencies, start, period, min_periods)
    _steady(source_phasors, source_residual, "source")
    _steady(output_phasors, output_residual, "output")

    source_amplitude = np.abs(source_phasors)
    for frequency, amplitude in zip(frequencies, source_amplitude):
        if amplitude < min_share * source_amplitude.max():
            raise MeasureError(f"source carries no tone at {frequency:.4g} Hz")
    output_amplitude = np.abs(output_phasors)
    if np.any(output_amplitude <= 0):
        raise MeasureError("output tone fits to exactly zero")
    return [float(value) for value in 20 * np.log10(output_amplitude / source_amplitude)]


def intermodulation_dbc(time, signal, first, second, start, min_periods=2):
    """Third-order intermodulation of two tones, in dB against the weaker tone.

    The larger of the products at 2*first - second and 2*second - first is taken. The window is whole
    periods of the tone spacing, so both tones must be whole multiples of it.
    """
    spacing = abs(second - first)
    if not spacing > 0:
        raise MeasureError("the two tones are at one frequency")
    for frequency in (first, second):
        ratio = frequency / spacing
        if abs(ratio - round(ratio)) > 1e-6:
            raise MeasureError(f"{frequency:.6g} Hz is not a whole multiple of the spacing {spacing:.6g} Hz")
    products = [2 * first - second, 2 * second - first]
    if min(products) <= 0:
        raise MeasureError("a third-order product falls at or below zero frequency")

    phasors, residual_rms = fit_tones(time, signal, [first, second, *products], start, 1 / spacing, min_periods)
    _steady(phasors, residual_rms, "output")
    amplitude = np.abs(phasors)
    tone = min(amplitude[0], amplitude[1])
    if not tone > 0.01 * max(amplitude[0], amplitude[1]):
        raise MeasureError("one of the two tones is missing from the output")
    product = max(amplitude[2], amplitude[3])
    if not product > 0:
        raise MeasureError("third-order products fit to exactly zero, IM3 cannot be given")
    return float(20 * np.log10(product / tone))
