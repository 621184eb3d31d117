* Jamgm gm_drawn: one transconductor with its tail gates at the corner's vt, Gm, excess phase and current
.param cm=0.65
Vavdd avdd 0 {vdd}
Vt2 vt2 0 {vt}
Vt3 vt3 0 {vt}
Vop outp 0 {cm}
Von outn 0 {cm}
Vip inp 0 dc {cm} ac 0.5
Vin inn 0 dc {cm} ac -0.5
Xgm avdd 0 inp inn outp outn vt2 vt3 avdd jamgm_gm

.control
ac dec 20 1e6 10e9
let gm = 2 * i(vop)
let gmag = abs(gm)
let lag = -180 / pi * cph(gm)
meas ac gm10 find gmag at=10e6
meas ac lag150 find lag at=150e6
meas ac lag1g find lag at=1e9
let gm_us = gm10 * 1e6
echo "gm_us = $&gm_us"
echo "phase_lag_deg = $&lag150"
echo "phase_lag_1g_deg = $&lag1g"
destroy

op
let cell_ua = -1e6 * i(vavdd)
echo "cell_current_ua = $&cell_ua"
let vos_in_mv = 1e3 * (i(vop) - i(von)) / 400e-6
echo "vos_in_mv = $&vos_in_mv"
.endc
.end
