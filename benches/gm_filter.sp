* Jamgm gm_filter: filter response with the tail line forced to the value that gives one cell 400 uS, vcm forced to cm
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

Vsp sp cmsrc dc 0 ac 0.5
Vsn sn cmsrc dc 0 ac -0.5
Xdut avdd 0 en precharge hold inp inn vcm outp outn jamgm_afe

* Stand-ins for the generators and a centred vcm: the sources overdrive the block outputs inside the core
.param cm=0.65
Vforcecm vcm 0 dc {cm}
Vforce xdut.xcore.vt 0 dc 0.3

* test cell at the node CM, outputs held
Ecell cellcm 0 vcm 0 1
Vtop top cellcm 0
Vton ton cellcm 0
Vtip tip cellcm dc 0 ac 0.5
Vtin tin cellcm dc 0 ac -0.5
Xtest avdd 0 tip tin top ton xdut.xcore.vt xdut.xcore.vt avdd jamgm_gm

.control
set low = 0.05
set high = 0.9
repeat 18
  let mid = ($low + $high) / 2
  alter vforce dc = $&mid
  ac lin 1 10e6 10e6
  let gm_try = 2 * abs(i(vtop))
  if gm_try > 400e-6
    set high = "$&mid"
  else
    set low = "$&mid"
  end
  destroy
end
let vt_v = ($low + $high) / 2
echo "vt_v = $&vt_v"
alter vforce dc = $&vt_v

* response from the source to the ADC input
ac dec 40 1e6 3e9
let h = abs(v(outp,outn))
let hdb = db(h)
meas ac dc_db find hdb at=1e6
meas ac peak_db max hdb
let corner_db = dc_db - 3.0103
meas ac f3db when hdb=corner_db fall=1
let cutoff_mhz = f3db / 1e6
let peaking_db = peak_db - dc_db
echo "cutoff_mhz = $&cutoff_mhz"
echo "peaking_db = $&peaking_db"
echo "dc_gain_db = $&dc_db"
destroy

* node CM, current and offset
op
let vcm_v = v(vcm)
let node1_cm_v = (v(xdut.n1p) + v(xdut.n1n)) / 2
let node2_cm_v = (v(xdut.n2p) + v(xdut.n2n)) / 2

echo "vcm_v = $&vcm_v"
echo "node1_cm_v = $&node1_cm_v"
echo "node2_cm_v = $&node2_cm_v"
let vos_mv = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos_mv"
let avdd_ua = -1e6 * i(vavdd)
echo "avdd_ua = $&avdd_ua"
.endc
.end
