* One transconductor biased by both generators, its outputs held at the CM to read the short-circuit
* current, and three more cells loading the tail line as in the filter. The bench drives inp and inn.
* Vtie joins the generators' outputs into the tail line, as jamgm_afe does.
.param cm=0.65
Vavdd avdd 0 {vdd}
Ven en 0 {vdd}

Xgen2 avdd 0 en vt2 ib jamgm_ptcbvg_a
Xgen3 avdd 0 en vt3 ib jamgm_ptcbvg_b
Vtie vt2 vt3 0
XMload ib ib 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

Vop outp 0 {cm}
Von outn 0 {cm}
Xgm avdd 0 inp inn outp outn vt2 vt3 avdd jamgm_gm

Vcm cmnode 0 {cm}
Xload1 avdd 0 cmnode cmnode cmnode cmnode vt2 vt3 avdd jamgm_gm
Xload2 avdd 0 cmnode cmnode cmnode cmnode vt2 vt3 avdd jamgm_gm
Xload3 avdd 0 cmnode cmnode cmnode cmnode vt2 vt3 avdd jamgm_gm
