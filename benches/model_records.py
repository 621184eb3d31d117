"""Long linearity records of the filter model at one corner: THD over amplitude and frequency, and two-tone IM3.

Every point is a transient of the Verilog-A filter alone, with the parameters that the model bench wrote for
the corner. A point that fails is written with its reason and no value.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import tone  # noqa: E402
from meas.wrdata import MeasureError, read_wrdata  # noqa: E402

OSDI = ROOT / "build" / "model" / "jamgm_filter.osdi"

THD_AMPLITUDES_MVPP = (50, 100, 150, 200, 250, 300, 350, 400)
THD_AMPLITUDE_MHZ = 10
THD_FREQUENCIES_MHZ = (1, 2, 5, 10, 20, 30, 40, 50)
THD_FREQUENCY_MVPP = 200
# Two tones 5 MHz apart below the cutoff, their products at 135 and 150 MHz; each tone carries the
# amplitude given, so the peak envelope is twice that
IM3_TONES_MHZ = (140, 145)
IM3_TONE_MVPP = (50, 100, 200)

# The record settles for SETTLE seconds, then holds PERIODS whole periods of the analysed tone
SETTLE = 100e-9
PERIODS = 4
POINTS_PER_PERIOD = 400

DECK = """* Jamgm model: {title}
.include {parameters}
Nfilter inp inn outp outn jamgm
Rsp sp inp 100
Rsn sn inn 100
{sources}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10 method=trap

.control
pre_set num_threads=1
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
let vod = v(outp, outn)
wrdata {data} vod
.endc
.end
"""

FIELDS = ("corner", "record", "f1_mhz", "f2_mhz", "vin_mvpp", "thd_db", "im3_dbc", "status")


class RecordError(Exception):
    pass


def sources(tones):
    """Differential sources in series on each side, one per (frequency Hz, differential Vpp)."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        low = "0"
        for index, (frequency, amplitude) in enumerate(tones, start=1):
            high = f"s{side}" if index == len(tones) else f"s{side}{index}"
            lines.append(f"Vs{side}{index} {high} {low} sin(0 {sign * amplitude / 4:.6g} {frequency:.6g})")
            low = high
    return "\n".join(lines)


def simulate(folder, name, parameters, tones, stop, step):
    deck = folder / f"{name}.sp"
    data = f"{name}.txt"
    deck.write_text(DECK.format(title=name, parameters=parameters, sources=sources(tones), osdi=OSDI,
                                step=f"{step:.6g}", stop=f"{stop:.6g}", data=data))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|error:", output, re.M | re.I):
        raise RecordError(f"ngspice failed on {deck.name} (exit {result.returncode})")
    record = read_wrdata(folder / data, scale="time", min_rows=3)
    return record.scale, record.real("vod")


def thd_point(folder, parameters, frequency, amplitude):
    period = 1 / frequency
    stop = SETTLE + PERIODS * period
    name = f"thd_{frequency / 1e6:g}mhz_{amplitude * 1e3:g}mvpp"
    time, vod = simulate(folder, name, parameters, [(frequency, amplitude)], stop, period / POINTS_PER_PERIOD)
    return tone.harmonic_distortion_db(time, vod, frequency, SETTLE)


def im3_point(folder, parameters, first, second, amplitude):
    spacing = abs(second - first)
    stop = SETTLE + PERIODS / spacing
    step = 1 / (max(2 * first - second, 2 * second - first) * 100)
    name = f"im3_{first / 1e6:g}_{second / 1e6:g}mhz_{amplitude * 1e3:g}mvpp"
    time, vod = simulate(folder, name, parameters, [(first, amplitude), (second, amplitude)], stop, step)
    return tone.intermodulation_dbc(time, vod, first, second, SETTLE)


def points():
    for amplitude in THD_AMPLITUDES_MVPP:
        yield "thd_amplitude", THD_AMPLITUDE_MHZ, None, amplitude
    for frequency in THD_FREQUENCIES_MHZ:
        yield "thd_frequency", frequency, None, THD_FREQUENCY_MVPP
    for amplitude in IM3_TONE_MVPP:
        yield "im3", IM3_TONES_MHZ[0], IM3_TONES_MHZ[1], amplitude


def run(corner, parameters, out):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for record, first, second, amplitude in points():
        row = {"corner": corner, "record": record, "f1_mhz": first, "f2_mhz": second or "",
               "vin_mvpp": amplitude, "thd_db": "", "im3_dbc": "", "status": "ok"}
        try:
            if not parameters.is_file():
                raise RecordError(f"no model parameters at {parameters}")
            if second is None:
                row["thd_db"] = f"{thd_point(folder, parameters.resolve(), first * 1e6, amplitude * 1e-3):.2f}"
            else:
                row["im3_dbc"] = f"{im3_point(folder, parameters.resolve(), first * 1e6, second * 1e6, amplitude * 1e-3):.2f}"
        except (RecordError, MeasureError, OSError) as error:
            row["status"] = f"failed: {error}"
        rows.append(row)
    return rows


def append(path, rows):
    new = not path.exists()
    with path.open("a", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        if new:
            writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/model_records.py")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--params", required=True, type=Path, help="model card that the model bench wrote")
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args(argv)
    if not OSDI.is_file():
        print(f"model_records: {OSDI} is missing: run make all", file=sys.stderr)
        return 1

    rows = run(options.corner, options.params, options.out)
    append(options.out / "model_records.csv", rows)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in rows:
        value = row["thd_db"] or row["im3_dbc"] or "-"
        print(f"{row['corner']} {row['record']} {row['f1_mhz']} MHz {row['vin_mvpp']} mVpp: {value} {row['status']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
