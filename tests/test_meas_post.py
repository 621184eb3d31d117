import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.wrdata import write_wrdata
from test_meas_loop import FREQUENCIES, analytic_margin, cmfb_loop, tian_runs
from test_meas_settle import T0, ready_step, startup_case, vcm_case
from test_meas_tone import AMPLITUDES, PHASES, distorted, expected_db, two_tone, uneven_grid

ROOT = Path(__file__).resolve().parent.parent


def post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, "-m", "meas.post", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


def assert_fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert reason in lines[0]


def butterworth(frequency, cutoff=150e6):
    s = 1j * frequency / cutoff
    return 1 / (1 + np.sqrt(2) * s + s * s)


# Butterworth -3 dB point over its pole frequency
BUTTERWORTH_3DB = (10 ** 0.3 - 1) ** 0.25


def ac_records(folder, stem="ac", main=150e6, low=140e6, nominal=150e6, high=156e6):
    frequency = np.logspace(6, 10, 801)
    write_wrdata(folder / f"{stem}.txt", "frequency", frequency,
                 {"h": butterworth(frequency, main), "v(a)": frequency * 0 + 1.0})
    for label, cutoff in (("108", low), ("120", nominal), ("132", high)):
        write_wrdata(folder / f"{stem}_{label}.txt", "frequency", frequency, {"h": butterworth(frequency, cutoff)})


def test_ac(tmp_path):
    ac_records(tmp_path, main=145e6)
    values = figures(post(tmp_path, "ac"))
    assert set(values) == {"f3db_mhz", "peak_db", "gain_dc_db", "f3db_108_mhz", "f3db_120_mhz", "f3db_132_mhz",
                           "supply_pct"}
    assert values["f3db_mhz"] == pytest.approx(145 * BUTTERWORTH_3DB, rel=2e-4)
    assert values["f3db_108_mhz"] == pytest.approx(140 * BUTTERWORTH_3DB, rel=2e-4)
    assert values["f3db_120_mhz"] == pytest.approx(150 * BUTTERWORTH_3DB, rel=2e-4)
    assert values["f3db_132_mhz"] == pytest.approx(156 * BUTTERWORTH_3DB, rel=2e-4)

    # 140 MHz is 6.67 % under, 156 MHz 4 % over
    assert values["supply_pct"] == pytest.approx(100 / 15, rel=1e-3)


def test_ac_supply_high_side_worst(tmp_path):
    ac_records(tmp_path, low=147e6, high=159e6)
    assert figures(post(tmp_path, "ac"))["supply_pct"] == pytest.approx(6.0, rel=1e-3)


@pytest.mark.parametrize("label", ["108", "120", "132"])
def test_ac_missing_supply_record_fails(tmp_path, label):
    ac_records(tmp_path)
    (tmp_path / f"ac_{label}.txt").unlink()
    assert_fails(post(tmp_path, "ac"), f"ac_{label}.txt: cannot read")


def test_ac_garbled_supply_record_fails(tmp_path):
    ac_records(tmp_path)
    path = tmp_path / "ac_132.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400][:30] + "x" + lines[400][31:]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(post(tmp_path, "ac"), "not a number")


def test_file_option(tmp_path):
    ac_records(tmp_path, stem="other", main=100e6)
    values = figures(post(tmp_path / "nowhere", "ac", "--file", str(tmp_path / "other.txt")))
    assert values["f3db_mhz"] == pytest.approx(100 * BUTTERWORTH_3DB, rel=2e-4)
    assert values["f3db_108_mhz"] == pytest.approx(140 * BUTTERWORTH_3DB, rel=2e-4)


def test_noise(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_wrdata(tmp_path / "noise.txt", "frequency", frequency, {"inoise": 50e-9 * (frequency / 1e7) ** -0.2})
    assert figures(post(tmp_path, "noise"))["vn_nv"] == pytest.approx(50, rel=1e-5)
    assert figures(post(tmp_path, "noise", "--at", "1e6"))["vn_nv"] == pytest.approx(50 * 10 ** 0.2, rel=1e-5)


def test_cmfb(tmp_path):
    write_wrdata(tmp_path / "cmfb.txt", "frequency", FREQUENCIES, tian_runs(cmfb_loop(), FREQUENCIES, "e", "g"))
    values = figures(post(tmp_path, "cmfb"))
    margin, unity = analytic_margin()
    assert values["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert values["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert values["t_dc_db"] == pytest.approx(40, abs=1e-3)


def test_thd(tmp_path):
    time = uneven_grid(1e-6, 20e-12, 400e-12, seed=1)
    write_wrdata(tmp_path / "thd.txt", "time", time, {"vod": distorted(time, AMPLITUDES, PHASES)})
    values = figures(post(tmp_path, "thd", "--f0", "10e6", "--start", "300e-9"))
    assert values["thd_db"] == pytest.approx(expected_db(AMPLITUDES), abs=0.02)


def test_function(tmp_path):
    time = uneven_grid(500e-9, 10e-12, 100e-12, seed=8)
    source = two_tone(time, (0.1, 0.0), (0.1, 0.0))
    output = two_tone(time, (0.1 * 10 ** (-0.5 / 20), -0.2), (0.1 * 10 ** (-19 / 20), 1.0))
    write_wrdata(tmp_path / "function.txt", "time", time, {"vod": output, "vid": source})
    values = figures(post(tmp_path, "function", "--f1", "10e6", "--f2", "450e6", "--start", "100e-9"))
    assert values["gain_db"] == pytest.approx(-0.5, abs=0.01)
    assert values["atten_f2_db"] == pytest.approx(-19, abs=0.01)


def enable_record(folder, leave_out=()):
    time, outp, outn, en, vcm, hold = vcm_case(step=0.03, at=150e-9)
    columns = {"outp": outp, "outn": outn, "en": en, "ready": ready_step(time, 190e-9), "hold": hold, "vcm": vcm}
    write_wrdata(folder / "enable.txt", "time", time,
                 {name: signal for name, signal in columns.items() if name not in leave_out})


def test_enable(tmp_path):
    enable_record(tmp_path)
    values = figures(post(tmp_path, "enable", "--final", "20e-9"))
    assert list(values) == ["settle_ns", "cm_settle_ns", "dm_settle_ns", "ocm_v", "odm_mv", "ready_ns",
                            "ready_after_settle_ns", "hold_ns", "vcm_v", "vcm_hold_mv"]
    assert values["settle_ns"] == pytest.approx(15 * np.log(33), abs=0.01)
    assert values["ready_ns"] == pytest.approx(190 - T0 * 1e9, abs=0.01)
    assert values["ocm_v"] == pytest.approx(0.33, abs=1e-5)
    assert values["odm_mv"] == pytest.approx(100, abs=1e-2)
    assert values["hold_ns"] == pytest.approx(150 - T0 * 1e9, abs=0.01)
    assert values["vcm_hold_mv"] == pytest.approx(30 * np.exp(-(150e-9 - T0) / 60e-9), abs=0.1)


@pytest.mark.parametrize("column", ["outn", "ready", "hold", "vcm"])
def test_enable_missing_column_fails(tmp_path, column):
    enable_record(tmp_path, leave_out=[column])
    assert_fails(post(tmp_path, "enable"), f"no column {column}")


def test_enable_hold_never_falling_fails(tmp_path):
    time, outp, outn, en, vcm, _ = vcm_case()
    write_wrdata(tmp_path / "enable.txt", "time", time, {
        "outp": outp, "outn": outn, "en": en, "ready": ready_step(time, 190e-9), "hold": np.full_like(time, 1.2),
        "vcm": vcm})
    assert_fails(post(tmp_path, "enable"), "hold does not fall")


def test_startup(tmp_path):
    time, vt, en = startup_case(12e-9)
    write_wrdata(tmp_path / "startup.txt", "time", time, {"vt": vt, "en": en})
    values = figures(post(tmp_path, "startup"))
    assert list(values) == ["settle_ns", "vt_settle_ns", "vt_v", "overshoot_pct"]
    assert values["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert values["settle_ns"] == pytest.approx(12 * np.log(0.28 / 0.0048), abs=0.01)
    assert values["vt_v"] == pytest.approx(0.48, abs=1e-5)


def test_startup_missing_column_fails(tmp_path):
    time, vt, en = startup_case(12e-9)
    write_wrdata(tmp_path / "startup.txt", "time", time, {"vt2": vt, "vt3": vt, "en": en})
    assert_fails(post(tmp_path, "startup"), "no column vt")


def test_missing_file_fails(tmp_path):
    assert_fails(post(tmp_path, "ac"), "cannot read")


def test_missing_signoff_dir_fails(tmp_path):
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "meas.post", "noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert_fails(result, "SIGNOFF_DIR")


def test_garbled_row_fails(tmp_path):
    frequency = np.logspace(6, 10, 81)
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, {"h": butterworth(frequency)})
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    lines[40] = lines[40][:30] + "x" + lines[40][31:]
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    assert_fails(post(tmp_path, "ac"), "not a number")


def test_short_row_fails(tmp_path):
    frequency = np.logspace(6, 10, 81)
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, {"h": butterworth(frequency)})
    with open(tmp_path / "ac.txt", "a") as handle:
        handle.write(" 2.0e+10  1.0e-03\n")
    assert_fails(post(tmp_path, "ac"), "short row")


def test_no_crossing_fails(tmp_path):
    frequency = np.logspace(6, 8, 41)
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency, {"h": butterworth(frequency, 1e9)})
    assert_fails(post(tmp_path, "ac"), "never falls")


def test_loop_never_crossing_fails(tmp_path):
    frequency = np.logspace(3, 6, 31)
    runs = tian_runs(cmfb_loop(), frequency, "e", "g")
    write_wrdata(tmp_path / "cmfb.txt", "frequency", frequency, runs)
    assert_fails(post(tmp_path, "cmfb"), "never crosses 1")


def test_thd_needs_start(tmp_path):
    time = uneven_grid(1e-6, 20e-12, 400e-12, seed=1)
    write_wrdata(tmp_path / "thd.txt", "time", time, {"vod": distorted(time, AMPLITUDES, PHASES)})
    assert_fails(post(tmp_path, "thd"), "--start is required")


def test_unknown_bench_fails(tmp_path):
    assert_fails(post(tmp_path, "psrr"), "invalid choice")
