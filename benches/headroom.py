"""Headroom bench: VDS - Vdsat of every saturated MOS of the front end at one corner.

Runs as a signoff command bench. It walks the subcircuit tree under jamgm_afe to find every kit MOS, writes
one operating-point deck with the source CM at vcm and vcm +- 50 mV, and prints the least margin of each
block and of the whole front end in mV. Devices that are switches, MOS resistors, inverters or start-up
devices are listed in NOT_SATURATED with their reason and are not judged. A drawn cell's extraction renames
its devices, so a listed device is also known by its terminal nets, taken from the schematic netlist.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
TOP = "jamgm_afe"
OFFSETS_MV = (-50, 0, 50)
BLOCKS = ("jamgm_gm", "jamgm_ptcbvg", "jamgm_cmfb", "jamgm_ref", "jamgm_buf")
# drawn variants that stand for a block
VARIANTS = {"jamgm_ptcbvg_a": "jamgm_ptcbvg", "jamgm_ptcbvg_b": "jamgm_ptcbvg"}
SCHEMATICS = ROOT / "build" / "netlist"

# cell: {device: reason}
NOT_SATURATED = {
    "jamgm_ptcbvg": {
        "xmep": "enable inverter", "xmen": "enable inverter",
        "xmr1": "MOS resistor, triode", "xmr2": "MOS resistor, triode", "xmr2b": "MOS resistor, triode",
        "xmk1": "start-up pull-down, triode", "xmk2": "start-up pull-down, triode",
        "xmkd": "start-up sense, pulls k to the rail once running",
        "xmkl": "power-down switch", "xmke": "start-up supply switch",
        "xmkg": "start-up kick, off once running",
        "xmd1": "power-down switch", "xmd2": "power-down switch", "xmd3": "power-down switch",
        "xmd4": "power-down switch in the amplifier's second stage, triode while running",
        "xmz": "output diode: its gate is on its drain, so it cannot leave saturation, but in weak inversion "
               "at ff_hot PSP's vdss reads within 10 mV of its VDS",
    },
    "jamgm_gm": {"xmda": "power-down switch", "xmdb": "power-down switch"},
    "jamgm_cmfb": {
        "xmdp": "power-down switch", "xmdn": "power-down switch", "xmdy": "power-down switch",
        "xmdr": "power-down switch", "xmut": "power-down switch", "xmdz": "power-down switch",
        "xmpru": "power-down switch",
        "xmi1p": "hold gate", "xmi1n": "hold gate", "xmi1pe": "hold gate", "xmi1ne": "hold gate",
        "xmi2p": "hold inverter", "xmi2n": "hold inverter",
        "xmsr": "precharge replica, on only while precharge is high", "xmnr": "precharge replica",
        "xmprd": "precharge replica", "xmnrb": "precharge replica", "xmnrs": "precharge replica switch",
        "xmgn": "precharge switch", "xmgp": "precharge switch",
        "xmc1p": "precharge gate", "xmc1n": "precharge gate", "xmc1pe": "precharge gate",
        "xmc1ne": "precharge gate", "xmc2p": "precharge inverter", "xmc2n": "precharge inverter",
        "xmzn": "RZB short, on only while hold is high", "xmzp": "RZB short, on only while hold is high",
    },
    "jamgm_ref": {
        "xmi1p": "en inverter", "xmi1n": "en inverter", "xmi2p": "en inverter", "xmi2n": "en inverter",
        "xmnbd": "power-down switch", "xmppu": "power-down switch",
    },
    "jamgm_hold": {"*": "transmission gates and their drivers"},
}

DECK = """* Jamgm headroom: operating point at source CM vcm and vcm +- 50 mV
.include {header}
.include {netlist}
.include {root}/spice/jamgm_afe.spice
.include {root}/benches/harness_static.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0
Xdut avdd 0 en precharge hold inp inn vcm outp outn jamgm_afe

.control
{body}
.endc
.end
"""


class HeadroomError(Exception):
    pass


def subcircuits(text):
    """{name: [(instance, cell, nets), ...]} from SPICE text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if not names:
                raise HeadroomError(f"instance without a cell: {line}")
            cells[current].append((keyword, names[-1].lower(), [name.lower() for name in names[:-1]]))
    return cells


def devices(cells, top=TOP):
    """[(block, path, device, model, nets)] for every kit MOS under top, path as ngspice names it."""
    if top not in cells:
        raise HeadroomError(f"no subcircuit {top}")
    found = []

    def walk(cell, path, block):
        for instance, child, nets in cells[cell]:
            if child in MOS_MODELS:
                # a dummy has drain, gate and source on one net and is never biased
                if len(set(nets[:3])) > 1:
                    found.append((block, f"{path}.{instance}", instance, child, nets))
            elif child in cells:
                inner = VARIANTS.get(child, child)
                walk(child, f"{path}.{instance}", inner if inner in BLOCKS or inner == "jamgm_hold" else block)
    walk(top, "xdut", top)
    if not found:
        raise HeadroomError(f"no MOS under {top}")
    return found


def signature(model, nets):
    """Model, gate and the unordered drain and source, with a flattened instance prefix (x1_c) removed."""
    plain = [re.sub(r"^x[0-9a-z]*_", "", net) for net in nets[:3]]
    return model, plain[1], frozenset((plain[0], plain[2]))


def excluded_signatures(schematics):
    """{block: {signature: device}} of the NOT_SATURATED devices, from the blocks' schematic netlists."""
    result = {}
    for block, reasons in NOT_SATURATED.items():
        names = {device for device in reasons if device != "*"}
        if not names:
            continue
        if block not in schematics:
            raise HeadroomError(f"no schematic netlist of {block}")
        known = {instance: (child, nets) for instance, child, nets in schematics[block] if child in MOS_MODELS}
        for device in names:
            if device not in known:
                raise HeadroomError(f"{block}.{device} is listed as not saturated but is not in the netlist")
            child, nets = known[device]
            result.setdefault(block, {})[signature(child, nets)] = device
    return result


def judged(found, schematics):
    """The devices to judge: every MOS but those listed as not saturated, by name or by terminal nets."""
    signatures = excluded_signatures(schematics)
    keep = []
    for entry in found:
        block, _, device, model, nets = entry
        reasons = NOT_SATURATED.get(block, {})
        if "*" in reasons or device in reasons or signature(model, nets) in signatures.get(block, {}):
            continue
        if block not in BLOCKS:
            raise HeadroomError(f"{entry[1]} sits in {block}, which is not a known block")
        keep.append(entry)
    return keep


def control(keep):
    lines = []
    for offset in OFFSETS_MV:
        lines += [f"alterparam cmoff = {offset}e-3", "reset", "op"]
        for _, path, _, model, _ in keep:
            probe = f"@n.{path}.{MOS_MODELS[model]}"
            lines.append(f"let m = {probe}[vds] - {probe}[vdss]")
            lines.append(f"let i = abs({probe}[ids])")
            lines.append(f'echo "margin {offset} {path} $&m $&i"')
    return "\n".join(lines)


LINE = re.compile(r"^margin (-?\d+) (\S+) (\S+) (\S+)$")


def parse(log, keep):
    """{(offset, path): (margin V, current A)}; every judged device at every offset must be there."""
    values = {}
    for line in log.splitlines():
        if not line.startswith("margin "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise HeadroomError(f"garbled line: {line}")
        try:
            margin, current = float(match.group(3)), float(match.group(4))
        except ValueError as error:
            raise HeadroomError(f"garbled number: {line}") from error
        if not (math.isfinite(margin) and math.isfinite(current)):
            raise HeadroomError(f"not a number: {line}")
        values[(int(match.group(1)), match.group(2))] = (margin, current)
    missing = [(offset, path) for offset in OFFSETS_MV for _, path, _, _, _ in keep if (offset, path) not in values]
    if missing:
        raise HeadroomError(f"{len(missing)} margins missing, first {missing[0]}")
    return values


def figures(values, keep, off_current=1e-9):
    """Least margin in mV per block and overall; a device carrying under off_current is off and fails."""
    worst = {}
    for (offset, path), (margin, current) in values.items():
        block = next(entry[0] for entry in keep if entry[1] == path)
        if current < off_current:
            raise HeadroomError(f"{path} carries {current:.3g} A at cmoff {offset} mV: off, not saturated")
        worst[block] = min(worst.get(block, float("inf")), margin * 1e3)
    result = {f"{block.removeprefix('jamgm_')}_mv": worst[block] for block in BLOCKS if block in worst}
    result["worst_mv"] = min(worst.values())
    return result


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise HeadroomError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    text = Path(netlist).read_text() + "\n" + (ROOT / "spice" / "jamgm_afe.spice").read_text()
    schematics = {}
    for block in NOT_SATURATED:
        path = SCHEMATICS / f"{block}.spice"
        if not path.is_file():
            raise HeadroomError(f"{path} is missing: run make all")
        schematics.update(subcircuits(path.read_text()))
    keep = judged(devices(subcircuits(text)), schematics)
    deck = folder / "headroom.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, body=control(keep)))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "headroom.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|error:", run.stdout + run.stderr, re.M):
        raise HeadroomError(f"ngspice failed (exit {run.returncode}), see {folder / 'headroom.log'}")

    values = parse(run.stdout, keep)
    table = sorted(values.items(), key=lambda item: item[1][0])
    (folder / "headroom.txt").write_text(
        "".join(f"{offset:+d} mV  {path}  {margin * 1e3:.1f} mV  {current * 1e6:.3f} uA\n"
                for (offset, path), (margin, current) in table))
    for name, value in figures(values, keep).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (HeadroomError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
