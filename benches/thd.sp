* Jamgm thd: 10 MHz, 200 mVpp differential, whole macro with its sequencer
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=5n
.include $ROOT/benches/harness_tran.inc

Vsp sp cmsrc SIN(0 50m 10e6)
Vsn sn cmsrc SIN(0 -50m 10e6)

.control
set wr_singlescale
set wr_vecnames
save outp outn
* A 100 ps maximum step gave the same THD as 50 ps to 0.001 dB at tt and ss_cold, in two thirds of the time
tran 100p 400n 0 100p
let vod = v(outp) - v(outn)
wrdata thd.txt vod
.endc
.end
