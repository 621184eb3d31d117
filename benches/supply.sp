* Jamgm supply: avdd and dvdd current after ready, clock running, inputs at vcm
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=5n
.include $ROOT/benches/harness_tran.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0

.control
save Vavdd#branch Vdvdd#branch ready
tran 100p 400n 0 100p
meas tran iavdd avg i(Vavdd) from=300n to=400n
meas tran idvdd avg i(Vdvdd) from=300n to=400n
let iavdd_ma = -1000 * iavdd
let idvdd_ma = -1000 * idvdd
let idd_ma = iavdd_ma + idvdd_ma
echo "iavdd_ma = $&iavdd_ma"
echo "idvdd_ma = $&idvdd_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
