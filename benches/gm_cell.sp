* Jamgm gm_cell: one transconductor on fixed tail gate voltages, Gm set to 400 uS, phase, current and supply
.param cm=0.65 vt=0.4
Vavdd avdd 0 {vdd}
Vt2 vt2 0 {vt}
Vt3 vt3 0 {vt}
Vop outp 0 {cm}
Von outn 0 {cm}
Vip inp 0 dc {cm} ac 0.5
Vin inn 0 dc {cm} ac -0.5
Xgm avdd 0 inp inn outp outn vt2 vt3 avdd jamgm_gm

* Extraction renames the drawn cell's devices, so none is probed by name here. The headroom bench
* judges every saturated device of all four cells in the extracted front end.
.control
* tail voltage for 400 uS by bisection
set low = 0.05
set high = 0.9
repeat 18
  let mid = ($low + $high) / 2
  alter vt2 dc = $&mid
  alter vt3 dc = $&mid
  ac lin 1 10e6 10e6
  let gm_try = 2 * abs(i(vop))
  if gm_try > 400e-6
    set high = "$&mid"
  else
    set low = "$&mid"
  end
  destroy
end
let vt_v = ($low + $high) / 2
echo "vt_v = $&vt_v"
alter vt2 dc = $&vt_v
alter vt3 dc = $&vt_v

* Gm and excess phase at the nominal supply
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

* current and offset, then Gm against avdd at fixed tail voltage
op
set vnom = "$&v(avdd)"
let cell_ua = -1e6 * i(vavdd)
echo "cell_current_ua = $&cell_ua"
let vos_in_mv = 1e3 * (i(vop) - i(von)) / 400e-6
echo "vos_in_mv = $&vos_in_mv"
destroy
foreach step -0.12 0.12
  let vstep = $vnom + $step
  alter vavdd dc = $&vstep
  ac lin 1 10e6 10e6
  let gm_step = 2 * abs(i(vop))
  set gm_at_{$step} = "$&gm_step"
  destroy
end
let supply_pct_per_100mv = 100 * ($gm_at_0.12 - $gm_at_-0.12) / 400e-6 / 2.4
echo "supply_pct_per_100mv = $&supply_pct_per_100mv"
.endc
.end
