import math

import numpy as np
import pytest

from sizing import characterise, design, model, schematic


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


def test_generator_vt():
    # 1.5 * 25.85 mV * ln 8 = 80.6 mV, times 0.75 = 60.5 mV over 0.265 V
    vt = model.generator_vt(0.265, 1.5, 0.75, 8, 26.85)
    assert vt == pytest.approx(0.265 + 0.75 * 1.5 * 0.025852 * math.log(8), abs=2e-5)
    assert model.generator_vt(0.265, 1.5, 0.75, 8, 85.0) > vt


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
    assert schematic.size(devices, "MP1", "l", {"lcore": "0.6u"}) == pytest.approx(0.6e-6)


def test_instances():
    text = ("Xgen2 avdd vss en_a vt2 nbias jamgm_ptcbvg\n"
            "Xgen3 avdd vss en_a vt3 nbias jamgm_ptcbvg lcore=0.6u\n"
            "Xgm1 avdd vss inp inn n1p n1n vt2 vt3 jamgm_gm\n")
    found = design.instances(text, {"lcore": "0.5u", "wr2": "9u"})
    assert found == {"vt2": {"lcore": "0.5u", "wr2": "9u"}, "vt3": {"lcore": "0.6u", "wr2": "9u"}}
    with pytest.raises(ValueError):
        design.instances("Xg avdd vss en_a vt2 nbias jamgm_ptcbvg lr=2u\n", {"lcore": "0.5u", "wr2": "9u"})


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
