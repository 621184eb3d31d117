* RC low-pass that writes wrdata tables for the reader tests
v1 in 0 dc 0 ac 1 pulse(0 1 1n 100p 100p 20n 40n)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 10g
let h = v(out)/v(in)
let hmag = mag(h)
wrdata ac.txt h hmag
tran 10p 10n
wrdata tran.txt v(in) v(out)
.endc
.end
