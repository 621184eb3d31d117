* Jamgm dr6: HD3 of one transconductor at 100 mV peak differential, 10 MHz, biased by both generators
.include $ROOT/benches/gm_fixture.inc
Vip inp 0 SIN({cm} 50m 10e6)
Vin inn 0 SIN({cm} -50m 10e6)
.option method=gear reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
tran 50p 400n 0 50p
let vod = i(Vop) - i(Von)
wrdata dr6.txt vod
.endc
.end
