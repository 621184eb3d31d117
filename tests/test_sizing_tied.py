import math

import pytest

from sizing import tied

KIT = """* mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""

NETLIST = """.subckt jamgm_ptcbvg vdd vss en vt ib wr2=2u wrb=2u
XMM1 a p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR2 z rg2 vss vss sg13_lv_nmos w=wr2 l=5u ng=1 m=1 as='0.34e-6*wr2' ad='0.34e-6*wr2'
XCC oc vss cap_cmim w=4u l=4u m=1
.ends
"""


def test_kit_avt_reads_both_kinds():
    assert tied.kit_avt(KIT) == {"nmos": pytest.approx(0.0039), "pmos": pytest.approx(0.0022)}


def test_kit_avt_without_pmos_fails():
    with pytest.raises(ValueError):
        tied.kit_avt(KIT.replace("pmos_delvto", "pmos_delvtx"))


def test_pelgrom_halves_with_four_times_the_area():
    assert tied.pelgrom(0.0039, 2.0, 2.0) == pytest.approx(1.95e-3)
    assert tied.pelgrom(0.0039, 4.0, 4.0) == pytest.approx(0.975e-3)
    with pytest.raises(ValueError):
        tied.pelgrom(0.0039, 0.0, 1.0)


def test_probed_puts_a_source_on_every_gate():
    text, sizes = tied.probed(NETLIST)
    assert sizes == {"MM1": ("pmos", "4u", "1u"), "MR2": ("nmos", "wr2", "5u")}
    assert "XMM1 a g_MM1 vdd vdd sg13_lv_pmos" in text
    assert "VGMM1 g_MM1 p 0" in text
    assert "VGMR2 g_MR2 rg2 0" in text
    assert text.startswith(".subckt jamgm_ptcbvg_probe vdd vss en vt ib wr2=2u wrb=2u")
    assert "XCC oc vss cap_cmim" in text


def test_probed_rejects_a_garbled_mos_line():
    with pytest.raises(ValueError):
        tied.probed(NETLIST.replace("XMM1 a p vdd vdd sg13_lv_pmos", "XMM1 a p vdd sg13_lv_pmos"))
    with pytest.raises(ValueError):
        tied.probed(NETLIST.replace(".subckt jamgm_ptcbvg ", ".subckt other "))


def test_length_resolves_parameters():
    assert tied.length_um("wr2", {"wr2": "7.5u"}) == pytest.approx(7.5)
    assert tied.length_um("5u", {}) == pytest.approx(5.0)
    assert tied.length_um("2e-06", {}) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        tied.length_um("wrb", {})


def test_sample_sigma():
    assert tied.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ValueError):
        tied.sample_sigma([1.0])
    with pytest.raises(ValueError):
        tied.sample_sigma([1.0, float("nan"), 2.0])


@pytest.mark.parametrize("order", [("MA", "MB"), ("MB", "MA")])
def test_contributions_rank_by_size_and_keep_sign(order):
    slopes = {"MA": 2.0, "MB": -0.5}
    sigmas = {"MA": 1e-3, "MB": 8e-3}
    rows, total = tied.contributions({name: slopes[name] for name in order},
                                     {name: sigmas[name] for name in order})
    assert [row[0] for row in rows] == ["MB", "MA"]
    assert rows[0][3] == pytest.approx(-4e-3)
    assert rows[1][3] == pytest.approx(2e-3)
    assert total == pytest.approx(math.sqrt(20) * 1e-3)


def test_contributions_need_the_same_devices():
    with pytest.raises(ValueError):
        tied.contributions({"MA": 1.0}, {"MB": 1e-3})
