"""Netlisting and ngspice runs for the sizing script."""

import os
import re
import subprocess
from pathlib import Path

from .schematic import ROOT

BUILD = ROOT / "build" / "sizing"
NETLIST = ROOT / "build" / "netlist"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SimulationError(f"kit models not found under {root}")
    return root


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = "ihp-sg13g2"
    return env


def netlist():
    """Netlist jamgm_gm and jamgm_ptcbvg with the project's make rules."""
    targets = ["build/netlist/jamgm_gm.spice", "build/netlist/jamgm_ptcbvg.spice"]
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    result = subprocess.run(["make", "-C", str(ROOT), *targets], env=environment(),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"netlisting failed:\n{result.stdout}\n{result.stderr}")
    for target in targets:
        if not (ROOT / target).is_file():
            raise SimulationError(f"{target} missing after make")
    return NETLIST


def spiceinit(folder):
    source = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    text = source.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def run(deck_text, name, folder=None):
    """Run one deck in batch mode and return its standard output."""
    folder = Path(folder or BUILD)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    fatal = [line for line in output.splitlines()
             if re.search(r"\berror\b", line, re.I) and "gmin" not in line.lower()]
    if result.returncode != 0 or fatal:
        raise SimulationError(f"ngspice failed on {deck}:\n" + "\n".join(fatal[:10]))
    return output


def tagged(output, tag):
    """Rows of numbers from lines that begin with tag; a row that does not parse is an error."""
    rows = []
    for line in output.splitlines():
        if line.startswith(tag + " "):
            try:
                rows.append([float(field) for field in line.split()[1:]])
            except ValueError as error:
                raise SimulationError(f"unparsed line: {line}") from error
    if not rows:
        raise SimulationError(f"no '{tag}' lines in ngspice output")
    return rows


def run_bench(path, folder, corner=None, supply=None):
    """Run a bench deck (at another MOS corner or supply if given) and return its output."""
    text = Path(path).read_text().replace("../build/netlist/", f"{NETLIST}/")
    name = Path(path).stem
    if corner:
        if ".lib cornerMOSlv.lib mos_tt" not in text:
            raise SimulationError(f"{path} has no mos_tt line to change")
        text = text.replace(".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib mos_{corner}")
        name = f"{name}_{corner}"
    if supply is not None:
        if ".param avdd=1.2\n" not in text:
            raise SimulationError(f"{path} has no avdd=1.2 line to change")
        text = text.replace(".param avdd=1.2\n", f".param avdd={supply:g}\n")
        name = f"{name}_{supply:g}"
    return run(text, name, folder)

