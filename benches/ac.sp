* Jamgm ac: differential response, source to ADC input
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

Vsp sp cmsrc dc 0 ac 0.5
Vsn sn cmsrc dc 0 ac -0.5
Xdut avdd 0 en precharge hold inp inn vcm outp outn jamgm_afe

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 3e9
let h = v(outp,outn)
wrdata ac.txt h

* supply sweep at the corner's process and temperature
* Vavdd and Vens are altered together, because en must sit at the level of the supply it drives.
foreach label 108 120 132
  let supply = $label / 100
  alter vavdd dc = $&supply
  alter vens dc = $&supply
  ac dec 40 1e6 3e9
  let h = v(outp,outn)
  wrdata ac_{$label}.txt h
end
.endc
.end
