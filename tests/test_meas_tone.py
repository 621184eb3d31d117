import numpy as np
import pytest

from meas.tone import fit_tones, harmonic_distortion_db, intermodulation_dbc, tone_gains_db
from meas.wrdata import MeasureError

F0 = 10e6


def uneven_grid(stop, shortest, longest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(2 * stop / (shortest + longest)) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def distorted(time, amplitudes, phases, offset=0.3):
    signal = np.full_like(time, offset)
    for order, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        signal += amplitude * np.cos(2 * np.pi * order * F0 * time + phase)
    return signal


# Harmonics 1 to 7; the 7th is the largest and must stay out of the figure
AMPLITUDES = [0.1, 1e-3, 2e-3, 0, 0.5e-3, 0, 3e-3]
PHASES = [0.3, 1.0, -0.5, 0, 2.0, 0, 0.2]


def expected_db(amplitudes):
    return 20 * np.log10(np.sqrt(np.sum(np.square(amplitudes[1:5]))) / amplitudes[0])


def test_thd_on_uneven_steps():
    time = uneven_grid(1e-6, 20e-12, 400e-12, seed=1)
    signal = distorted(time, AMPLITUDES, PHASES)
    # A start-up tail that has died out by the start of the window
    signal += 0.05 * np.exp(-time / 20e-9)
    value = harmonic_distortion_db(time, signal, F0, start=317e-9)
    assert value == pytest.approx(expected_db(AMPLITUDES), abs=0.02)
    assert value == pytest.approx(-32.80, abs=0.01)


def test_thd_follows_each_harmonic():
    time = uneven_grid(600e-9, 20e-12, 300e-12, seed=2)
    for order in (2, 3, 4, 5):
        amplitudes = [0.1, 0, 0, 0, 0]
        amplitudes[order - 1] = 2e-3
        value = harmonic_distortion_db(time, distorted(time, amplitudes, [0.1] * 5), F0, start=100e-9)
        assert value == pytest.approx(20 * np.log10(0.02), abs=0.01)


def test_fit_recovers_amplitude_and_phase():
    time = uneven_grid(500e-9, 10e-12, 500e-12, seed=3)
    signal = 0.2 * np.cos(2 * np.pi * F0 * time - 0.7) + 0.01
    phasors, residual = fit_tones(time, signal, [F0], start=50e-9, period=1 / F0)
    # Phases refer to the start of the window
    assert abs(phasors[0]) == pytest.approx(0.2, rel=1e-6)
    assert np.angle(phasors[0]) == pytest.approx(2 * np.pi * F0 * 50e-9 - 0.7, abs=1e-6)
    assert residual < 1e-6


def test_thd_too_few_periods_fails():
    time = uneven_grid(1e-6, 20e-12, 400e-12, seed=4)
    with pytest.raises(MeasureError, match="whole periods"):
        harmonic_distortion_db(time, distorted(time, AMPLITUDES, PHASES), F0, start=880e-9)


def test_thd_start_outside_record_fails():
    time = uneven_grid(1e-6, 20e-12, 400e-12, seed=4)
    with pytest.raises(MeasureError, match="outside the record"):
        harmonic_distortion_db(time, distorted(time, AMPLITUDES, PHASES), F0, start=2e-6)


def test_thd_coarse_steps_fail():
    time = np.linspace(0, 1e-6, 120)
    with pytest.raises(MeasureError, match="quarter period"):
        harmonic_distortion_db(time, distorted(time, AMPLITUDES, PHASES), F0, start=100e-9)


def test_thd_wrong_fundamental_fails():
    time = uneven_grid(1e-6, 20e-12, 400e-12, seed=5)
    with pytest.raises(MeasureError, match="not a steady tone"):
        harmonic_distortion_db(time, distorted(time, AMPLITUDES, PHASES), 13e6, start=100e-9)


def test_thd_flat_signal_fails():
    time = uneven_grid(1e-6, 20e-12, 400e-12, seed=6)
    with pytest.raises(MeasureError):
        harmonic_distortion_db(time, np.full_like(time, 0.3), F0, start=100e-9)


def test_thd_nan_fails():
    time = uneven_grid(1e-6, 20e-12, 400e-12, seed=7)
    signal = distorted(time, AMPLITUDES, PHASES)
    signal[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        harmonic_distortion_db(time, signal, F0, start=100e-9)


F1, F2 = 10e6, 450e6


def two_tone(time, first, second):
    (a1, p1), (a2, p2) = first, second
    return a1 * np.cos(2 * np.pi * F1 * time + p1) + a2 * np.cos(2 * np.pi * F2 * time + p2)


@pytest.mark.parametrize("gain_f1, gain_f2", [(-1.0, -20.0), (-20.0, -1.0), (3.0, -35.0)])
def test_tone_gains(gain_f1, gain_f2):
    time = uneven_grid(500e-9, 10e-12, 100e-12, seed=8)
    source = two_tone(time, (0.1, 0.0), (0.05, 0.4)) + 0.6
    output = two_tone(time, (0.1 * 10 ** (gain_f1 / 20), -0.3), (0.05 * 10 ** (gain_f2 / 20), -2.5)) + 0.33
    gain, attenuation = tone_gains_db(time, output, source, [F1, F2], start=100e-9)
    assert gain == pytest.approx(gain_f1, abs=0.01)
    assert attenuation == pytest.approx(gain_f2, abs=0.01)


def test_tone_gains_missing_source_tone_fails():
    time = uneven_grid(500e-9, 10e-12, 100e-12, seed=9)
    source = two_tone(time, (0.1, 0.0), (0.0, 0.0))
    output = two_tone(time, (0.09, 0.0), (0.005, 0.0))
    with pytest.raises(MeasureError, match="no tone at 4.5e\\+08"):
        tone_gains_db(time, output, source, [F1, F2], start=100e-9)


def two_tone_intermod(time, first, second, tone, products):
    low, high = products
    signal = 0.2 + tone * (np.cos(2 * np.pi * first * time) + 0.8 * np.cos(2 * np.pi * second * time + 0.4))
    signal += low * np.cos(2 * np.pi * (2 * first - second) * time + 1.0)
    signal += high * np.cos(2 * np.pi * (2 * second - first) * time - 0.7)
    return signal


@pytest.mark.parametrize("products", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_intermodulation_takes_the_larger_product(products):
    time = uneven_grid(900e-9, 20e-12, 60e-12, seed=11)
    signal = two_tone_intermod(time, 140e6, 145e6, 0.05, products)
    value = intermodulation_dbc(time, signal, 140e6, 145e6, start=100e-9)
    # against the weaker tone, 0.8 of 0.05
    assert value == pytest.approx(20 * np.log10(3e-4 / 0.04), abs=0.02)


def test_intermodulation_needs_tones_on_the_spacing_grid():
    time = uneven_grid(900e-9, 20e-12, 60e-12, seed=12)
    signal = two_tone_intermod(time, 140e6, 145e6, 0.05, (1e-4, 1e-4))
    with pytest.raises(MeasureError, match="whole multiple"):
        intermodulation_dbc(time, signal, 140e6, 143e6 + 1.7e6, start=100e-9)


def test_intermodulation_missing_tone_fails():
    time = uneven_grid(900e-9, 20e-12, 60e-12, seed=13)
    signal = 0.05 * np.cos(2 * np.pi * 140e6 * time)
    with pytest.raises(MeasureError, match="missing"):
        intermodulation_dbc(time, signal, 140e6, 145e6, start=100e-9)
