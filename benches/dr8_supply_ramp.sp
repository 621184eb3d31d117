* Jamgm dr8: avdd and dvdd ramp together from zero with en tied high, 100 mV DC differential input
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies reach their corner value 200 ns after zero; the clock starts once they are valid
Vavdd avdd 0 PWL(0 0 200n {vdd})
Vdvdd dvdd 0 PWL(0 0 200n {dvdd})
Vclk clks 0 PULSE(0 {dvdd} 252n 100p 100p 4.9n 10n)
Rclk clks clk 500
Ren dvdd en 500

Ecm cmvcm 0 vcm 0 1
Vsp sp cmvcm 50m
Vsn sn cmvcm -50m
Rsp sp inp 100
Rsn sn inn 100
Cloadp outp 0 250f
Cloadn outn 0 250f

Xdut avdd dvdd 0 en clk inp inn vcm outp outn ready jamgm
.option method=gear reltol=1e-4

.control
save outp outn ready xdut.xafe.xcore.vt
tran 100p 1u 0 100p
let ocm = (v(outp) + v(outn)) / 2
let odm = v(outp) - v(outn)
meas tran ready_ns when v(ready)=0.6 rise=1
meas tran vt_v avg v(xdut.xafe.xcore.vt) from=900n to=1u
meas tran ocm_v avg ocm from=900n to=1u
meas tran odm_v avg odm from=900n to=1u
meas tran ready_end find v(ready) at=1u
let ready_ns = ready_ns * 1e9
let odm_mv = odm_v * 1e3
echo "ready_ns = $&ready_ns"
echo "ready_end_v = $&ready_end"
echo "vt_v = $&vt_v"
echo "ocm_v = $&ocm_v"
echo "odm_mv = $&odm_mv"
.endc
.end
