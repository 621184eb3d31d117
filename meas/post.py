"""Print the figures of one testbench run: python3 -m meas.post BENCH [options]."""

import argparse
import math
import os
import sys

from . import freq, loop, settle, tone
from .wrdata import MeasureError, read_wrdata


# Supply sweep records beside the main one (ac_108.txt for ac.txt), 1.20 V the nominal
SUPPLIES = ("108", "120", "132")
NOMINAL = "120"


def post_ac(record, options):
    values = freq.lowpass_figures(record.scale, record.complex("h"))

    stem = os.path.splitext(record.path)[0]
    cutoffs = {}
    for label in SUPPLIES:
        supply = read_wrdata(f"{stem}_{label}.txt", scale="frequency", min_rows=3)
        cutoffs[label] = float(freq.lowpass_figures(supply.scale, supply.complex("h"))["f3db_mhz"])
        values[f"f3db_{label}_mhz"] = cutoffs[label]

    others = [cutoffs[label] for label in SUPPLIES if label != NOMINAL]
    values["supply_pct"] = freq.supply_pct(cutoffs[NOMINAL], others)
    return values


def post_noise(record, options):
    return {"vn_nv": freq.loglog_at(record.scale, record.real("inoise"), options.at) * 1e9}


def post_cmfb(record, options):
    ratio = loop.tian_return_ratio(
        record.complex("v1"), record.complex("i1"), record.complex("v2"), record.complex("i2"))
    return loop.stability_figures(record.scale, ratio)


def post_thd(record, options):
    value = tone.harmonic_distortion_db(record.scale, record.real("vod"), options.f0, options.start)
    return {"thd_db": value}


def post_function(record, options):
    gain, attenuation = tone.tone_gains_db(
        record.scale, record.real("vod"), record.real("vid"), [options.f1, options.f2], options.start)
    return {"gain_db": gain, "atten_f2_db": attenuation}


def post_enable(record, options):
    return settle.enable_figures(
        record.scale, record.real("outp"), record.real("outn"), record.real("en"), final=options.final,
        ready=record.real("ready"), vcm=record.real("vcm"), hold=record.real("hold"))


def post_startup(record, options):
    return settle.startup_figures(
        record.scale, record.real("vt"), record.real("en"), final=options.final)


BENCHES = {
    "ac": ("frequency", post_ac),
    "thd": ("time", post_thd),
    "function": ("time", post_function),
    "enable": ("time", post_enable),
    "startup": ("time", post_startup),
    "cmfb": ("frequency", post_cmfb),
    "noise": ("frequency", post_noise),
}

# Transient benches need a settled start; a default here would hide a deck that forgot it
NEEDS_START = {"thd", "function"}


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(f"usage: {message}")


def parse(argv):
    parser = _Parser(prog="python3 -m meas.post", add_help=True)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--file", help="data file, default $SIGNOFF_DIR/BENCH.txt")
    parser.add_argument("--f0", type=float, default=10e6)
    parser.add_argument("--f1", type=float, default=10e6)
    parser.add_argument("--f2", type=float, default=450e6)
    parser.add_argument("--start", type=float)
    parser.add_argument("--final", type=float, default=20e-9)
    parser.add_argument("--at", type=float, default=10e6)
    return parser.parse_args(argv)


def figures(argv):
    options = parse(argv)
    if options.bench in NEEDS_START and options.start is None:
        raise MeasureError(f"{options.bench}: --start is required")

    path = options.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --file given")
        path = os.path.join(folder, f"{options.bench}.txt")

    scale, post = BENCHES[options.bench]
    record = read_wrdata(path, scale=scale, min_rows=3)
    values = post(record, options)

    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "?"
    try:
        values = figures(argv)
    except MeasureError as error:
        print(f"meas.post {bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        # Any crash must still leave one line for the log
        print(f"meas.post {bench}: {type(error).__name__}: {error}".replace("\n", " "), file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
