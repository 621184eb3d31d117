import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "headroom", Path(__file__).resolve().parent.parent / "benches" / "headroom.py")
headroom = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(headroom)

NETLIST = """
.subckt jamgm_gm vdd vss inp inn outp outn vt2 vt3
XM1 da inp sa vss sg13_lv_nmos w=2u l=0.5u
XMPA da da vdd vdd sg13_lv_pmos w=1u
+ l=0.18u
XDUM vss vss vss vss sg13_lv_nmos w=1u l=0.5u
.ends
.subckt jamgm_cmfb vdd vss a b
XMDP a enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XME1 x s t vss sg13_lv_nmos w=4u l=0.5u
XCP1 s vss cparasitic C=3f
.ends
.subckt jamgm_hold vdd vss hold a b
XMSWN a holda b vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt jamgm_core avdd vss
Xgm1 avdd vss i1 i2 o1 o2 vt2 vt3 jamgm_gm
Xgm2 avdd vss o1 o2 o3 o4 vt2 vt3 jamgm_gm
Xcmfb1 avdd vss o1 o2 jamgm_cmfb
Xhold1 avdd vss hold o1 o2 jamgm_hold
.ends
.subckt jamgm_afe avdd vss
Xcore avdd vss jamgm_core
.ends
"""


@pytest.fixture
def exclusions(monkeypatch):
    monkeypatch.setattr(headroom, "NOT_SATURATED", {
        "jamgm_cmfb": {"xmdp": "power-down switch"}, "jamgm_hold": {"*": "switches"}})


def test_walk_finds_every_mos_but_dummies_with_its_path(exclusions):
    found = headroom.devices(headroom.subcircuits(NETLIST))
    paths = sorted(entry[1] for entry in found)
    assert paths == sorted([
        "xdut.xcore.xgm1.xm1", "xdut.xcore.xgm1.xmpa", "xdut.xcore.xgm2.xm1", "xdut.xcore.xgm2.xmpa",
        "xdut.xcore.xcmfb1.xmdp", "xdut.xcore.xcmfb1.xme1", "xdut.xcore.xhold1.xmswn"])
    keep = headroom.judged(found, headroom.subcircuits(NETLIST))
    assert sorted(entry[1] for entry in keep) == sorted([
        "xdut.xcore.xgm1.xm1", "xdut.xcore.xgm1.xmpa", "xdut.xcore.xgm2.xm1", "xdut.xcore.xgm2.xmpa",
        "xdut.xcore.xcmfb1.xme1"])


def test_extracted_variant_excluded_by_its_nets(monkeypatch):
    monkeypatch.setattr(headroom, "NOT_SATURATED", {"jamgm_ptcbvg": {"xmr1": "MOS resistor"}})
    schematic = headroom.subcircuits(
        ".subckt jamgm_ptcbvg vdd vss en vt ib\nXMR1 c rg vss vss sg13_lv_nmos w=1u l=5u\n"
        "XMG rg rg vss vss sg13_lv_nmos w=2u l=4.8u\n.ends\n")
    extracted = headroom.subcircuits(
        ".subckt jamgm_ptcbvg_a vdd vss en vt ib\nX0 vss x1_rg x1_c vss sg13_lv_nmos w=1u l=5u\n"
        "X1 x1_rg x1_rg vss vss sg13_lv_nmos w=2u l=4.8u\n.ends\n"
        ".subckt jamgm_afe avdd vss\nXgen2 avdd vss en vt2 ib jamgm_ptcbvg_a\n.ends\n")
    keep = headroom.judged(headroom.devices(extracted), schematic)
    # the resistor, drawn with drain and source swapped, is known by its nets; the diode is judged
    assert [(entry[0], entry[1]) for entry in keep] == [("jamgm_ptcbvg", "xdut.xgen2.x1")]


def test_stale_exclusion_fails(monkeypatch):
    monkeypatch.setattr(headroom, "NOT_SATURATED", {"jamgm_cmfb": {"xmgone": "removed device"}})
    with pytest.raises(headroom.HeadroomError, match="xmgone"):
        headroom.judged(headroom.devices(headroom.subcircuits(NETLIST)), headroom.subcircuits(NETLIST))


def keep_and_log(exclusions, margins):
    keep = headroom.judged(headroom.devices(headroom.subcircuits(NETLIST)), headroom.subcircuits(NETLIST))
    lines = [f"margin {offset} {path} {margins.get((offset, path), 0.2)} 1e-05"
             for offset in headroom.OFFSETS_MV for _, path, _, _, _ in keep]
    return keep, "\n".join(lines)


@pytest.mark.parametrize("first, second", [(0.031, 0.087), (0.087, 0.031)])
def test_least_margin_per_block_in_either_order(exclusions, first, second):
    keep, log = keep_and_log(exclusions, {
        (-50, "xdut.xcore.xgm1.xm1"): first, (50, "xdut.xcore.xgm2.xmpa"): second,
        (0, "xdut.xcore.xcmfb1.xme1"): -0.012})
    result = headroom.figures(headroom.parse(log, keep), keep)
    assert result["gm_mv"] == pytest.approx(31.0)
    assert result["cmfb_mv"] == pytest.approx(-12.0)
    assert result["worst_mv"] == pytest.approx(-12.0)


def test_missing_and_garbled_lines_fail(exclusions):
    keep, log = keep_and_log(exclusions, {})
    with pytest.raises(headroom.HeadroomError, match="missing"):
        headroom.parse("\n".join(log.splitlines()[1:]), keep)
    with pytest.raises(headroom.HeadroomError, match="garbled"):
        headroom.parse(log.replace("0.2 1e-05", "nan? 1e-05", 1), keep)
    with pytest.raises(headroom.HeadroomError, match="not a number"):
        headroom.parse(log.replace("0.2 1e-05", "nan 1e-05", 1), keep)


def test_device_that_is_off_fails(exclusions):
    keep, log = keep_and_log(exclusions, {})
    log = log.replace("xdut.xcore.xgm2.xm1 0.2 1e-05", "xdut.xcore.xgm2.xm1 0.4 2e-12", 1)
    with pytest.raises(headroom.HeadroomError, match="off"):
        headroom.figures(headroom.parse(log, keep), keep)
