* Jamgm powerdown: en held low, clock running, avdd and dvdd currents over 20 clock periods
.include $ROOT/spice/jamgm.spice
.include $ROOT/build/synth/jamgm_seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ten=1
.include $ROOT/benches/harness_tran.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0

.control
save Vavdd#branch Vdvdd#branch clks
tran 100p 300n 0 100p
meas tran iavdd avg i(Vavdd) from=100n to=300n
meas tran idvdd avg i(Vdvdd) from=100n to=300n
let iavdd_ua = -1e6 * iavdd
let idvdd_ua = -1e6 * idvdd
let ipd_ua = iavdd_ua + idvdd_ua
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "ipd_ua = $&ipd_ua"

* unequal supplies: dvdd at its low limit, avdd at the corner's
* alterparam moves the clock, en and the hold nodeset with dvdd, as the harness derives them from it
alterparam dvdd = 1.08
reset
tran 100p 300n 0 100p
meas tran iavdd_mixed avg i(Vavdd) from=100n to=300n
meas tran idvdd_mixed avg i(Vdvdd) from=100n to=300n
meas tran clk_mixed max v(clks) from=100n to=300n
let iavdd_mixed_ua = -1e6 * iavdd_mixed
let idvdd_mixed_ua = -1e6 * idvdd_mixed
let ipd_mixed_ua = iavdd_mixed_ua + idvdd_mixed_ua
* A clock left at the corner's supply would leave the mixed figures unprinted, and the row failed.
if abs(clk_mixed - 1.08) < 1e-3
  echo "iavdd_mixed_ua = $&iavdd_mixed_ua"
  echo "idvdd_mixed_ua = $&idvdd_mixed_ua"
  echo "ipd_mixed_ua = $&ipd_mixed_ua"
end
.endc
.end
