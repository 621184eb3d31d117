* Jamgm startup: the tail line vt from en rising, start-up branches acting
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=12.3n
.include $ROOT/benches/harness_tran.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0

.control
set wr_singlescale
set wr_vecnames
save xdut.xafe.xcore.vt en
tran 100p 400n 0 100p

* Both generators drive the one line vt, so the post's vt2 and vt3 columns both carry it
let vt2 = v(xdut.xafe.xcore.vt)
let vt3 = v(xdut.xafe.xcore.vt)
let en = v(en)
wrdata startup.txt vt2 vt3 en
.endc
.end
