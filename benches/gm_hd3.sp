* Jamgm gm_hd3: HD3 of one transconductor at 100 mV peak differential, 10 MHz, tail gates set for 400 uS
.param cm=0.65 vt=0.4
.option method=gear reltol=1e-5
Vavdd avdd 0 {vdd}
Vt2 vt2 0 {vt}
Vt3 vt3 0 {vt}
Vop outp 0 {cm}
Von outn 0 {cm}
Vip inp 0 dc {cm} ac 0.5 sin({cm} 50m 10e6)
Vin inn 0 dc {cm} ac -0.5 sin({cm} -50m 10e6)
Xgm avdd 0 inp inn outp outn vt2 vt3 avdd jamgm_gm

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

set wr_singlescale
set wr_vecnames
tran 50p 400n 0 50p
let vod = i(vop) - i(von)
wrdata gm_hd3.txt vod
.endc
.end
