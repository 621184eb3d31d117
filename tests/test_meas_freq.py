import numpy as np
import pytest

from meas.freq import lowpass_figures, loglog_at, supply_pct
from meas.wrdata import MeasureError


def second_order(frequency, cutoff, quality, gain=1.0):
    s = 1j * frequency / cutoff
    return gain / (1 + s / quality + s * s)


def piecewise_db(frequency, knots_hz, knots_db):
    return np.interp(np.log10(frequency), np.log10(knots_hz), knots_db)


def test_butterworth_cutoff():
    frequency = np.logspace(6, 10, 801)
    figures = lowpass_figures(frequency, second_order(frequency, 150e6, 1 / np.sqrt(2), gain=0.8))

    # |H|^2 = 1 / (1 + (f/fc)^4) meets -3.000 dB just below fc
    expected = 150 * (10 ** 0.3 - 1) ** 0.25
    assert figures["f3db_mhz"] == pytest.approx(expected, rel=1e-4)
    assert figures["peak_db"] == pytest.approx(0, abs=1e-6)
    assert figures["gain_dc_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-4)


def test_peaking_and_its_cutoff():
    frequency = np.logspace(6, 10, 801)
    quality = 1.0
    figures = lowpass_figures(frequency, second_order(frequency, 150e6, quality))

    peak = quality / np.sqrt(1 - 1 / (4 * quality ** 2))
    assert figures["peak_db"] == pytest.approx(20 * np.log10(peak), abs=2e-3)

    # Solve |H| = 10^(-3/20) for Q = 1: x^2 - x - (10^0.3 - 1) = 0 in x = (f/fc)^2
    x = (1 + np.sqrt(1 + 4 * (10 ** 0.3 - 1))) / 2
    assert figures["f3db_mhz"] == pytest.approx(150 * np.sqrt(x), rel=2e-4)


def test_first_crossing_is_taken():
    frequency = np.logspace(7, 10, 301)
    level = piecewise_db(frequency, [1e7, 1e8, 10 ** 8.3, 1e9, 1e10], [0, -4, 1, -20, -60])
    figures = lowpass_figures(frequency, 10 ** (level / 20))

    # -3 dB on the first falling segment: 3/4 of the way from 10 to 100 MHz in log f
    assert figures["f3db_mhz"] == pytest.approx(10 ** 1.75, rel=1e-9)
    assert figures["peak_db"] == pytest.approx(1.0, abs=1e-9)


def test_reference_is_lowest_frequency():
    frequency = np.logspace(7, 10, 301)
    level = piecewise_db(frequency, [1e7, 1e9, 1e10], [-6, -10, -30])
    figures = lowpass_figures(frequency, 10 ** (level / 20))
    assert figures["gain_dc_db"] == pytest.approx(-6, abs=1e-9)
    assert figures["f3db_mhz"] == pytest.approx(10 ** (7 + 3 * 2 / 4 - 6), rel=1e-9)


def test_no_crossing_fails():
    frequency = np.logspace(6, 8, 41)
    with pytest.raises(MeasureError, match="never falls"):
        lowpass_figures(frequency, second_order(frequency, 1e9, 0.7))


def test_bad_sweeps_fail():
    with pytest.raises(MeasureError, match="rise strictly"):
        lowpass_figures([1e6, 1e6, 1e7], [1, 0.5, 0.1])
    with pytest.raises(MeasureError, match="at or below zero"):
        lowpass_figures([0, 1e6, 1e7], [1, 0.5, 0.1])
    with pytest.raises(MeasureError, match="zero"):
        lowpass_figures([1e5, 1e6, 1e7], [1, 0, 0.1])


def test_noise_power_law():
    frequency = np.logspace(4, 9, 26)
    density = 40e-9 * (frequency / 1e6) ** -0.3
    assert loglog_at(frequency, density, 10e6) == pytest.approx(40e-9 * 10 ** -0.3, rel=1e-9)
    assert loglog_at(frequency, density, 3.3e6) == pytest.approx(40e-9 * 3.3 ** -0.3, rel=1e-9)


def test_noise_between_unequal_points():
    frequency = np.array([1e6, 4e6, 16e6, 64e6])
    density = np.array([100e-9, 80e-9, 20e-9, 10e-9])
    # 10 MHz sits at log4(10/4) = 0.661 of the way from 4 to 16 MHz
    fraction = np.log10(10 / 4) / np.log10(4)
    expected = 10 ** (np.log10(80e-9) + fraction * (np.log10(20e-9) - np.log10(80e-9)))
    assert loglog_at(frequency, density, 10e6) == pytest.approx(expected, rel=1e-12)


def test_noise_outside_sweep_or_bad_fails():
    frequency = np.logspace(4, 6, 11)
    with pytest.raises(MeasureError, match="outside the sweep"):
        loglog_at(frequency, np.full(11, 1e-8), 10e6)
    with pytest.raises(MeasureError, match="zero, negative"):
        loglog_at([1e6, 1e7, 1e8], [1e-8, 0, 1e-8], 10e6)


def test_supply_pct_low_side_worst():
    # 144 MHz is 4 % under 150, 153 MHz only 2 % over
    assert supply_pct(150, [144, 153]) == pytest.approx(4.0, rel=1e-12)
    assert supply_pct(150, [153, 144]) == pytest.approx(4.0, rel=1e-12)


def test_supply_pct_high_side_worst():
    assert supply_pct(150, [147, 159]) == pytest.approx(6.0, rel=1e-12)
    assert supply_pct(150, [159, 147]) == pytest.approx(6.0, rel=1e-12)


def test_supply_pct_bad_input_fails():
    with pytest.raises(MeasureError, match="nominal"):
        supply_pct(0, [144, 153])
    with pytest.raises(MeasureError, match="nominal"):
        supply_pct(float("nan"), [144, 153])
    with pytest.raises(MeasureError, match="other supplies is not"):
        supply_pct(150, [144, float("inf")])
    with pytest.raises(MeasureError, match="no figures"):
        supply_pct(150, [])
