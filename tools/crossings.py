"""Run a bench deck at MOS and passive corners that the sign-off corners do not pair.

The sign-off corners pair ss MOS with wcs passives and ff MOS with bcs passives. The crossings run the
same deck with the pairs swapped and with the skewed MOS corners, as plain ngspice, from the leaf netlists
in build/netlist.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from sizing import spice
from sizing.schematic import ROOT

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
CELLS = ["jamgm_gm", "jamgm_ptcbvg", "jamgm_cmfb", "jamgm_ref", "jamgm_buf", "jamgm_hold"]

# name: (MOS, passives, supply, temperature)
CROSSINGS = {
    "ss_cold_1v32": ("ss", "wcs", 1.32, -40),
    "ff_hot_1v08": ("ff", "bcs", 1.08, 85),
    "ss_bcs_cold": ("ss", "bcs", 1.08, -40),
    "ss_bcs_hot": ("ss", "bcs", 1.08, 85),
    "ff_wcs_cold": ("ff", "wcs", 1.32, -40),
    "ff_wcs_hot": ("ff", "wcs", 1.32, 85),
    "sf_typ": ("sf", "typ", 1.2, 27),
    "fs_typ": ("fs", "typ", 1.2, 27),
}


def header(mos, passives, vdd, temp):
    diode = {"sf": "tt", "fs": "tt"}.get(mos, mos)
    lines = [
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/models/cornerRES.lib res_{passives}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/models/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/models/cornerDIO.lib dio_{diode}",
        f".temp {temp}",
        f".param vdd={vdd} dvdd={vdd}",
    ]
    lines += [f".include {ROOT}/build/netlist/{cell}.spice" for cell in CELLS]
    lines += [f".include {ROOT}/spice/jamgm_ptcbvg_{letter}.spice" for letter in ("a", "b")]
    return "\n".join(lines)


def deck_text(deck, mos, passives, vdd, temp):
    title, *body = Path(deck).read_text().splitlines()
    text = "\n".join([title, header(mos, passives, vdd, temp), *body])
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def run(bench, deck, post, name, out_dir):
    mos, passives, vdd, temp = CROSSINGS[name]
    folder = Path(out_dir) / bench / name
    try:
        output = spice.run(deck_text(deck, mos, passives, vdd, temp), "run", folder)
    except spice.SimulationError as error:
        raise RuntimeError(f"{bench} at {name}: {error}") from error
    figures = re.findall(r"^(\w+) = (\S+)$", output, re.M)
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        done = subprocess.run(post, shell=True, cwd=ROOT, env=environment, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"{bench} at {name}: post failed: {done.stderr.strip()}")
        figures += re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench")
    parser.add_argument("--post", default="")
    parser.add_argument("--out", default=str(ROOT / "build/review/crossings"))
    options = parser.parse_args(argv)
    deck = ROOT / "benches" / f"{options.bench}.sp"
    for name, (mos, passives, vdd, temp) in CROSSINGS.items():
        figures = run(options.bench, deck, options.post, name, options.out)
        if not figures:
            raise RuntimeError(f"{options.bench} at {name}: no figure printed")
        text = ", ".join(f"{key}={value}" for key, value in figures)
        print(f"{options.bench} {name} ({mos} MOS, {passives} passives, {vdd} V, {temp} C): {text}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(str(error))
