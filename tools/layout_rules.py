"""Two of the kit's layout rules, measured on our own: LU.b and the space beside wide metal.

python -m tools.layout_rules GDS [GDS ...]    prints each violation and exits 1 if there is one
"""

import argparse
import math
import sys

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH_UM = 20.0

# layer: [(wider than um, space um, run above um)]
WIDE_SPACE = {
    "Metal1": ((8, 0), [(0.3, 0.22, 1.0), (10.0, 0.6, 10.0)]),
    "Metal2": ((10, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal3": ((30, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal4": ((50, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal5": ((67, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "TopMetal2": ((134, 0), [(5.0, 5.0, 50.0)]),
}


class LayoutError(Exception):
    pass


def load(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    merged = kdb.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def disc(radius, points=64):
    # Vertices on the circle, so the polygon lies inside it and a reach is never overstated
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                  round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def untied_nplus(layout, top, reach_um=TIE_REACH_UM):
    """Parts of N+ Activ outside NWell that lie further than reach_um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return kdb.Region()
    if ties.is_empty():
        return nplus
    reach = ties.minkowski_sum(disc(reach_um / layout.dbu))
    return nplus - reach


def inward_point(edge, dbu):
    # KLayout orients polygon hulls clockwise, so the interior is to the right of each edge
    length = edge.length()
    dx, dy = edge.dx() / length, edge.dy() / length
    step = max(2, round(0.002 / dbu))
    middle_x = (edge.p1.x + edge.p2.x) / 2
    middle_y = (edge.p1.y + edge.p2.y) / 2
    return kdb.Point(round(middle_x + dy * step), round(middle_y - dx * step))


def wide_space_violations(layout, top, name):
    """[(layer, width rule, distance um, run um, box)] for the wide-line spacing of one metal."""
    layer, rules = WIDE_SPACE[name]
    metal = region(layout, top, layer)
    found = []
    for width_um, space_um, run_um in rules:
        half = round(width_um / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(round(space_um / layout.dbu), False, kdb.Metrics.Projection)
        for pair in pairs.each():
            run = min(pair.first.length(), pair.second.length()) * layout.dbu
            if run <= run_um:
                continue
            beside_wide = any(
                not wide.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()
                for point in (inward_point(pair.first, layout.dbu), inward_point(pair.second, layout.dbu)))
            if beside_wide:
                found.append((name, width_um, pair.distance() * layout.dbu, run, pair.bbox().to_dtype(layout.dbu)))
    return found


def check(path):
    layout, top = load(path)
    if region(layout, top, ACTIV).is_empty() and all(
            region(layout, top, layer).is_empty() for layer, _ in WIDE_SPACE.values()):
        raise LayoutError(f"{path}: no Activ and no metal, nothing to check")
    lines = []
    for polygon in untied_nplus(layout, top).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        lines.append(f"{path}: LU.b N+ Activ further than {TIE_REACH_UM:g} um from a substrate tie at {box}")
    for name in WIDE_SPACE:
        for layer, width, distance, run, box in wide_space_violations(layout, top, name):
            lines.append(f"{path}: {layer} space {distance:.3f} um beside a line wider than {width:g} um "
                         f"over {run:.2f} um at {box}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tools.layout_rules")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(argv)
    failed = False
    for path in options.gds:
        try:
            lines = check(path)
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            failed = True
            continue
        for line in lines:
            print(line)
        print(f"{path}: {len(lines)} violations")
        failed = failed or bool(lines)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
