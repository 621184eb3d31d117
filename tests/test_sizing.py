import math

import numpy as np
import pytest

from sizing import characterise, design, model, report, schematic, supply


def test_gm_form():
    # 4 * 500 uA/V2 * (0.33 + 0.33 - 2 * 0.13) = 800 uS
    assert model.gm(500e-6, 0.13, 0.33, 0.33) == pytest.approx(800e-6)
    assert model.gm(500e-6, 0.13, 0.34, 0.32) == pytest.approx(800e-6)
    assert model.gm(500e-6, 0.13, 0.35, 0.33) > model.gm(500e-6, 0.13, 0.33, 0.33)


def test_kn_falls_with_temperature():
    assert model.kn_at(27.0, 400e-6, 1.5) == pytest.approx(400e-6)
    hot = model.kn_at(85.0, 400e-6, 1.5)
    assert hot == pytest.approx(400e-6 * (358.15 / 300.15) ** -1.5)
    assert hot < 400e-6


def linear_table(ga=5.0, gb=2.5, body=0.0):
    """Grid of 1/z for R2 and R2B conductances of ga and gb per um, as characterise would sample it."""
    samples = [(w, b, 1 / (w * ga + b * gb)) for w in (1.0, 2.0, 4.0) for b in (1.0, 3.0)]
    return model.conductance_table(samples) + (body,)


def test_generator_vt():
    # 2 um of R2 at 5 /V and 2 um of R2B at 2.5 /V give 15 per V, so z = 66.7 mV, plus 10 % body effect on MZ
    terms = linear_table(body=0.1)
    assert model.generator_vt(0.25, 2.0, 2.0, terms) == pytest.approx(0.25 + 1.1 / 15.0)
    assert model.generator_vt(0.25, 3.0, 1.0, terms) == pytest.approx(0.25 + 1.1 / 17.5)
    with pytest.raises(ValueError):
        model.generator_vt(0.25, 5.0, 2.0, terms)


def test_output_drop_interpolates_the_table():
    terms = linear_table()
    assert model.output_drop(1.5, 2.0, terms) == pytest.approx(1 / (1.5 * 5.0 + 2.0 * 2.5))
    assert model.output_drop(4.0, 3.0, terms) == pytest.approx(1 / (4.0 * 5.0 + 3.0 * 2.5))
    # swapped conductances give a different drop at unequal widths, in the right direction
    swapped = linear_table(ga=2.5, gb=5.0)
    assert model.output_drop(3.0, 1.0, swapped) > model.output_drop(3.0, 1.0, terms)


def test_conductance_table_rejects_bad_samples():
    with pytest.raises(ValueError):
        model.conductance_table([(1.0, 1.0, 0.05), (2.0, 1.0, 0.04), (1.0, 2.0, 0.03)])
    with pytest.raises(ValueError):
        model.conductance_table([(1.0, 1.0, 0.05), (2.0, 1.0, 0.04), (1.0, 2.0, 0.03), (2.0, 2.0, -0.02)])
    with pytest.raises(ValueError):
        model.conductance_table([(1.0, 1.0, 0.05), (1.0, 2.0, 0.04)])


def test_cutoff():
    # 400 uS over 2 pi sqrt(600 fF * 300 fF) = 150.05 MHz
    assert model.cutoff(400e-6, 600e-15, 300e-15) == pytest.approx(150.05e6, rel=1e-3)
    assert model.cutoff(400e-6, 300e-15, 600e-15) == pytest.approx(150.05e6, rel=1e-3)
    with pytest.raises(ValueError):
        model.cutoff(400e-6, 0.0, 300e-15)


def test_mim_capacitance():
    # 19.8 um square: 588.06 fF of area and 3.168 fF of perimeter
    assert model.mim_capacitance(19.8e-6, 19.8e-6, 1.5e-3) == pytest.approx(591.228e-15, rel=1e-6)


def test_cm_window():
    low, high = model.cm_window(0.40, 0.12, 1.08, 0.15)
    assert low == pytest.approx(0.57)
    assert high == pytest.approx(0.83)


def test_slope_and_offset_limit():
    # 8 * 450 uA/V2 / 400 uS = 9 per V = 0.9 % per mV; 2 % allows 2.22 mV
    slope = model.gm_slope_percent_per_mv(450e-6, 400e-6)
    assert slope == pytest.approx(0.9)
    assert model.offset_limit_mv(2.0, slope) == pytest.approx(2.2222, rel=1e-4)
    with pytest.raises(ValueError):
        model.offset_limit_mv(2.0, -0.9)


def test_pelgrom():
    assert model.pelgrom_sigma(4e-3, 4.0, 1.0) == pytest.approx(2e-3)
    assert model.pelgrom_sigma(4e-3, 1.0, 4.0) == pytest.approx(2e-3)


def test_minimax_scale_picks_the_middle():
    best, worst = model.minimax_scale(lambda scale: np.array([scale - 1.0, 1.2 - scale]), 0.5, 1.5, 101)
    assert best == pytest.approx(1.1)
    assert worst == pytest.approx(0.1, abs=1e-9)


def test_local_fit_recovers_a_line():
    vt = [0.28 + 0.02 * index for index in range(8)]
    entry = {"vt": vt, "gm": [8 * 450e-6 * (v - 0.21) for v in vt]}
    kn, vth = characterise.local_fit(entry)
    assert kn == pytest.approx(450e-6)
    assert vth == pytest.approx(0.21)


def test_local_fit_ignores_points_past_the_peak():
    vt = [0.28, 0.30, 0.32, 0.34, 0.36, 0.38]
    gm = [200e-6, 300e-6, 400e-6, 500e-6, 450e-6, 400e-6]
    kn, _ = characterise.local_fit({"vt": vt, "gm": gm})
    assert kn == pytest.approx(5e-3 / 8)


def test_local_fit_rejects_falling_sweep():
    with pytest.raises(ValueError):
        characterise.local_fit({"vt": [0.3, 0.32, 0.34, 0.36], "gm": [5e-4, 4e-4, 3e-4, 2e-4]})


def test_junctions_match_the_kit():
    assert schematic.junctions(2.0, 1) == pytest.approx((0.68, 0.68, 4.68, 4.68))
    assert schematic.junctions(8.0, 2) == pytest.approx((2.72, 1.52, 17.36, 8.76))


def test_to_metres():
    assert schematic.to_metres("0.5u") == pytest.approx(0.5e-6)
    assert schematic.to_metres("12u") == pytest.approx(12e-6)
    with pytest.raises(ValueError):
        schematic.to_metres("wide")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematic.read_mos(tmp_path / "jamgm_gm.sch")


def test_schematic_without_mos_fails(tmp_path):
    path = tmp_path / "empty.sch"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\n")
    with pytest.raises(ValueError):
        schematic.read_mos(path)


def test_sizes_read_back_from_the_drawing(tmp_path):
    path = tmp_path / "jamgm_ptcbvg.sch"
    path.write_text(schematic.draw())
    devices = schematic.read_mos(path)
    assert set(devices) == {row[0] for row in schematic.DEVICES}
    assert schematic.size(devices, "MR2", "w") == pytest.approx(schematic.to_metres(schematic.PARAMETERS["wr2"]))
    assert schematic.size(devices, "MR2B", "w", {"wrb": "3.5u"}) == pytest.approx(3.5e-6)
    assert schematic.size(devices, "MR2B", "w", {"wr2": "3.5u"}) == pytest.approx(
        schematic.to_metres(schematic.PARAMETERS["wrb"]))


def test_drawing_places_the_kit_devices():
    text = schematic.draw()
    assert "{sg13g2_pr/npn13G2.sym}" in text
    assert "{sg13g2_pr/cap_cmim.sym}" in text
    assert "{sg13g2_pr/rhigh.sym}" in text
    assert text.count("lab=vb}") >= 3


def test_instances():
    defaults = {"wr2": "1u", "wrb": "4u"}
    text = ("Xgen2 avdd vss en_a vt2 nbias jamgm_ptcbvg\n"
            "Xgen3 avdd vss en_a vt3 nbias jamgm_ptcbvg wrb=5u\n"
            "Xgm1 avdd vss inp inn n1p n1n vt2 vt3 jamgm_gm\n")
    found = design.instances(text, defaults)
    assert found == {"vt2": {"wr2": "1u", "wrb": "4u"}, "vt3": {"wr2": "1u", "wrb": "5u"}}
    with pytest.raises(ValueError):
        design.instances("Xg avdd vss en_a vt2 nbias jamgm_ptcbvg lcore=2u\n", defaults)


class FlatPredictor:
    """Stand-in for report.Predictor: one output table everywhere and a cell with Gm = 8 Kn (VT - Vthn)."""

    def __init__(self, vgs, ga, gb, kn=450e-6, vthn=0.2):
        self.vgs, self.terms, self.kn_value, self.vthn_value = vgs, linear_table(ga, gb), kn, vthn

    def generator_terms(self, corner, supply, celsius):
        return self.vgs, self.terms, 0.08

    def curve(self, corner, supply, celsius):
        vt = np.linspace(0.2, 0.5, 31)
        return vt, 8 * self.kn_value * (vt - self.vthn_value)

    def peak(self, corner, supply, celsius):
        return 1e-3


def test_place_finds_widths_for_the_target():
    # 400 uS at 450 uA/V2 needs VT - Vthn = 111.1 mV; VGS 0.25 V and Vthn 0.2 V leave 61.1 mV for z,
    # that is 16.36 per V, which 2 um of R2 at 5 /V and 2.545 um of R2B at 2.5 /V give
    script = FlatPredictor(0.25, 5.0, 2.5)
    worst, first, second = report.place(script, grid=np.arange(1.0, 3.01, 0.125))
    assert worst < 5e-3
    vt = [model.generator_vt(0.25, *widths, script.terms) for widths in (first, second)]
    assert 8 * 450e-6 * (sum(vt) / 2 - 0.2) == pytest.approx(400e-6, rel=5e-3)


def test_place_reports_a_miss_it_cannot_close():
    # with VGS already above the target no width helps, and the error says so
    script = FlatPredictor(0.35, 5.0, 5.0)
    worst, _first, _second = report.place(script, grid=np.array([1.0, 2.0, 3.0]))
    assert worst > 0.3


def test_integrating_caps_from_text():
    text = ("XC1P t1p vss cap_cmim w=20u l=20u m=1\nXC1N t1n vss cap_cmim w=20u l=20u m=1\n"
            "XC2P t2p vss cap_cmim w=14u l=14u m=1\nXC2N t2n vss cap_cmim w=14u l=14u m=1\n")
    capacitances = design.integrating_caps(text)
    c1, c2 = capacitances("typ")
    assert c1 == pytest.approx(600e-15 + 3.2e-15)
    assert c2 == pytest.approx(294e-15 + 2.24e-15)
    assert capacitances("wcs")[0] > c1 > capacitances("bcs")[0]


def test_integrating_caps_missing_instance_fails():
    with pytest.raises(ValueError):
        design.integrating_caps("XC1P t1p vss cap_cmim w=20u l=20u m=1\n")


def test_supply_spread():
    half, percent = supply.spread([2.45e-6, 2.50e-6, 2.55e-6])
    assert half == pytest.approx(0.05e-6)
    assert percent == pytest.approx(2.0)
    assert supply.spread([2.55e-6, 2.50e-6, 2.45e-6]) == pytest.approx((0.05e-6, 2.0))
    with pytest.raises(ValueError):
        supply.spread([2.5e-6, 2.5e-6])


def test_with_widths_sets_both_generators():
    text = ("Xgen2 avdd vss en_a vt2 nbias jamgm_ptcbvg wr2=1.5u wrb=3.25u\n"
            "Xgen3 avdd vss en_a vt3 nbias jamgm_ptcbvg\n"
            "Xgm1 avdd vss inp inn n1p n1n vt2 vt3 jamgm_gm\n")
    written = design.with_widths(text, {"vt2": (4.0, 0.5), "vt3": (2.25, 7.0)})
    found = design.instances(written, {"wr2": "1u", "wrb": "1u"})
    assert found == {"vt2": {"wr2": "4u", "wrb": "0.5u"}, "vt3": {"wr2": "2.25u", "wrb": "7u"}}
    assert "Xgm1 avdd vss inp inn n1p n1n vt2 vt3 jamgm_gm\n" in written


def test_with_widths_needs_both_generators():
    with pytest.raises(ValueError):
        design.with_widths("Xgen2 avdd vss en_a vt2 nbias jamgm_ptcbvg\n", {"vt2": (1.0, 1.0), "vt3": (1.0, 1.0)})


def test_output_diode_fingers(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"mz_fingers": 48}')
    assert schematic.output_diode_fingers(path) == 48
    path.write_text('{"mz_fingers": 4.5}')
    with pytest.raises(ValueError):
        schematic.output_diode_fingers(path)
    with pytest.raises(FileNotFoundError):
        schematic.output_diode_fingers(tmp_path / "missing.json")


def test_output_diode_follows_the_sizes_file():
    fingers = schematic.output_diode_fingers()
    row = next(row for row in schematic.device_table() if row[0] == "MZ")
    assert row[8] == fingers
    assert schematic.to_metres(row[6]) == pytest.approx(schematic.MZ_FINGER * fingers * 1e-6)


def test_every_finger_at_most_10_um():
    for name, _kind, _d, _g, _s, _b, w, _l, ng, _reason in schematic.device_table():
        width = schematic.to_metres(schematic.PARAMETERS.get(w, w)) * 1e6
        assert width / ng <= 10.0, name
    assert max(max(pair) for pair in characterise.WIDTH_SAMPLES) <= 10.0
