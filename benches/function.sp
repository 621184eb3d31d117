* Jamgm function: 10 MHz and 450 MHz tones through the whole macro with its sequencer
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=5n
.include $ROOT/benches/harness_tran.inc

* 100 mVpp differential of each tone
Vsp sp tonep SIN(0 25m 10e6)
Vtp tonep cmsrc SIN(0 25m 450e6)
Vsn sn tonen SIN(0 -25m 10e6)
Vtn tonen cmsrc SIN(0 -25m 450e6)

.control
set wr_singlescale
set wr_vecnames
save outp outn sp sn ready
tran 50p 400n 0 50p
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
wrdata function.txt vod vid
meas tran tready when v(ready)=0.6 rise=1
let ready_ns = tready * 1e9
echo "ready_ns = $&ready_ns"
.endc
.end
