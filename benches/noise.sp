* Jamgm noise: input-referred noise, 200 ohm source made noiseless
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

* one source drives both sides, so inoise is the differential input density
Vin vin 0 dc 0 ac 1
Esp sp cmsrc vin 0 0.5
Esn sn cmsrc vin 0 -0.5
Xdut avdd 0 en precharge hold inp inn vcm outp outn jamgm_afe

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Vin dec 20 1e6 1e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
