"""Supply rejection of jamgm_ptcbvg alone: core copy ib and vt at 1.08, 1.2 and 1.32 V."""

from . import design, spice

CORNERS = [
    # name, MOS, passive and HBT corner, temperature
    ("tt", "tt", "typ", 27.0),
    ("ss_cold", "ss", "wcs", -40.0),
    ("ff_hot", "ff", "bcs", 85.0),
]

DECK = """supply sweep of jamgm_ptcbvg at {name}
.lib cornerMOSlv.lib mos_{mos}
.lib cornerCAP.lib cap_{passive}
.lib cornerRES.lib res_{passive}
.lib cornerHBT.lib hbt_{passive}
.include {netlist}/jamgm_ptcbvg.spice
vdd vdd 0 1.2
ven en vdd 0
x1 vdd 0 en vt ib jamgm_ptcbvg wr2={wr2} wrb={wrb}
vib ib ibload 0
xload ibload ibload 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
set temp={celsius:g}
foreach s {supplies}
  alter vdd dc = $s
  op
  echo "supply $s" $&i(vib) $&v(vt)
end
.endc
.end
"""


def spread(values):
    """Half the range about the middle value, in the units given and in percent of it."""
    if len(values) != 3:
        raise ValueError("need the values at 1.08, 1.2 and 1.32 V")
    half = (max(values) - min(values)) / 2
    return half, 100 * half / values[1]


def main():
    netlist = spice.netlist()
    _source, generators = design.generators()
    print("jamgm_ptcbvg alone, 1 um by 1 um NMOS diode on ib\n")
    print("| generator | corner | ib uA at 1.08 / 1.2 / 1.32 V | ib +- % | vt mV at 1.08 / 1.2 / 1.32 V | vt +- mV |")
    print("|---|---|---|---|---|---|")
    for net, parameters in generators.items():
        for name, mos, passive, celsius in CORNERS:
            output = spice.run(DECK.format(name=name, mos=mos, passive=passive, celsius=celsius, netlist=netlist,
                                           supplies=" ".join(f"{s:g}" for s in design.SUPPLIES), **parameters),
                               f"supply_{net}_{name}", spice.BUILD / "supply")
            rows = spice.tagged(output, "supply")
            if [row[0] for row in rows] != design.SUPPLIES:
                raise spice.SimulationError(f"supply rows {[row[0] for row in rows]}")
            ib = [row[1] for row in rows]
            vt = [row[2] for row in rows]
            print(f"| {net} | {name} | {' / '.join(f'{x * 1e6:.3f}' for x in ib)} | {spread(ib)[1]:.2f} | "
                  f"{' / '.join(f'{x * 1e3:.1f}' for x in vt)} | {spread(vt)[0] * 1e3:.2f} |")
