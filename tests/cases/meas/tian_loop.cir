* Two-pole CM loop cut by a double-injection probe, once each way round
.param pi2 = 6.283185307179586

* Loop f: probe plus on the error amplifier output ef, minus on the gate gf
g1f 0 ef of 0 1m
r1f ef 0 10k
c1f ef 0 {100u / (pi2 * 5meg)}
g2f of 0 gf 0 2m
r2f of 0 5k
c2f of 0 {200u / (pi2 * 400meg)}
vprobef ef gf dc 0 ac 1
iprobef 0 ef dc 0 ac 0

* Loop b: the same loop, probe plus on the gate gb, minus on the amplifier output eb
g1b 0 eb ob 0 1m
r1b eb 0 10k
c1b eb 0 {100u / (pi2 * 5meg)}
g2b ob 0 gb 0 2m
r2b ob 0 5k
c2b ob 0 {200u / (pi2 * 400meg)}
vprobeb gb eb dc 0 ac 1
iprobeb 0 gb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1k 10g
let v1 = v(ef)
let i1 = i(vprobef)
let v1b = v(gb)
let i1b = i(vprobeb)
alter vprobef acmag = 0
alter iprobef acmag = 1
alter vprobeb acmag = 0
alter iprobeb acmag = 1
ac dec 100 1k 10g
let v1 = ac1.v1
let i1 = ac1.i1
let v2 = v(ef)
let i2 = i(vprobef)
wrdata cmfb_forward.txt v1 i1 v2 i2
let v1 = ac1.v1b
let i1 = ac1.i1b
let v2 = v(gb)
let i2 = i(vprobeb)
wrdata cmfb_backward.txt v1 i1 v2 i2
.endc
.end
