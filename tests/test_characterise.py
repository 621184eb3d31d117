import subprocess
import sys
from pathlib import Path

import pytest

from tools import characterise

ROOT = Path(__file__).resolve().parent.parent
HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")
MET = "| settled output CM after enable | at least 0.2, at most 0.5 | 0.3167 | V | tt | 0.3167 | 0.3167 | met |\n"
MISSED = "| enable to ready | at most 200 | 260.58 | ns | tt | 260.58 | 260.58 | missed on the schematic |\n"
STRETCH = ("| THD, stretch | at most -46 | -54.8 | dB | tt | -54.8 | -54.8 "
           "| met on the schematic (stretch) |\n")
UNMEASURED = "| least VDS - Vdsat | at least 50 |  | mV |  |  |  | not measured |\n"


def write(folder, bench, code, table):
    if code is not None:
        (folder / f"{bench}.exit").write_text(f"{code}\n")
    if table is not None:
        (folder / f"{bench}.md").write_text(table)


def run(folder, *benches):
    return subprocess.run([sys.executable, "-m", "tools.characterise", str(folder), *benches],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_table_known_rows():
    rows = characterise.read_table(HEADER + MET + STRETCH)
    assert [row["Worst"] for row in rows] == ["0.3167", "-54.8"]
    assert rows[1]["Limit"] == "at most -46"
    assert rows[1]["Status"] == "met on the schematic (stretch)"


@pytest.mark.parametrize("rows", [MET + MISSED, MISSED + MET])
def test_missed_row_explains_exit_in_both_orders(rows):
    table = characterise.read_table(HEADER + rows)
    assert characterise.failure(1, table) is None


def test_unmeasured_row_fails_in_both_orders():
    for rows in (MISSED + UNMEASURED, UNMEASURED + MISSED):
        reason = characterise.failure(1, characterise.read_table(HEADER + rows))
        assert "not measured" in reason


def test_exit_without_missed_row_fails():
    assert characterise.failure(0, characterise.read_table(HEADER + MET)) is None
    assert "exited 1" in characterise.failure(1, characterise.read_table(HEADER + MET))
    assert "exited 2" in characterise.failure(2, characterise.read_table(HEADER))
    assert characterise.failure(0, characterise.read_table(HEADER)) is None


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit | Worst | Unit | Status |\n|---|---|---|---|---|\n",
    HEADER + "| enable to ready | at most 200 | 260.58 | ns | missed |\n",
    HEADER + "enable to ready, 260.58 ns, missed\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_table(text)


def test_garbled_exit_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_exit("one\n")
    assert characterise.read_exit("2\n") == 2


def test_summary_table_and_exit(tmp_path):
    write(tmp_path, "enable", 1, HEADER + MET + MISSED)
    write(tmp_path, "thd", 0, HEADER + STRETCH)
    write(tmp_path, "offset", 0, HEADER)
    result = run(tmp_path, "enable", "thd", "offset")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| enable | enable to ready | at most 200 | 260.58 | ns | missed on the schematic |" in lines
    assert "| thd | THD, stretch | at most -46 | -54.8 | dB | met on the schematic (stretch) |" in lines
    assert "| offset | | | | | ran, no row at tt without samples |" in lines
    assert "3 of 3 benches ran: 2 rows met, 1 missed" in lines
    assert (tmp_path / "table.md").read_text().splitlines() == lines[:6]


def test_bench_that_could_not_run_fails(tmp_path):
    write(tmp_path, "enable", 1, HEADER + MISSED)
    write(tmp_path, "headroom", 1, HEADER + UNMEASURED)
    result = run(tmp_path, "enable", "headroom")
    assert result.returncode == 1
    assert "| headroom | | | | | could not run: least VDS - Vdsat: not measured |" in result.stdout
    assert "could not run: headroom" in result.stderr


@pytest.mark.parametrize("code, table", [(None, HEADER + MET), (0, None), ("crash", HEADER + MET),
                                         (0, "Traceback (most recent call last):\n")])
def test_missing_or_garbled_record_fails(tmp_path, code, table):
    write(tmp_path, "ac", 0, HEADER + MET)
    write(tmp_path, "noise", code, table)
    result = run(tmp_path, "ac", "noise")
    assert result.returncode == 1
    assert "could not run: noise" in result.stderr
    assert "1 of 2 benches ran" in result.stdout
