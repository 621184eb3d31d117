"""Design inputs read from the project files: generator instances, integrating capacitors, corners."""

import re
from pathlib import Path

from .model import mim_capacitance
from .schematic import PTCBVG_SYM, ROOT, to_metres

AFE = ROOT / "spice" / "jamgm_afe.spice"
# the drawn generators: each wrapper holds one jamgm_ptcbvg at its widths
VARIANTS = {"vt2": ROOT / "spice" / "jamgm_ptcbvg_a.spice", "vt3": ROOT / "spice" / "jamgm_ptcbvg_b.spice"}
GM_BENCH = ROOT / "benches" / "dr3_gm_temp.sp"

CAP_DENSITY = {"typ": 1.5e-3, "wcs": 1.1 * 1.5e-3, "bcs": 0.9 * 1.5e-3}  # F/m2

# name, MOS corner, avdd, temperature, MIM corner
PROJECT_CORNERS = [
    ("tt", "tt", 1.20, 27.0, "typ"),
    ("ss_hot", "ss", 1.08, 85.0, "wcs"),
    ("ss_cold", "ss", 1.08, -40.0, "wcs"),
    ("ff_cold", "ff", 1.32, -40.0, "bcs"),
    ("ff_hot", "ff", 1.32, 85.0, "bcs"),
]
CROSSINGS = [
    ("sf", "sf", 1.20, 27.0, "typ"),
    ("fs", "fs", 1.20, 27.0, "typ"),
    ("ss_hot_bcs", "ss", 1.08, 85.0, "bcs"),
    ("ss_cold_bcs", "ss", 1.08, -40.0, "bcs"),
    ("ff_cold_wcs", "ff", 1.32, -40.0, "wcs"),
    ("ff_hot_wcs", "ff", 1.32, 85.0, "wcs"),
]

MOS_CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.08, 1.20, 1.32]
TEMPERATURES = [-40.0, -10.0, 27.0, 55.0, 85.0]
GM_TARGET = 400e-6


def symbol_defaults(path=PTCBVG_SYM):
    text = Path(path).read_text()
    match = re.search(r'template="([^"]*)"', text)
    if not match:
        raise ValueError(f"{path}: no template")
    pairs = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
    pairs.pop("name", None)
    if set(pairs) != {"wr2", "wrb"}:
        raise ValueError(f"{path}: template parameters {sorted(pairs)}, expected wr2 and wrb")
    return pairs


def instances(text, defaults):
    """Generator parameters keyed by the output net (vt2, vt3) from SPICE text."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        cells = [field for field in fields if "=" not in field]
        if cells[-1] != "jamgm_ptcbvg":
            continue
        if len(cells) != 7:
            raise ValueError(f"jamgm_ptcbvg instance with {len(cells) - 2} ports: {line}")
        parameters = dict(defaults)
        for field in fields:
            if "=" in field:
                key, value = field.split("=", 1)
                if key not in defaults:
                    raise ValueError(f"unknown jamgm_ptcbvg parameter {key}: {line}")
                parameters[key] = value
        found[cells[4]] = parameters
    return found


def variant_parameters(text, defaults):
    """Parameters of the one jamgm_ptcbvg instance in a drawn variant's wrapper."""
    found = instances(text, defaults)
    if len(found) != 1:
        raise ValueError(f"wrapper with {len(found)} jamgm_ptcbvg instances, expected one")
    return next(iter(found.values()))


def generators():
    """(source, {vt2: params, vt3: params}) from the drawn variants; the Gm bench must agree with them."""
    defaults = symbol_defaults()
    for path in (*VARIANTS.values(), GM_BENCH):
        if not path.is_file():
            raise FileNotFoundError(path)
    chosen = {net: variant_parameters(path.read_text(), defaults) for net, path in VARIANTS.items()}
    if instances(GM_BENCH.read_text(), defaults) != chosen:
        raise ValueError(f"{GM_BENCH.name}: generator parameters differ from the drawn variants")
    return VARIANTS["vt2"], chosen


def integrating_caps(text=None):
    """capacitances(mim_corner), which gives C1 and C2 per side in F, from the front end's cap_cmim."""
    if text is None:
        if not AFE.is_file():
            raise FileNotFoundError(AFE)
        text = AFE.read_text()
    sizes = {}
    for name in ("XC1P", "XC1N", "XC2P", "XC2N"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", text, re.M | re.I)
        if not match:
            raise ValueError(f"front end: no cap_cmim instance {name}")
        fields = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "w" not in fields or "l" not in fields:
            raise ValueError(f"front end: {name} without w or l")
        if fields.get("m", "1") != "1":
            raise ValueError(f"front end: {name} has m={fields['m']}")
        sizes[name] = (to_metres(fields["w"]), to_metres(fields["l"]))
    if sizes["XC1P"] != sizes["XC1N"] or sizes["XC2P"] != sizes["XC2N"]:
        raise ValueError("front end: integrating capacitors differ between sides")

    def capacitances(mim_corner):
        density = CAP_DENSITY[mim_corner]
        return (mim_capacitance(*sizes["XC1P"], density), mim_capacitance(*sizes["XC2P"], density))
    return capacitances


GENERATOR_LINE = re.compile(r"^(X\w+ +\S+ +\S+ +\S+ +(vt2|vt3) +\S+ +jamgm_ptcbvg)\b.*$", re.M | re.I)


def with_widths(text, widths):
    """SPICE text with the vt2 and vt3 generator instances set to widths {net: (wr2 um, wrb um)}."""
    seen = []

    def replace(match):
        net = match.group(2).lower()
        seen.append(net)
        wr2, wrb = widths[net]
        return f"{match.group(1)} wr2={wr2:g}u wrb={wrb:g}u"
    text = GENERATOR_LINE.sub(replace, text)
    if sorted(seen) != ["vt2", "vt3"]:
        raise ValueError(f"generator instances on {sorted(seen)}, expected one on vt2 and one on vt3")
    return text


def variant_text(net, wr2, wrb):
    letter = VARIANTS[net].stem[-1]
    return (f"* jamgm_ptcbvg_{letter}: the drawn {net} generator, jamgm_ptcbvg at its widths\n"
            f"* Generated by python -m sizing retarget; the widths are placed there\n"
            f".subckt jamgm_ptcbvg_{letter} vdd vss en vt ib\n"
            f"X1 vdd vss en vt ib jamgm_ptcbvg wr2={wr2:g}u wrb={wrb:g}u\n"
            f".ends jamgm_ptcbvg_{letter}\n")


def write_widths(widths):
    # the fixture of dr4 and dr6 takes the two wrappers, so only the dr3 deck carries widths
    GM_BENCH.write_text(with_widths(GM_BENCH.read_text(), widths))
    for net, path in VARIANTS.items():
        path.write_text(variant_text(net, *widths[net]))
