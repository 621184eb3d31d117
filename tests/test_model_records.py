import csv
import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location(
    "model_records", Path(__file__).resolve().parent.parent / "benches" / "model_records.py")
model_records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_records)


def test_sources_split_each_tone_over_both_sides():
    lines = model_records.sources([(140e6, 0.1), (145e6, 0.2)]).splitlines()
    assert lines == [
        "Vsp1 sp1 0 sin(0 0.025 1.4e+08)",
        "Vsp2 sp sp1 sin(0 0.05 1.45e+08)",
        "Vsn1 sn1 0 sin(0 -0.025 1.4e+08)",
        "Vsn2 sn sn1 sin(0 -0.05 1.45e+08)",
    ]


def test_missing_parameters_leave_failed_rows(tmp_path):
    rows = model_records.run("tt", tmp_path / "absent.model", tmp_path)
    assert len(rows) == len(list(model_records.points()))
    assert all(row["status"].startswith("failed: no model parameters") for row in rows)
    assert all(row["thd_db"] == "" and row["im3_dbc"] == "" for row in rows)

    model_records.append(tmp_path / "records.csv", rows)
    with (tmp_path / "records.csv").open() as handle:
        written = list(csv.DictReader(handle))
    assert len(written) == len(rows)
    assert written[0]["record"] == "thd_amplitude"
