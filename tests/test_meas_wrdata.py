import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.wrdata import MeasureError, read_wrdata, write_wrdata

DECK = Path(__file__).parent / "cases" / "meas" / "wrdata_rc.cir"

AC_TEXT = """\
 frequency       h               h               v(a)            v(a)            gain
 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00  2.0e+00
 2.00000000e+03  9.99842100e-01 -1.25652000e-02  1.00000000e+00  0.00000000e+00  2.0e+00
 4.00000000e+03  9.99368000e-01 -2.51200000e-02  1.00000000e+00  0.00000000e+00  2.0e+00
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_complex_and_real_columns(tmp_path):
    record = read_wrdata(write(tmp_path, AC_TEXT), scale="frequency")
    assert record.scale_name == "frequency"
    assert record.scale.tolist() == [1e3, 2e3, 4e3]
    h = record.complex("h")
    assert h[0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert record.complex("v(a)")[2] == 1
    assert record.real("gain").tolist() == [2.0, 2.0, 2.0]


def test_kind_mismatch_fails(tmp_path):
    record = read_wrdata(write(tmp_path, AC_TEXT))
    with pytest.raises(MeasureError, match="complex"):
        record.real("h")
    with pytest.raises(MeasureError, match="real"):
        record.complex("gain")


def test_missing_column_fails(tmp_path):
    record = read_wrdata(write(tmp_path, AC_TEXT))
    with pytest.raises(MeasureError, match="no column vod"):
        record.real("vod")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_wrong_scale_fails(tmp_path):
    with pytest.raises(MeasureError, match="expected time"):
        read_wrdata(write(tmp_path, AC_TEXT), scale="time")


@pytest.mark.parametrize("bad_row, reason", [
    (" 8.0e+03  9.9e-01 -5.0e-02  1.0e+00  0.0e+00", "short row"),
    (" 8.0e+03  9.9e-01 -5.0e-02  1.0e+00  0.0e+00  2.0e+00  1.0", "long row"),
    (" 8.0e+03  9.9e-01 -5.0e-02  1.0e+00  0.0e+00  2.0e+0x", "not a number"),
    (" 8.0e+03  nan     -5.0e-02  1.0e+00  0.0e+00  2.0e+00", "NaN"),
    (" 2.0e+03  9.9e-01 -5.0e-02  1.0e+00  0.0e+00  2.0e+00", "falls"),
])
def test_garbled_row_fails(tmp_path, bad_row, reason):
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(write(tmp_path, AC_TEXT + bad_row + "\n"))


def test_blank_line_inside_fails(tmp_path):
    lines = AC_TEXT.splitlines()
    text = "\n".join(lines[:2] + [""] + lines[2:]) + "\n"
    with pytest.raises(MeasureError, match="blank line"):
        read_wrdata(write(tmp_path, text))


def test_header_problems_fail(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(tmp_path, ""))
    with pytest.raises(MeasureError, match="column names"):
        read_wrdata(write(tmp_path, AC_TEXT.split("\n", 1)[1]))
    with pytest.raises(MeasureError, match="appears twice"):
        read_wrdata(write(tmp_path, " time  a  b  a\n 0 1 2 3\n 1 1 2 3\n"))
    with pytest.raises(MeasureError, match="repeated 3 times"):
        read_wrdata(write(tmp_path, " time  a  a  a\n 0 1 2 3\n 1 1 2 3\n"))


def test_too_few_rows_fails(tmp_path):
    with pytest.raises(MeasureError, match="3 data rows, at least 10"):
        read_wrdata(write(tmp_path, AC_TEXT), min_rows=10)


def test_writer_round_trip(tmp_path):
    frequency = np.logspace(3, 6, 7)
    h = np.exp(1j * np.linspace(0, 1, 7)) / 3
    noise = np.linspace(1e-9, 2e-9, 7)
    write_wrdata(tmp_path / "t.txt", "frequency", frequency, {"h": h, "inoise": noise})
    record = read_wrdata(tmp_path / "t.txt", scale="frequency")
    assert np.allclose(record.scale, frequency, rtol=1e-8)
    assert np.allclose(record.complex("h"), h, rtol=1e-8)
    assert np.allclose(record.real("inoise"), noise, rtol=1e-8)


def test_reads_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", str(DECK)], cwd=tmp_path, check=True, capture_output=True, timeout=120)

    ac = read_wrdata(tmp_path / "ac.txt", scale="frequency", min_rows=50)
    h = ac.complex("h")
    expected = 1 / (1 + 2j * np.pi * ac.scale * 1e3 * 1e-12)
    assert np.allclose(h, expected, rtol=1e-6, atol=1e-8)
    assert np.allclose(ac.real("hmag"), np.abs(expected), rtol=1e-6)

    tran = read_wrdata(tmp_path / "tran.txt", scale="time", min_rows=50)
    assert set(tran.vectors) == {"v(in)", "v(out)"}
    assert tran.real("v(out)").max() == pytest.approx(1.0, abs=1e-3)
