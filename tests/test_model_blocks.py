import numpy as np
import pytest

from meas import blocks
from meas.wrdata import MeasureError

FREQUENCY = np.array([1e6, 10e6, 150e6, 1e9])
OMEGA = 2 * np.pi * FREQUENCY


def test_shunt_reads_conductance_and_capacitance():
    admittance = 21e-6 + 1j * OMEGA * 22e-15
    conductance, capacitance = blocks.shunt(FREQUENCY, admittance, 150e6)
    assert conductance == pytest.approx(21e-6, rel=1e-9)
    assert capacitance == pytest.approx(22e-15, rel=1e-3)


def test_series_rc_recovers_both_parts():
    admittance = 1 / (112.5 + 1 / (1j * OMEGA * 591.7e-15))
    resistance, capacitance = blocks.series_rc(FREQUENCY, admittance, 150e6)
    assert resistance == pytest.approx(112.5, rel=1e-3)
    assert capacitance == pytest.approx(591.7e-15, rel=1e-3)


def test_series_rc_rejects_an_inductive_reading():
    with pytest.raises(MeasureError, match="not capacitive"):
        blocks.series_rc(FREQUENCY, 1 / (100 + 1j * OMEGA * 1e-9), 150e6)


def test_twin_pole_matches_the_lag_it_came_from():
    pole = 1.28e9
    response = 400e-6 / (1 + 1j * FREQUENCY / pole) ** 2
    lag = blocks.lag_deg(FREQUENCY, response, 150e6)
    assert lag == pytest.approx(2 * np.degrees(np.arctan(150e6 / pole)), abs=0.05)
    assert blocks.twin_pole(lag, 150e6) == pytest.approx(pole, rel=5e-3)


def test_lag_sign_follows_a_lead():
    response = 1 + 1j * FREQUENCY / 1e9
    assert blocks.lag_deg(FREQUENCY, response, 150e6) < 0
    with pytest.raises(MeasureError, match="cannot come from two poles"):
        blocks.twin_pole(blocks.lag_deg(FREQUENCY, response, 150e6), 150e6)


def test_odd_curve_drops_offset_and_even_terms():
    voltage = np.linspace(-0.4, 0.4, 81)
    current = 3e-6 + 400e-6 * voltage + 50e-6 * voltage ** 2 - 418e-6 * voltage ** 3 - 0.0102 * voltage ** 5
    coefficients = blocks.odd_curve(voltage, current)
    assert coefficients[0] == pytest.approx(400e-6, rel=1e-6)
    assert coefficients[1] == pytest.approx(-418e-6, rel=1e-4)
    assert coefficients[2] == pytest.approx(-0.0102, rel=1e-4)


def test_odd_curve_rejects_a_lopsided_sweep():
    voltage = np.linspace(-0.3, 0.4, 71)
    with pytest.raises(MeasureError, match="not symmetric"):
        blocks.odd_curve(voltage, voltage)


def test_odd_curve_rejects_garbled_points():
    voltage = np.linspace(-0.4, 0.4, 81)
    current = 400e-6 * voltage
    current[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        blocks.odd_curve(voltage, current)
    with pytest.raises(MeasureError, match="differ in length"):
        blocks.odd_curve(voltage, current[:-1])


def follower_fixtures(gm, g0, cgs, cgd, cout, cload=250e-15):
    s = 1j * OMEGA
    gbuf = gm + g0
    gain = (gm + s * cgs) / (gbuf + s * (cgs + cout + cload))
    output = gbuf + s * (cgs + cout)
    feedback = s * cgs
    input_admittance = s * cgd + s * cgs * (1 - gain)
    return [(FREQUENCY, value) for value in (gain, output, feedback, input_admittance)]


def test_follower_recovers_its_parts():
    values = blocks.follower(*follower_fixtures(1.546e-3, 0.092e-3, 79e-15, 12e-15, 60e-15), 1e6)
    assert values["abuf"] == pytest.approx(1.546 / 1.638, rel=1e-4)
    assert values["gbuf"] == pytest.approx(1.638e-3, rel=1e-6)
    assert values["cgs_buf"] == pytest.approx(79e-15, rel=1e-3)
    assert values["cgd_buf"] == pytest.approx(12e-15, rel=2e-3)
    assert values["cout_buf"] == pytest.approx(60e-15, rel=2e-3)


def test_follower_rejects_a_negative_output_conductance():
    fixtures = follower_fixtures(1.546e-3, 0.092e-3, 79e-15, 12e-15, 60e-15)
    fixtures[1] = (FREQUENCY, -fixtures[1][1].real + 1j * fixtures[1][1].imag)
    with pytest.raises(MeasureError, match="not positive"):
        blocks.follower(*fixtures, 1e6)


def test_at_frequency_off_the_sweep_fails():
    with pytest.raises(MeasureError, match="not a point of the sweep"):
        blocks.at_frequency(FREQUENCY, np.ones_like(FREQUENCY), 2e9)
    with pytest.raises(MeasureError, match="not a point of the sweep"):
        blocks.at_frequency(FREQUENCY, np.ones_like(FREQUENCY), 151e6)


def test_error_pct_in_both_orders():
    assert blocks.error_pct(147.87, 148.18) == pytest.approx(0.2092, abs=1e-3)
    assert blocks.error_pct(148.18, 147.87) == pytest.approx(0.2096, abs=1e-3)
    assert blocks.error_pct(119.0, 147.9) > blocks.error_pct(147.9, 147.9)


def test_error_pct_rejects_a_missing_figure():
    with pytest.raises(MeasureError):
        blocks.error_pct(float("nan"), 148.0)
    with pytest.raises(MeasureError):
        blocks.error_pct(148.0, 0)
