* Jamgm dr4: one transconductor biased by both generators, Gm at 10 MHz and its excess phase at 150 MHz
.include $ROOT/benches/gm_fixture.inc
Vip inp 0 dc {cm} ac 0.5
Vin inn 0 dc {cm} ac -0.5

.control
ac dec 20 1e6 1e9
let gm = 2 * i(Vop)
let gmag = abs(gm)
let lag = -180 / pi * cph(gm)
meas ac gm10 find gmag at=10e6
meas ac lag150 find lag at=150e6
let gm_us = gm10 * 1e6
echo "gm_us = $&gm_us"
echo "phase_lag_deg = $&lag150"
op
let vt2_v = v(vt2)
let vt3_v = v(vt3)
echo "vt2_v = $&vt2_v"
echo "vt3_v = $&vt3_v"
.endc
.end
