* Jamgm gm_thd: 10 MHz, 200 mVpp differential, whole macro, the tail line forced to vt and vcm to cm
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=5n
.include $ROOT/benches/harness_tran.inc

Vsp sp cmsrc SIN(0 50m 10e6)
Vsn sn cmsrc SIN(0 -50m 10e6)

* Stand-ins for compensated generators and a centred vcm, which overdrive the block outputs. Take vt for
* each corner from gm_filter (the tail gate voltage that gives one cell 400 uS).
.param vt=0.252 cm=0.65
Vforcecm vcm 0 dc {cm}
Vforce xdut.xafe.xcore.vt 0 dc {vt}

* A 1 Tohm shunt on every node lets the operating point converge at ss_cold with the source CM 50 mV
* above vcm, where gmin and source stepping both fail. It moves nothing that the bench measures.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 50p 400n 0 50p
let vod = v(outp) - v(outn)
wrdata thd.txt vod
.endc
.end
