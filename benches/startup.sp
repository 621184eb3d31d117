* Jamgm startup: the tail line vt from en rising, start-up branches acting
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=16.9n
.include $ROOT/benches/harness_tran.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0

.control
set wr_singlescale
set wr_vecnames
save xdut.xafe.xcore.vt en
tran 100p 400n 0 100p

* Both generators drive this one line
let vt = v(xdut.xafe.xcore.vt)
let en = v(en)
wrdata startup.txt vt en
.endc
.end
