* Jamgm powerdown: en held low, clock running, avdd and dvdd currents over 20 clock periods
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=1
.include $ROOT/benches/harness_tran.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0

.control
save Vavdd#branch Vdvdd#branch
tran 100p 300n 0 100p
meas tran iavdd avg i(Vavdd) from=100n to=300n
meas tran idvdd avg i(Vdvdd) from=100n to=300n
let iavdd_ua = -1e6 * iavdd
let idvdd_ua = -1e6 * idvdd
let ipd_ua = iavdd_ua + idvdd_ua
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
