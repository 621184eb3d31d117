* Jamgm ac: differential response, source to ADC input
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

Vsp sp cmsrc dc 0 ac 0.5
Vsn sn cmsrc dc 0 ac -0.5
Xdut avdd 0 en hold inp inn vcm outp outn jamgm_afe

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 3e9
let h = v(outp,outn)
wrdata ac.txt h
.endc
.end
