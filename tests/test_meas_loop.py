import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.loop import stability_figures, tian_return_ratio
from meas.wrdata import MeasureError, read_wrdata

DECK = Path(__file__).parent / "cases" / "meas" / "tian_loop.cir"

TWO_PI = 2 * np.pi


# Small-signal CM loop of a CMFB: the integrator node o is sensed at s, the
# error amplifier drives e, and the correction device has its gate at g. In
# the closed loop e and g are one node; the probe cuts between them.

def cmfb_loop(miller=0.0, gate_drain=0.0, sense=False, sign=1.0):
    error_gm, error_g, error_c = 1e-3, 100e-6, 100e-6 / (TWO_PI * 5e6)
    fix_gm, node_g, node_c = 2e-3, 200e-6, 200e-6 / (TWO_PI * 400e6)
    elements = [
        ("y", "e", "0", error_g, error_c),
        ("y", "o", "0", node_g, node_c),
        # error amplifier pushes current into e as its input rises
        ("gm", "e", "s" if sense else "o", -sign * error_gm),
        # correction device pulls current out of o as its gate rises
        ("gm", "o", "g", fix_gm),
    ]
    if sense:
        elements += [("y", "o", "s", 1 / 300e3, 20e-15), ("y", "s", "0", 0.0, 20e-15)]
    if miller:
        elements.append(("y", "e", "o", 0.0, miller))
    if gate_drain:
        elements.append(("y", "g", "o", 0.0, gate_drain))
    return elements


def solve(elements, frequency, sources=(), currents=()):
    """Node voltages and source branch currents; sources are (plus, minus, volts)."""
    nodes = sorted({n for e in elements for n in e[1:3]} - {"0"})
    index = {n: k for k, n in enumerate(nodes)}
    size = len(nodes) + len(sources)
    matrix = np.zeros((size, size), complex)
    rhs = np.zeros(size, complex)
    s = 1j * TWO_PI * frequency

    def at(node):
        return index.get(node)

    for kind, first, second, value, *rest in elements:
        a, b = at(first), at(second)
        if kind == "y":
            y = value + s * rest[0]
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p is not None and q is not None:
                    matrix[p, q] += sign * y
        else:
            if a is not None and b is not None:
                matrix[a, b] += value
    for k, (plus, minus, volts) in enumerate(sources):
        row = len(nodes) + k
        for node, sign in ((plus, 1), (minus, -1)):
            if at(node) is not None:
                matrix[at(node), row] += sign
                matrix[row, at(node)] += sign
        rhs[row] = volts
    for node, amps in currents:
        rhs[at(node)] += amps
    solution = np.linalg.solve(matrix, rhs)
    return {n: solution[index[n]] for n in nodes}, solution[len(nodes):]


def tian_runs(elements, frequencies, plus, minus):
    """Both injections with Vp from plus to minus and the current injected into plus."""
    data = {name: [] for name in ("v1", "i1", "v2", "i2")}
    for frequency in frequencies:
        voltage, branch = solve(elements, frequency, sources=[(plus, minus, 1.0)])
        data["v1"].append(voltage[plus])
        data["i1"].append(branch[0])
        voltage, branch = solve(elements, frequency, sources=[(plus, minus, 0.0)], currents=[(plus, 1.0)])
        data["v2"].append(voltage[plus])
        data["i2"].append(branch[0])
    return {name: np.array(values) for name, values in data.items()}


def join(element):
    """The element with the cut closed, g and e one node."""
    kind, first, second, *rest = element
    return (kind, "e" if first == "g" else first, "e" if second == "g" else second, *rest)


def bode_return_ratio(elements, frequencies):
    """Return ratio of the correction device: its current replaced by a unit source."""
    fix_gm = next(e[3] for e in elements if e[0] == "gm" and e[2] == "g")
    quiet = [join(e) for e in elements if not (e[0] == "gm" and e[2] == "g")]
    ratio = []
    for frequency in frequencies:
        voltage, _ = solve(quiet, frequency, currents=[("o", -1.0)])
        ratio.append(-fix_gm * voltage["e"])
    return np.array(ratio)


def two_port(elements, frequency, first, second):
    """Admittance matrix of the cut, from a unit voltage on each side with the other held."""
    y = np.zeros((2, 2), complex)
    for column, (driven, held) in enumerate(((first, second), (second, first))):
        _, branch = solve(elements, frequency, sources=[(driven, "0", 1.0), (held, "0", 0.0)])
        # SPICE branch current flows into the plus node, so the circuit draws its negative
        y[column, column] = -branch[0]
        y[1 - column, column] = -branch[1]
    return y


def two_port_ratio(elements, frequencies, first, second):
    ratio = []
    for frequency in frequencies:
        y = two_port(elements, frequency, first, second)
        ratio.append((y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1]))
    return np.array(ratio)


FREQUENCIES = np.logspace(3, 10, 701)


def analytic_loop(frequency):
    s = 1j * frequency
    return 100 / ((1 + s / 5e6) * (1 + s / 400e6))


def analytic_margin():
    # |T| = 1 for two real poles is a quadratic in f^2
    p1, p2, gain = 5e6, 400e6, 100
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / p1) + np.arctan(unity / p2))
    return margin, unity


@pytest.mark.parametrize("plus, minus", [("e", "g"), ("g", "e")])
def test_unilateral_loop_known_margin(plus, minus):
    data = tian_runs(cmfb_loop(), FREQUENCIES, plus, minus)
    ratio = tian_return_ratio(**data)
    assert np.allclose(ratio, analytic_loop(FREQUENCIES), rtol=1e-9)

    figures = stability_figures(FREQUENCIES, ratio)
    margin, unity = analytic_margin()
    assert 30 < margin < 60
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["t_dc_db"] == pytest.approx(40, abs=1e-3)


@pytest.mark.parametrize("plus, minus", [("e", "g"), ("g", "e")])
def test_bilateral_loop_matches_bode(plus, minus):
    loop = cmfb_loop(miller=50e-15, sense=True)
    ratio = tian_return_ratio(**tian_runs(loop, FREQUENCIES, plus, minus))
    reference = bode_return_ratio(loop, FREQUENCIES)
    assert np.allclose(ratio, reference, rtol=1e-6)
    # The Miller path moves the margin, so the unilateral answer would not pass here
    assert not np.allclose(reference, analytic_loop(FREQUENCIES), rtol=1e-2)
    assert stability_figures(FREQUENCIES, ratio)["pm_deg"] == pytest.approx(
        stability_figures(FREQUENCIES, reference)["pm_deg"], abs=1e-6)


def test_cut_with_load_on_both_sides_matches_two_port():
    loop = cmfb_loop(miller=50e-15, gate_drain=30e-15, sense=True)
    forward = tian_return_ratio(**tian_runs(loop, FREQUENCIES, "e", "g"))
    backward = tian_return_ratio(**tian_runs(loop, FREQUENCIES, "g", "e"))
    reference = two_port_ratio(loop, FREQUENCIES, "e", "g")
    assert np.allclose(forward, reference, rtol=1e-6)
    assert np.allclose(backward, reference, rtol=1e-6)


def test_one_plus_t_is_uncut_node_admittance_over_self_terms():
    loop = cmfb_loop(miller=50e-15, gate_drain=30e-15, sense=True)
    frequency = 123e6
    ratio = tian_return_ratio(**tian_runs(loop, np.array([frequency]), "e", "g"))[0]
    y = two_port(loop, frequency, "e", "g")
    closed, _ = solve([join(e) for e in loop], frequency, currents=[("e", 1.0)])
    assert 1 / closed["e"] == pytest.approx(y.sum(), rel=1e-9)
    assert 1 + ratio == pytest.approx(y.sum() / (y[0, 0] + y[1, 1]), rel=1e-9)


def test_positive_feedback_fails():
    data = tian_runs(cmfb_loop(sign=-1.0), FREQUENCIES, "e", "g")
    with pytest.raises(MeasureError, match="positive feedback"):
        stability_figures(FREQUENCIES, tian_return_ratio(**data))


def test_loop_gain_below_one_fails():
    frequency = np.logspace(3, 9, 61)
    ratio = 0.5 / (1 + 1j * frequency / 1e6)
    with pytest.raises(MeasureError, match="never crosses 1"):
        stability_figures(frequency, ratio)


def test_loop_gain_never_falls_fails():
    frequency = np.logspace(3, 6, 61)
    ratio = 1e4 / (1 + 1j * frequency / 1e7)
    with pytest.raises(MeasureError, match="never crosses 1"):
        stability_figures(frequency, ratio)


def shaped(frequency, knots_hz, level_db, phase_deg):
    axis = np.log10(knots_hz)
    level = np.interp(np.log10(frequency), axis, level_db)
    phase = np.interp(np.log10(frequency), axis, phase_deg)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, margin, unity_mhz", [
    ((-120, -150), 30, 10 ** 1.5),   # second crossing is the worse
    ((-150, -120), 30, 10 ** 0.5),   # first crossing is the worse
])
def test_worst_of_several_crossings(phases, margin, unity_mhz):
    frequency = np.logspace(5, 9, 401)
    # Three crossings at the middle of each decade from 1 MHz; the third has a wide margin
    knots = [1e5, 1e6, 10 ** 6.5, 1e7, 10 ** 7.5, 1e8, 10 ** 8.5, 1e9]
    level = [20, 20, 0, -20, 0, 20, 0, -20]
    first, second = phases
    phase = [0, -10, first, -135, second, -110, -100, -100]
    figures = stability_figures(frequency, shaped(frequency, knots, level, phase))
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-6)
    assert figures["ugf_mhz"] == pytest.approx(unity_mhz, rel=1e-9)


@pytest.mark.parametrize("name", ["cmfb_forward.txt", "cmfb_backward.txt"])
def test_ngspice_probe_convention(tmp_path, name):
    # The deck wires the probe exactly as the cmfb testbench must
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", str(DECK)], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    record = read_wrdata(tmp_path / name, scale="frequency", min_rows=100)
    ratio = tian_return_ratio(*(record.complex(column) for column in ("v1", "i1", "v2", "i2")))
    assert np.allclose(ratio, analytic_loop(record.scale), rtol=1e-6)

    figures = stability_figures(record.scale, ratio)
    margin, unity = analytic_margin()
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
