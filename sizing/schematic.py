"""Device table of jamgm_ptcbvg, its xschem drawing, and size readers for the xschem cells."""

import json
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PTCBVG_SCH = ROOT / "xschem" / "jamgm_ptcbvg.sch"
PTCBVG_SYM = ROOT / "xschem" / "jamgm_ptcbvg.sym"
GM_SCH = ROOT / "xschem" / "jamgm_gm.sch"
# sizes that python -m sizing retarget places
SIZES = ROOT / "sizing" / "sizes.json"
MZ_FINGER = 4.5  # um


def output_diode_fingers(path=SIZES):
    fingers = json.loads(Path(path).read_text())["mz_fingers"]
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"{path}: mz_fingers must be a positive whole number")
    return fingers

# cell parameters, defaults as in the symbol template
PARAMETERS = {"wr2": "2u", "wrb": "2u"}

PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("en", "ipin"), ("vt", "opin"), ("ib", "opin")]

# name, type, drain, gate, source, bulk, w, l, ng, reason
DEVICES = [
    ("MEP", "p", "enb", "en", "vdd", "vdd", "0.5u", "0.13u", 1, "enable inverter, leakage only"),
    ("MEN", "n", "enb", "en", "vss", "vss", "0.3u", "0.13u", 1, "enable inverter, leakage only"),

    ("MM0", "p", "p", "p", "vdd", "vdd", "4u", "1u", 1, "mirror diode, driven by MNO"),
    ("MM1", "p", "a", "p", "vdd", "vdd", "4u", "1u", 1, "core unit; a and b sit within a few mV, so MM1 and MM2 see equal VSD at every supply"),
    ("MM2", "p", "b", "p", "vdd", "vdd", "4u", "1u", 1, "core k side"),
    ("MM3", "p", "rg", "p", "vdd", "vdd", "16u", "1u", 4, "4 units into MG, keeps the rg pole near 2 ns"),
    ("MM7", "p", "rg2", "p", "vdd", "vdd", "16u", "1u", 4, "4 units into MG2, so the R2 gate load stays off the loop"),
    ("MM4", "p", "vt", "p", "vdd", "vdd", "24u", "1u", 6, "6 units into the output diode"),
    ("MM5", "p", "ib", "p", "vdd", "vdd", "4u", "1u", 1, "1 unit to the reference block"),
    ("MM6", "p", "vb", "p", "vdd", "vdd", "16u", "1u", 4, "4 units into QB; one unit took about 10 ns longer to charge MR2B's gate at 7 um"),
    ("MMT", "p", "s", "p", "vdd", "vdd", "16u", "1u", 4, "amplifier tail, 4 units for 80 ns settling"),

    ("MA1", "p", "d", "a", "s", "s", "16u", "0.5u", 2, "error amplifier pair, wide for low VSG at ss and -40 C; its offset adds to the PTAT drop"),
    ("MA2", "p", "o", "b", "s", "s", "16u", "0.5u", 2, "error amplifier pair"),
    ("MN1", "n", "d", "d", "vss", "vss", "2u", "2u", 1, "amplifier load diode"),
    ("MN2", "n", "o", "d", "vss", "vss", "2u", "2u", 1, "amplifier load, VDS near MN1's since o sits at VGS of MNO"),
    ("MNO", "n", "p", "o", "no", "vss", "2u", "2u", 1, "second stage into the mirror diode, same density as MN1"),
    ("MD4", "n", "no", "en", "vss", "vss", "2u", "0.13u", 1, "power-down; in series with MNO, which otherwise leaks against MD1 (17 nA at ff_hot)"),

    ("MP1", "p", "vss", "vss", "a", "a", "20u", "0.5u", 2, "core unit, bulk at source against body effect"),
    ("MP2", "p", "c", "c", "b", "b", "160u", "0.5u", 16, "core, k = 8 units; wide for weak inversion, which keeps the rg loop gain near 0.5"),
    ("MR1", "n", "c", "rg", "vss", "vss", "1.3u", "5u", 1, "R1, sets about 2.5 uA; current goes as W squared, so keep it long"),
    ("MG", "n", "rg", "rg", "vss", "vss", "2u", "4.8u", 4, "R1 gate diode; its overdrive tracks the PTAT drop, not Vthn"),
    ("MG2", "n", "rg2", "rg2", "vss", "vss", "2u", "4.8u", 4, "copy of MG for the R2 gate"),

    ("MZ", "n", "vt", "vt", "z", "vss", "mz", "0.5u", "mz",
     "output diode at tail length; its width sets the level of VT and is placed by the sizing script"),
    ("MR2", "n", "z", "rg2", "vss", "vss", "wr2", "5u", 1, "R2 part gated like R1, PTAT share"),
    ("MR2B", "n", "z", "vb", "vss", "vss", "wrb", "5u", 1, "R2 part gated by VBE, rises at ss and at high temperature"),

    ("MKD", "p", "k", "p", "vdd", "vdd", "8u", "1u", 2, "mirror copy, lifts k and ends the kick once running"),
    ("MK1", "n", "k", "vdd", "k1", "vss", "0.15u", "10u", 1, "weak pull-down, gates on vdd so the en edge does not lift k"),
    ("MK2", "n", "k1", "vdd", "vss", "vss", "0.15u", "10u", 1, "weak pull-down"),
    ("MKL", "n", "k", "enb", "vss", "vss", "0.3u", "0.13u", 1, "holds k low in power-down, so the kick starts at once"),
    ("MKE", "p", "ke", "enb", "vdd", "vdd", "2u", "0.5u", 1, "kick supply, open in power-down; 0.5 um long to cut its leakage"),
    ("MKG", "p", "o", "k", "ke", "vdd", "0.3u", "0.5u", 1, "kick into the amplifier output; weak, so the amplifier takes over without a long overshoot"),

    ("MD1", "p", "p", "en", "vdd", "vdd", "0.5u", "0.13u", 1, "power-down, mirror off"),
    ("MD2", "n", "vt", "enb", "vss", "vss", "0.5u", "0.13u", 1, "power-down, vt to vss"),
    ("MD3", "n", "o", "enb", "vss", "vss", "0.3u", "0.13u", 1, "power-down, amplifier output to vss"),
]

# name, symbol, pins, attributes, reason
OTHERS = [
    ("QB", "npn13G2", {"C": "vb", "B": "vb", "E": "vss", "S": "vss"},
     'model=npn13G2 spiceprefix=X Nx=4 selft=0\nformat="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"',
     "VBE reference for MR2B, follows neither Vthn nor avdd. Self-heating is off: at about 10 uW it is negligible, "
     "and its thermal node stops the operating point at zero current and -40 C"),
    ("CC", "cap_cmim", {"c0": "oc", "c1": "vss"}, "model=cap_cmim w=4u l=4u m=1 spiceprefix=X",
     "compensation, about 25 fF; 75 fF rang for 98 ns at ss_cold once the core had 10 um fingers"),
    ("RZ", "rhigh", {"P": "o", "M": "oc"}, "w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1",
     "zero resistor, about 80 kohm, damps the start-up ring"),
]

# net, cap, reason
WIRE_LOADS = [
    ("p", "5f", "mirror gate across eleven devices"),
    ("o", "3f", ""),
    ("d", "3f", ""),
    ("s", "3f", ""),
    ("a", "3f", ""),
    ("b", "4f", ""),
    ("c", "4f", ""),
    ("rg", "4f", ""),
    ("rg2", "3f", ""),
    ("vb", "3f", ""),
    ("z", "3f", ""),
    ("k", "2f", ""),
    ("enb", "3f", ""),
    ("vt", "30f", "about 200 um of route to the four cells"),
]

def device_table():
    """DEVICES with MZ at the finger count of the sizes file."""
    fingers = output_diode_fingers()
    return [row[:6] + (f"{MZ_FINGER * fingers:g}u", row[7], fingers, row[9]) if row[0] == "MZ" else row
            for row in DEVICES]


Z1 = 0.34  # um, outer diffusion
Z2 = 0.38  # um, inner diffusion


def to_metres(text):
    """Parse a SPICE length such as '0.5u' or '12u' into metres."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([a-zA-Z]*)\s*", str(text))
    if not match:
        raise ValueError(f"not a length: {text!r}")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ValueError(f"unknown suffix in {text!r}")
    return float(match.group(1)) * scale[suffix]


def junctions(w_um, ng):
    """as, ad, ps, pd in um2 and um, as the kit's sg13_lv model computes them."""
    wf = w_um / ng
    if ng % 2:
        area = wf * (Z1 + (ng - 1) / 2 * Z2)
        perim = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return area, area, perim, perim
    source_area = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    drain_area = wf * Z2 / 2 * ng
    source_perim = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    drain_perim = (wf + Z2) * ng
    return source_area, drain_area, source_perim, drain_perim


def junction_text(w, ng):
    """as/ad/ps/pd attributes; a parameter width gives ngspice expressions."""
    if w in PARAMETERS:
        # the kit formulas are linear in w, so write them as expressions in the parameter
        area_s, area_d, perim_s, perim_d = junctions(1.0, ng)
        _, _, offset_s, offset_d = junctions(0.0, ng)
        return (f"as='{area_s:.4g}e-6*{w}' ad='{area_d:.4g}e-6*{w}' "
                f"ps='{perim_s - offset_s:.4g}*{w}+{offset_s:.4g}e-6' "
                f"pd='{perim_d - offset_d:.4g}*{w}+{offset_d:.4g}e-6'")
    area_s, area_d, perim_s, perim_d = junctions(to_metres(w) * 1e6, ng)
    return f"as={area_s:.4g}p ad={area_d:.4g}p ps={perim_s:.4g}u pd={perim_d:.4g}u"


FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def draw():
    """Text of xschem/jamgm_ptcbvg.sch from the device table."""
    lines = ["v {xschem version=3.4.7 file_version=1.2",
             "* Generated by sizing/schematic.py (python -m sizing.schematic); edit the table there",
             "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {jamgm_ptcbvg: PTAT over a MOS resistor, core balanced by an amplifier, VT = VGS(MZ) + 6 I (R2 || R2B)} "
             "-400 -700 0 0 0.4 0.4 {}"]
    for index, (net, kind) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} -400 {-600 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    label = 0

    def pin(x, y, net, flip):
        nonlocal label
        label += 1
        return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}"

    for index, (name, kind, drain, gate, source, bulk, w, l, ng, reason) in enumerate(device_table()):
        x = 200 * (index % 6)
        y = 250 * (index // 6)
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                     f"model={model} spiceprefix=X {junction_text(w, ng)}\n{FORMAT}}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        lines.append(pin(x + 20, y - 30, top, 1))
        lines.append(pin(x - 20, y, gate, 0))
        lines.append(pin(x + 20, y + 30, bottom, 1))
        lines.append(pin(x + 20, y, bulk, 1))
        lines.append(f"T {{{reason}}} {x - 20} {y + 45} 0 0 0.12 0.12 {{}}")
    pin_places = {"npn13G2": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
                  "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
                  "rhigh": {"P": (0, -30), "M": (0, 30)}}
    row = 250 * (len(DEVICES) // 6 + 1)
    for index, (name, symbol_name, pins, attributes, reason) in enumerate(OTHERS):
        x = 200 * index
        lines.append(f"C {{sg13g2_pr/{symbol_name}.sym}} {x} {row} 0 0 {{name={name} {attributes}}}")
        for pin_name, net in pins.items():
            dx, dy = pin_places[symbol_name][pin_name]
            lines.append(pin(x + dx, row + dy, net, 1 if dx >= 0 else 0))
        lines.append(f"T {{{reason}}} {x - 20} {row + 45} 0 0 0.12 0.12 {{}}")
    base = row + 250
    for index, (net, cap, reason) in enumerate(WIRE_LOADS):
        x = 120 * index
        lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {base} 0 0 {{name=CP{index + 1} model=cparasitic C={cap} spiceprefix=X}}")
        lines.append(pin(x, base - 30, net, 1))
        lines.append(pin(x, base + 30, "vss", 1))
        if reason:
            lines.append(f"T {{{reason}}} {x - 20} {base + 45} 0 0 0.12 0.12 {{}}")
    lines.append(f"T {{wire loads, 0.15 to 0.2 fF/um of Metal1 and Metal2}} 0 {base - 80} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol():
    """Text of xschem/jamgm_ptcbvg.sym; the template carries the cell parameters."""
    params = " ".join(f"{key}={value}" for key, value in PARAMETERS.items())
    at = " ".join(f"{key}=@{key}" for key in PARAMETERS)
    lines = ["v {xschem version=3.4.7 file_version=1.2",
             "* Generated by sizing/schematic.py (python -m sizing.schematic)",
             "}", "G {}",
             f'K {{type=subcircuit\nformat="@name @pinlist @symname {at}"\ntemplate="name=x1 {params}"\n}}',
             "V {}", "S {}", "E {}",
             "L 4 -80 -80 80 -80 {}", "L 4 80 -80 80 80 {}", "L 4 80 80 -80 80 {}", "L 4 -80 80 -80 -80 {}"]
    sides = {"vdd": (-120, -60, "in"), "vss": (-120, 60, "in"), "en": (-120, 0, "in"),
             "vt": (120, -30, "out"), "ib": (120, 30, "out")}
    for net, _kind in PORTS:
        x, y, direction = sides[net]
        pin_dir = "inout" if net in ("vdd", "vss") else direction
        inner = -80 if x < 0 else 80
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={pin_dir}}}")
        tx = inner + (5 if x < 0 else -5)
        lines.append(f"T {{{net}}} {tx} {y - 6} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}")
    lines.append("T {@symname} -60 -100 0 0 0.25 0.25 {}")
    lines.append("T {@name} -60 85 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


INSTANCE = re.compile(r"^C \{sg13g2_pr/(sg13_lv_[np]mos)\.sym\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*?)$")


def read_mos(path):
    """Map of MOS instance name to its attributes (w, l, ng, model) read from an xschem schematic."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"schematic not found: {path}")
    devices = {}
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line)
        if not match:
            continue
        attributes = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", match.group(2)))
        for key in ("name", "w", "l", "ng"):
            if key not in attributes:
                raise ValueError(f"{path.name}: MOS line without {key}: {line[:80]}")
        devices[attributes["name"]] = {"model": match.group(1), "w": attributes["w"],
                                       "l": attributes["l"], "ng": int(attributes["ng"])}
    if not devices:
        raise ValueError(f"{path.name}: no MOS instance found")
    return devices


def size(devices, name, key, parameters=None):
    """One size in metres; cell parameters resolve through parameters or the defaults."""
    if name not in devices:
        raise KeyError(f"device {name} not in schematic")
    value = devices[name][key]
    if key == "ng":
        return value
    table = dict(PARAMETERS)
    table.update(parameters or {})
    return to_metres(table.get(value, value))


def main():
    PTCBVG_SCH.write_text(draw())
    PTCBVG_SYM.write_text(symbol())
    print(f"wrote {PTCBVG_SCH.relative_to(ROOT)} and {PTCBVG_SYM.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
