* Jamgm offset: differential output with the inputs at vcm
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0
Xdut avdd 0 en precharge hold inp inn vcm outp outn jamgm_afe

.control
op
let vos_mv = 1000 * (v(outp) - v(outn))
let ocm_v = (v(outp) + v(outn)) / 2
echo "vos_mv = $&vos_mv"
echo "ocm_v = $&ocm_v"
.endc
.end
