* Jamgm finger_width: current per um of single wide fingers against 4 um fingers, NMOS and PMOS
Vg g 0 0.5
Vdn dn 0 0.6
Vsup vsup 0 1.2
Vgp gp 0 0.6
Vdp dp 0 0.6
Vn2 dn2 0 0.6
Vn4 dn4 0 0.6
Vn8 dn8 0 0.6
Vn24 dn24 0 0.6
Vn24f dn24f 0 0.6
Vp4 dp4 0 0.6
Vp48 dp48 0 0.6
Xn2 dn2 g 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Xn4 dn4 g 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
Xn8 dn8 g 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1
Xn24 dn24 g 0 0 sg13_lv_nmos w=24u l=0.5u ng=1 m=1
Xn24f dn24f g 0 0 sg13_lv_nmos w=24u l=0.5u ng=6 m=1
Xp4 dp4 gp vsup vsup sg13_lv_pmos w=4u l=0.5u ng=1 m=1
Xp48 dp48 gp vsup vsup sg13_lv_pmos w=48u l=0.5u ng=1 m=1

.control
op
let nmos_2u_ua = -1e6 * i(Vn2) / 2
let nmos_4u_ua = -1e6 * i(Vn4) / 4
let nmos_8u_ua = -1e6 * i(Vn8) / 8
let nmos_24u_ua = -1e6 * i(Vn24) / 24
let nmos_24u_ng6_ua = -1e6 * i(Vn24f) / 24
let pmos_4u_ua = 1e6 * i(Vp4) / 4
let pmos_48u_ua = 1e6 * i(Vp48) / 48
echo "nmos_2u_ua = $&nmos_2u_ua"
echo "nmos_4u_ua = $&nmos_4u_ua"
echo "nmos_8u_ua = $&nmos_8u_ua"
echo "nmos_24u_ua = $&nmos_24u_ua"
echo "nmos_24u_ng6_ua = $&nmos_24u_ng6_ua"
echo "pmos_4u_ua = $&pmos_4u_ua"
echo "pmos_48u_ua = $&pmos_48u_ua"
.endc
.end
