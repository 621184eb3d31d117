* Jamgm cmfb: return ratio of both CM loops by Tian's double injection at the sense inputs
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0
Xdut avdd 0 en precharge hold inp inn vcm outp outn n1p n1n n2p n2n s1p s1n s2p s2n jamgm_core

* Each loop is cut in both sense wires at once, so the probe sees the CM half-circuit: equal voltage
* injections in series, and the unit current injection split between the two wires. One loop is
* measured at a time; the other stays closed through its probe sources at zero.
Vprobe1p n1p s1p dc 0 ac 0
Vprobe1n n1n s1n dc 0 ac 0
Iprobe1p 0 n1p dc 0 ac 0
Iprobe1n 0 n1n dc 0 ac 0
Vprobe2p n2p s2p dc 0 ac 0
Vprobe2n n2n s2n dc 0 ac 0
Iprobe2p 0 n2p dc 0 ac 0
Iprobe2n 0 n2n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Each loop is measured running (hold low) and in the last 50 ns of hold, with the states shorted and
* RZB bypassed. hold is driven at the en source's level.
let hold_level = @Vens[dc]
set suffix = ""
foreach held 0 1
  if $held = 1
    alter Vholds dc = hold_level
    set suffix = "_hold"
  end

  * voltage then current injection
  foreach loop 1 2
    alter Vprobe{$loop}p acmag = 1
    alter Vprobe{$loop}n acmag = 1
    ac dec 40 1e4 3e9
    set voltage_plot = $curplot
    alter Vprobe{$loop}p acmag = 0
    alter Vprobe{$loop}n acmag = 0
    alter Iprobe{$loop}p acmag = 0.5
    alter Iprobe{$loop}n acmag = 0.5
    ac dec 40 1e4 3e9
    alter Iprobe{$loop}p acmag = 0
    alter Iprobe{$loop}n acmag = 0
    let v1 = ({$voltage_plot}.v(n{$loop}p) + {$voltage_plot}.v(n{$loop}n)) / 2
    let i1 = {$voltage_plot}.i(Vprobe{$loop}p) + {$voltage_plot}.i(Vprobe{$loop}n)
    let v2 = (v(n{$loop}p) + v(n{$loop}n)) / 2
    let i2 = i(Vprobe{$loop}p) + i(Vprobe{$loop}n)
    wrdata cmfb{$loop}{$suffix}.txt v1 i1 v2 i2
  end
end
.endc
.end
