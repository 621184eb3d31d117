* Jamgm dr4: one transconductor biased by both generators, Gm at 10 MHz and its excess phase at 150 MHz
.param cm=0.6
Vavdd avdd 0 {vdd}
Ven en 0 {vdd}

Xgen2 avdd 0 en vt2 ib jamgm_ptcbvg
Xgen3 avdd 0 en vt3 ib jamgm_ptcbvg lcore=0.6u
XMload ib ib 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* measured cell, outputs held at the CM to read the short-circuit current
Vip inp 0 dc {cm} ac 0.5
Vin inn 0 dc {cm} ac -0.5
Vop outp 0 {cm}
Von outn 0 {cm}
Xgm avdd 0 inp inn outp outn vt2 vt3 jamgm_gm

* the three other cells load vt2 and vt3 as in the filter
Vcm cmnode 0 {cm}
Xload1 avdd 0 cmnode cmnode cmnode cmnode vt2 vt3 jamgm_gm
Xload2 avdd 0 cmnode cmnode cmnode cmnode vt2 vt3 jamgm_gm
Xload3 avdd 0 cmnode cmnode cmnode cmnode vt2 vt3 jamgm_gm

.control
ac dec 20 1e6 1e9
let gm = 2 * i(Vop)
let gmag = abs(gm)
let lag = -180 / pi * cph(gm)
meas ac gm10 find gmag at=10e6
meas ac lag150 find lag at=150e6
let gm_us = gm10 * 1e6
let phase_lag_deg = lag150
echo "gm_us = $&gm_us"
echo "phase_lag_deg = $&phase_lag_deg"
op
let vt2_v = v(vt2)
let vt3_v = v(vt3)
echo "vt2_v = $&vt2_v"
echo "vt3_v = $&vt3_v"
.endc
.end
