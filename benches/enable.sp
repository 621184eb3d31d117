* Jamgm enable: 100 mV DC differential input, en rising 100 ps before clk falls, the latest release
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=16.9n
.include $ROOT/benches/harness_tran.inc

Vsp sp cmsrc 50m
Vsn sn cmsrc -50m

.control
set wr_singlescale
set wr_vecnames
save outp outn en ready xdut.precharge xdut.hold vcm
tran 100p 1u 0 100p
let en = v(en)
let ready = v(ready)
let precharge = v(xdut.precharge)
let hold = v(xdut.hold)
wrdata enable.txt outp outn en ready precharge hold vcm
.endc
.end
