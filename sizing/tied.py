"""Both generators tied into one tail line as in the front end: mismatch, offset by device, and supply."""

import math
import re
import statistics

from . import design, spice

SAMPLES = 40
STEP = 1e-3  # V in series with one gate

# both generators on one vt line with the eight tail gates of the four cells, ib of both into one nbias diode
FIXTURE = """
vdd vdd 0 {supply}
ven en vdd 0
x2 vdd 0 en vt ib2 {cell2} wr2={wr2_a} wrb={wrb_a}
x3 vdd 0 en vt ib3 {cell3} wr2={wr2_b} wrb={wrb_b}
vib2 ib2 nbias 0
vib3 ib3 nbias 0
xnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vs vs 0 0.3
""" + "".join(f"xt{index} vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u\n"
              for index in range(1, 9))

MISMATCH_DECK = """both generators tied, {samples} fixed seeds of the kit's mismatch at tt
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.include {netlist}
{fixture}
.option reltol=1e-4
.control
let i = 1
while i <= {samples}
  setseed $&i
  reset
  op
  echo "sample" $&i $&v(vt)
  let i = i + 1
end
.endc
.end
"""

STEP_DECK = """both generators tied, {step} V on one gate at a time in generator {which}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include {netlist}
{probe}
{fixture}
.option reltol=1e-4
.control
op
echo "base" $&v(vt)
{steps}
.endc
.end
"""

SUPPLY_DECK = """both generators tied at {name}
.lib cornerMOSlv.lib mos_{mos}
.lib cornerRES.lib res_{passive}
.lib cornerCAP.lib cap_{passive}
.lib cornerHBT.lib hbt_{passive}
.include {netlist}
{fixture}
.option reltol=1e-4
.control
set temp={celsius:g}
foreach s {supplies}
  alter vdd dc = $s
  op
  echo "supply $s" $&v(vt)
end
.endc
.end
"""

MOS_LINE = re.compile(r"^X(M\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$")


def kit_avt(text):
    """Threshold mismatch of sg13_lv NMOS and PMOS in V um, from the kit's mismatch parameter file."""
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise ValueError(f"no delvto_mm for sg13_lv {kind} in the kit's mismatch file")
        # the kit scales delvto_mm by 1/sqrt(W L) with W and L in um
        found[kind] = float(match.group(1))
    return found


def pelgrom(avt, width_um, length_um):
    if width_um <= 0 or length_um <= 0:
        raise ValueError("device area must be positive")
    return avt / math.sqrt(width_um * length_um)


def probed(text):
    """Copy of the jamgm_ptcbvg subcircuit, named jamgm_ptcbvg_probe, with a zero source in series with every
    MOS gate; returns the copy, the device names and each device's (kind, w, l) as written."""
    if ".subckt jamgm_ptcbvg " not in text:
        raise ValueError("no jamgm_ptcbvg subcircuit in the netlist")
    body = text.split(".subckt jamgm_ptcbvg ", 1)[1].split("\n.ends", 1)[0]
    lines, sizes = [".subckt jamgm_ptcbvg_probe " + body.splitlines()[0]], {}
    for line in body.splitlines()[1:]:
        match = MOS_LINE.match(line)
        if line.startswith("XM") and not match:
            raise ValueError(f"unparsed MOS line: {line}")
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        attributes = dict(re.findall(r"(\w+)=(\S+)", rest))
        if "w" not in attributes or "l" not in attributes:
            raise ValueError(f"MOS line without w or l: {line}")
        lines.append(f"X{name} {drain} g_{name} {source} {bulk} {model} {rest}")
        lines.append(f"VG{name} g_{name} {gate} 0")
        sizes[name] = (model[-4:], attributes["w"], attributes["l"])
    if not sizes:
        raise ValueError("no MOS in jamgm_ptcbvg")
    return "\n".join(lines) + "\n.ends\n", sizes


def length_um(text, parameters):
    value = parameters.get(text, text)
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if not match:
        raise ValueError(f"not a length: {text}")
    return float(match.group(1)) * (1.0 if match.group(2) else 1e6)


def sample_sigma(values):
    if len(values) < 2 or any(math.isnan(value) for value in values):
        raise ValueError("need at least two finite samples")
    return statistics.stdev(values)


def contributions(slopes, sigmas):
    """(device, slope, sigma Vth, contribution) by falling size of contribution, and their root sum square."""
    if set(slopes) != set(sigmas):
        raise ValueError("slopes and threshold sigmas name different devices")
    rows = sorted(((name, slopes[name], sigmas[name], slopes[name] * sigmas[name]) for name in slopes),
                  key=lambda row: -abs(row[3]))
    return rows, math.sqrt(sum(row[3] ** 2 for row in rows))


def fixture(widths, supply="1.2", cell2="jamgm_ptcbvg", cell3="jamgm_ptcbvg"):
    return FIXTURE.format(supply=supply, cell2=cell2, cell3=cell3, wr2_a=widths["vt2"]["wr2"],
                          wrb_a=widths["vt2"]["wrb"], wr2_b=widths["vt3"]["wr2"], wrb_b=widths["vt3"]["wrb"])


def mismatch():
    netlist = spice.netlist() / "jamgm_ptcbvg_drawn.spice"
    _source, widths = design.generators()
    output = spice.run(MISMATCH_DECK.format(samples=SAMPLES, netlist=netlist, fixture=fixture(widths)),
                       "tied_mismatch", spice.BUILD / "tied")
    rows = spice.tagged(output, "sample")
    if [int(row[0]) for row in rows] != list(range(1, SAMPLES + 1)):
        raise spice.SimulationError(f"{len(rows)} samples, expected {SAMPLES}")
    vt = [row[1] for row in rows]
    print(f"Tied vt over {SAMPLES} seeds at tt: mean {statistics.mean(vt) * 1e3:.2f} mV, "
          f"sigma {sample_sigma(vt) * 1e3:.2f} mV\n")

    avt = kit_avt((spice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" /
                   "sg13g2_moslv_mismatch.lib").read_text())
    probe, sizes = probed(netlist.read_text())
    slopes, sigmas = {}, {}
    for which, instance in (("vt2", "x2"), ("vt3", "x3")):
        steps = "\n".join(f"alter @v.{instance}.vg{name.lower()}[dc]={STEP}\nop\necho \"step {index}\" $&v(vt)\n"
                          f"alter @v.{instance}.vg{name.lower()}[dc]=0" for index, name in enumerate(sizes))
        cells = {"cell2": "jamgm_ptcbvg_probe"} if instance == "x2" else {"cell3": "jamgm_ptcbvg_probe"}
        output = spice.run(STEP_DECK.format(step=STEP, which=which, netlist=netlist, probe=probe, steps=steps,
                                            fixture=fixture(widths, **cells)),
                           f"tied_steps_{which}", spice.BUILD / "tied")
        base = spice.tagged(output, "base")[0][0]
        stepped = spice.tagged(output, "step")
        if len(stepped) != len(sizes):
            raise spice.SimulationError(f"{len(stepped)} steps, expected {len(sizes)}")
        for (name, (kind, width, length)), (_index, value) in zip(sizes.items(), stepped):
            key = f"{name} ({which})"
            slopes[key] = (value - base) / STEP
            sigmas[key] = pelgrom(avt[kind], length_um(width, widths[which]), length_um(length, widths[which]))
    rows, total = contributions(slopes, sigmas)
    print("| Device | dvt/dVth | sigma Vth mV | vt offset mV |")
    print("|---|---|---|---|")
    for name, slope, sigma, contribution in rows:
        if abs(contribution) >= 0.05e-3:
            print(f"| {name} | {slope:+.3f} | {sigma * 1e3:.2f} | {contribution * 1e3:+.3f} |")
    print(f"\nThreshold terms alone, root sum square: {total * 1e3:.2f} mV (kit A_VT {avt['nmos'] * 1e3:.1f} "
          f"mV um NMOS, {avt['pmos'] * 1e3:.1f} mV um PMOS)")


def supply():
    netlist = spice.netlist() / "jamgm_ptcbvg_drawn.spice"
    _source, widths = design.generators()
    print("| Corner | vt mV at 1.08 / 1.20 / 1.32 V | Change over the range mV |")
    print("|---|---|---|")
    for name, mos, _avdd, celsius, passive in design.PROJECT_CORNERS:
        output = spice.run(SUPPLY_DECK.format(name=name, mos=mos, passive=passive, celsius=celsius,
                                              netlist=netlist, fixture=fixture(widths),
                                              supplies=" ".join(f"{s:g}" for s in design.SUPPLIES)),
                           f"tied_supply_{name}", spice.BUILD / "tied")
        rows = spice.tagged(output, "supply")
        if [row[0] for row in rows] != design.SUPPLIES:
            raise spice.SimulationError(f"supply rows {[row[0] for row in rows]}")
        vt = [row[1] * 1e3 for row in rows]
        print(f"| {name} | {' / '.join(f'{value:.2f}' for value in vt)} | {vt[-1] - vt[0]:+.2f} |")
