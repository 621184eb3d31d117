import klayout.db as kdb
import pytest

from tools import layout_rules


def write(tmp_path, shapes, name="case.gds"):
    """shapes: [((layer, datatype), (x1, y1, x2, y2) in um)]"""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def nmos_strip(length):
    return [(ACTIV, (0, 0, length, 1))]


def tie_at(x):
    return [(ACTIV, (x, 3, x + 1, 4)), (PSD, (x - 0.2, 2.8, x + 1.2, 4.2))]


def test_nplus_beyond_reach_of_its_tie_fails(tmp_path):
    lines = layout_rules.check(write(tmp_path, nmos_strip(30) + tie_at(0)))
    assert len(lines) == 1 and "LU.b" in lines[0]
    # the untied part starts near 20 um from the tie's corner at (1, 3)
    assert "(20." in lines[0]


def test_nplus_tied_from_both_ends_passes(tmp_path):
    assert layout_rules.check(write(tmp_path, nmos_strip(30) + tie_at(0) + tie_at(29))) == []


def test_tie_and_nplus_inside_nwell_do_not_count(tmp_path):
    pmos = [(NWELL, (-2, -2, 42, 2)), (ACTIV, (0, 0, 40, 1)), (PSD, (-0.5, -0.5, 40.5, 1.5))]
    well_tie = [(NWELL, (38, 2, 44, 8)), (ACTIV, (40, 3, 41, 4)), (PSD, (39.8, 2.8, 41.2, 4.2))]
    nmos = [(ACTIV, (0, 10, 30, 11))]
    lines = layout_rules.check(write(tmp_path, pmos + well_tie + nmos + tie_at(0)))
    # the PMOS strip is never judged; the NMOS at y = 10 is tied from x = 0 only
    assert len(lines) == 1 and "LU.b" in lines[0] and "10" in lines[0].split(" at ")[1]


def wide_pair(layer, wide, space, run, narrow=0.2):
    return [(layer, (0, 0, run, wide)), (layer, (0, wide + space, run, wide + space + narrow))]


@pytest.mark.parametrize("layer, wide, space, run, fails", [
    (METAL1, 0.5, 0.20, 2.0, True),
    (METAL1, 0.5, 0.22, 2.0, False),
    (METAL1, 0.5, 0.20, 0.9, False),
    (METAL1, 0.25, 0.20, 2.0, False),
    (METAL2, 0.4, 0.23, 2.0, True),
    (METAL2, 0.38, 0.23, 2.0, False),
    (METAL3, 12.0, 0.5, 12.0, True),
    (METAL3, 12.0, 0.5, 9.0, False),
    (METAL3, 9.0, 0.5, 12.0, False),
    (TOPMETAL2, 6.0, 4.0, 60.0, True),
    (TOPMETAL2, 6.0, 4.0, 40.0, False),
    (TOPMETAL2, 4.5, 4.0, 60.0, False),
])
def test_space_beside_wide_line(tmp_path, layer, wide, space, run, fails):
    narrow = 2.0 if layer == TOPMETAL2 else 0.2
    lines = layout_rules.check(write(tmp_path, wide_pair(layer, wide, space, run, narrow)))
    assert bool(lines) == fails, lines


def test_notch_beside_wide_arm_fails(tmp_path):
    # one U-shaped Metal1 polygon: a 0.6 um arm and a 0.2 um arm 0.2 um apart over 3 um
    u_shape = [(METAL1, (0, 0, 0.6, 3.5)), (METAL1, (0, 0, 1.0, 0.5)), (METAL1, (0.8, 0, 1.0, 3.5))]
    lines = layout_rules.check(write(tmp_path, u_shape))
    assert len(lines) == 1 and "Metal1 space 0.200" in lines[0]


def test_missing_or_unreadable_file_fails(tmp_path, capsys):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert layout_rules.main([str(garbled)]) == 1
    assert "layout_rules:" in capsys.readouterr().err


def test_empty_layout_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError, match="nothing to check"):
        layout_rules.check(write(tmp_path, [((63, 0), (0, 0, 1, 1))]))


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(layout_rules.LayoutError, match="2 top cells"):
        layout_rules.check(path)


def test_clean_layout_exits_zero(tmp_path, capsys):
    path = write(tmp_path, nmos_strip(10) + tie_at(0) + wide_pair(METAL1, 0.5, 0.3, 2.0))
    assert layout_rules.main([str(path)]) == 0
    assert "0 violations" in capsys.readouterr().out
