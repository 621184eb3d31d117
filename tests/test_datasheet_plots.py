import numpy as np
import pytest

from meas.wrdata import MeasureError
from tools import datasheet_plots

HEADER = "corner,record,f1_mhz,f2_mhz,vin_mvpp,thd_db,im3_dbc,status\n"


def write(path, text):
    path.write_text(text)
    return path


def test_model_thd_plot(tmp_path):
    rows = "".join(f"tt,thd_amplitude,10,,{a},{-80 + a / 10:.1f},,ok\n" for a in (50, 100, 200))
    rows += "tt,im3,140,145,100,,-47.0,ok\n"
    datasheet_plots.plot_model_thd(write(tmp_path / "records.csv", HEADER + rows), tmp_path, "test")
    assert (tmp_path / "datasheet_thd_model.png").stat().st_size > 1000


def test_model_thd_failed_point_fails(tmp_path):
    rows = "tt,thd_amplitude,10,,50,-80.0,,ok\ntt,thd_amplitude,10,,100,,,failed: no output\n"
    with pytest.raises(MeasureError, match="failed point"):
        datasheet_plots.plot_model_thd(write(tmp_path / "records.csv", HEADER + rows), tmp_path, "test")


def test_model_thd_garbled_fails(tmp_path):
    rows = "tt,thd_amplitude,10,,fifty,-80.0,,ok\n"
    with pytest.raises(MeasureError, match="unreadable"):
        datasheet_plots.plot_model_thd(write(tmp_path / "records.csv", HEADER + rows), tmp_path, "test")


def test_model_thd_without_records_fails(tmp_path):
    with pytest.raises(MeasureError, match="no thd_amplitude"):
        datasheet_plots.plot_model_thd(write(tmp_path / "records.csv", HEADER), tmp_path, "test")


def test_temperature_folder_names(tmp_path):
    records = tmp_path / "records"
    (records / "tt_temp_27.0").mkdir(parents=True)
    frequency = np.logspace(6, 9.5, 141)
    response = 1 / (1 + np.sqrt(2) * 1j * frequency / 150e6 - (frequency / 150e6) ** 2)
    lines = [" frequency h h"] + [f" {f:.10e} {r.real:.10e} {r.imag:.10e}" for f, r in zip(frequency, response)]
    (records / "tt_temp_27.0" / "ac.txt").write_text("\n".join(lines) + "\n")
    out = tmp_path / "out"
    out.mkdir()
    datasheet_plots.plot_temperature(records, out, "test")
    assert (out / "datasheet_cutoff_temperature.png").is_file()

    (records / "stray").mkdir()
    with pytest.raises(MeasureError, match="unexpected folder"):
        datasheet_plots.plot_temperature(records, out, "test")
