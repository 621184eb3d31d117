"""ngspice characterisation of jamgm_gm and jamgm_ptcbvg for the sizing script."""

import json
import re
import statistics

import numpy as np

from . import design, schematic, spice
from .schematic import ROOT

FITS = ROOT / "sizing" / "fits.json"
VT_GRID = [round(0.10 + 0.02 * index, 3) for index in range(19)]
# node and input CM of the cell, as in the gm_cell bench that gives the cell's VT targets
CELL_CM = 0.65
# R2 and R2B widths in um at which the generator is characterised; report interpolates between them.
# Both stay single fingers, so 10 um is the limit.
WIDTH_SAMPLES = [(wr2, wrb) for wr2 in (0.5, 2.0, 4.0, 7.0, 10.0) for wrb in (0.5, 2.0, 4.0, 7.0, 10.0)]
# MZ sizes tried by the retargeting, in 4.5 um fingers
MZ_FINGERS = (16, 32, 64, 96)
MZ_FINGER_WIDTH = 4.5
MISMATCH_SAMPLES = 40

GM_DECK = """gm sweep of jamgm_gm with ideal tail gates at {corner}
.lib cornerMOSlv.lib mos_{corner}
.lib cornerCAP.lib cap_typ
.include {netlist}/jamgm_gm.spice
vdd vdd 0 1.2
vip inp 0 dc {cm} ac 0.5
vin inn 0 dc {cm} ac -0.5
vop outp 0 {cm}
von outn 0 {cm}
vt2 vt2 0 0.3
vt3 vt3 0 0.3
x1 vdd 0 inp inn outp outn vt2 vt3 vdd jamgm_gm
.control
foreach s {supplies}
  alter vdd dc = $s
  foreach t {temperatures}
    set temp = $t
    foreach v {grid}
      alter vt2 dc = $v
      alter vt3 dc = $v
      op
      let vgs = v(inp) - v(x1.sa)
      let tail = @n.x1.xmta.nsg13_lv_nmos[vdss]
      let pout = @n.x1.xmpa1.nsg13_lv_pmos[vdss]
      echo "op $s $t $v" $&vgs $&tail $&pout
      ac lin 1 10meg 10meg
      let g = 2*mag(i(vop))
      echo "gm $s $t $v" $&g
    end
  end
end
.endc
.end
"""

GENERATOR_DECK = """operating point of jamgm_ptcbvg at {corner}
.lib cornerMOSlv.lib mos_{corner}
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include {generator}
vdd vdd 0 1.2
ven en vdd 0
x1 vdd 0 en vt ib jamgm_ptcbvg wr2={wr2} wrb={wrb}
vib ib ibload 0
xload ibload ibload 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.control
foreach s {supplies}
  alter vdd dc = $s
  foreach t {temperatures}
    set temp = $t
    op
    echo "gen $s $t" $&v(vt) $&v(x1.z) $&v(x1.c) $&i(vdd) $&i(vib) $&v(x1.a) $&v(x1.b) $&v(x1.rg) $&v(x1.vb)
  end
end
.endc
.end
"""

MISMATCH_DECK = """threshold mismatch of single sg13_lv devices, fixed seeds
.lib cornerMOSlv.lib mos_tt_mismatch
in 0 dn 1u
xn dn dn 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ip 0 sp 1u
xp 0 0 sp sp sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
let i = 1
while i <= {samples}
  setseed $&i
  reset
  op
  echo "mm" $&i $&v(dn) $&v(sp)
  let i = i + 1
end
.endc
.end
"""


def words(values):
    return " ".join(f"{value:g}" for value in values)


def gm_sweep(corner, netlist):
    output = spice.run(GM_DECK.format(corner=corner, netlist=netlist, cm=CELL_CM, supplies=words(design.SUPPLIES),
                                      temperatures=words(design.TEMPERATURES), grid=words(VT_GRID)),
                       f"gm_{corner}")
    table = {}
    for supply, celsius, vt, value in spice.tagged(output, "gm"):
        table.setdefault(f"{supply:g}", {}).setdefault(f"{celsius:g}", {"vt": [], "gm": []})
        entry = table[f"{supply:g}"][f"{celsius:g}"]
        entry["vt"].append(vt)
        entry["gm"].append(value)
    for supply, celsius, vt, vgs, tail, pout in spice.tagged(output, "op"):
        entry = table[f"{supply:g}"][f"{celsius:g}"]
        entry.setdefault("vgs_input", []).append(vgs)
        entry.setdefault("vdsat_tail", []).append(abs(tail))
        entry.setdefault("vdsat_output", []).append(abs(pout))
    return table


def with_output_diode(netlist, fingers):
    """Copy of the generator netlist with MZ at the given number of fingers, for the level search."""
    text = (netlist / "jamgm_ptcbvg.spice").read_text()
    width = f"{fingers * MZ_FINGER_WIDTH:g}u"
    line = re.compile(r"^(XMZ vt vt z vss sg13_lv_nmos) w=\S+ (l=\S+) ng=\d+ m=1 .*$", re.M)
    if len(line.findall(text)) != 1:
        raise spice.SimulationError("generator netlist: no single MZ line to resize")
    text = line.sub(lambda match: f"{match.group(1)} w={width} {match.group(2)} ng={fingers} m=1 "
                    f"{schematic.junction_text(width, fingers)}", text)
    spice.BUILD.mkdir(parents=True, exist_ok=True)
    path = spice.BUILD / f"jamgm_ptcbvg_mz{fingers}.spice"
    path.write_text(text)
    return path


def generator_op(corner, wr2, wrb, generator):
    output = spice.run(GENERATOR_DECK.format(corner=corner, generator=generator, wr2=wr2, wrb=wrb,
                                             supplies=words(design.SUPPLIES),
                                             temperatures=words(design.TEMPERATURES)),
                       f"gen_{corner}_{wr2}_{wrb}")
    table = {}
    for supply, celsius, vt, z, c, current, ib, a, b, rg, vb in spice.tagged(output, "gen"):
        table.setdefault(f"{supply:g}", {})[f"{celsius:g}"] = {
            "vt": vt, "z": z, "c": c, "supply_current": -current, "ib": ib, "a": a, "b": b, "rg": rg, "vb": vb}
    return table


def mismatch():
    output = spice.run(MISMATCH_DECK.format(samples=MISMATCH_SAMPLES), "mismatch")
    rows = spice.tagged(output, "mm")
    if len(rows) != MISMATCH_SAMPLES:
        raise spice.SimulationError(f"{len(rows)} mismatch samples, expected {MISMATCH_SAMPLES}")
    # W = L = 1 um, so sigma in V is A_VT in V um
    return {"a_vt_nmos": statistics.stdev(row[1] for row in rows),
            "a_vt_pmos": statistics.stdev(row[2] for row in rows),
            "samples": MISMATCH_SAMPLES}


def generator_samples(generator):
    samples = []
    for wr2, wrb in WIDTH_SAMPLES:
        sample = {"wr2": wr2, "wrb": wrb, "corners": {}}
        for corner in design.MOS_CORNERS:
            sample["corners"][corner] = generator_op(corner, f"{wr2:g}u", f"{wrb:g}u", generator)
        samples.append(sample)
    return samples


def main(levels=None):
    """Characterise the cell and the generator; levels lists MZ finger counts to try besides the drawn one."""
    netlist = spice.netlist()
    drawn = schematic.output_diode_fingers()
    fits = {"generated": "by python -m sizing characterise; do not edit", "gm": {}, "generator": [],
            "mz_fingers": drawn, "levels": {}}
    for corner in design.MOS_CORNERS:
        print(f"gm sweep {corner}", flush=True)
        fits["gm"][corner] = gm_sweep(corner, netlist)
    for fingers in sorted(set(levels or ()) | {drawn}):
        print(f"generator, MZ in {fingers} fingers", flush=True)
        samples = generator_samples(with_output_diode(netlist, fingers))
        if fingers == drawn:
            fits["generator"] = samples
        else:
            fits["levels"][str(fingers)] = samples
    print("mismatch", flush=True)
    fits["mismatch"] = mismatch()
    save(fits)
    return fits


def save(fits):
    # one line, so the generated note is on the first line
    FITS.write_text(json.dumps(fits) + "\n")
    print(f"wrote {FITS.relative_to(ROOT)}")


def load():
    if not FITS.is_file():
        raise FileNotFoundError(f"{FITS} missing: run python -m sizing characterise")
    fits = json.loads(FITS.read_text())
    if not isinstance(fits.get("generator"), list) or len(fits["generator"]) < 4:
        raise ValueError("fits hold no generator width samples: run python -m sizing characterise")
    if fits.get("mz_fingers") != schematic.output_diode_fingers():
        raise ValueError(f"fits were made with MZ in {fits.get('mz_fingers')} fingers, the sizes file has "
                         f"{schematic.output_diode_fingers()}: run python -m sizing retarget")
    return fits


def local_fit(entry, target=design.GM_TARGET):
    """Slope 8 Kn and Vthn from the rising points around the target Gm.

    At low supply the cell's Gm peaks and falls once the tail leaves saturation, so only the points
    below the peak are used; the caller compares the peak with the target.
    """
    vt = np.array(entry["vt"])
    gm = np.array(entry["gm"])
    if len(vt) != len(gm) or len(vt) < 3:
        raise ValueError("Gm sweep too short")
    peak = int(np.argmax(gm))
    if peak < 2:
        raise ValueError("Gm sweep has no rising part")
    rising = np.arange(peak + 1)
    near = rising[np.argsort(np.abs(gm[rising] - target))[:3]]
    slope, intercept = np.polyfit(vt[near], gm[near], 1)
    if slope <= 0:
        raise ValueError("Gm does not rise with VT")
    return slope / 8.0, -intercept / slope


if __name__ == "__main__":
    main()
