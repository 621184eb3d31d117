* Jamgm ptcbvg_drawn: vt and ib of both drawn bias generators against the schematic generator at the same widths
*
* Each drawn variant and a schematic copy of it (jamgm_ptcbvg with the same wr2 and wrb) see the same loads:
* the eight 12u/0.5u tail gates of the four transconductors with 20 fF of route on vt, and the core copy ib
* into the 1u/1u nbias diode of jamgm_ref, which both generators of a pair share as in the front end.
* en rises through 500 ohm with a 100 ps edge, and vt and ib are read 1 us later. settle_*_ns is the time
* from en until vt stays within 1 % of its final value, and overshoot_*_pct its peak over the final value,
* for the drawn and the schematic generator.
*
* The row holds the worse vt error of the two variants to 1 mV. The sizing script's report puts dGm/dVT at
* 0.9 to 1.9 % per mV over the five corners (1.2 % at tt), so 1 mV is about 1 % of Gm. The figures of the
* last run are in Bias generator layout, Sign-off.
.include $ROOT/build/netlist/jamgm_ptcbvg.spice
.include $ROOT/build/netlist/jamgm_ptcbvg_widths.spice

.param ten=20n
Vavdd avdd 0 {vdd}
Ven ens 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
Ren ens en 500

* tail gates of four transconductors, tail drains near their operating point
.subckt tails vt vs
XT1 vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1
XT2 vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1
XT3 vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1
XT4 vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1
XT5 vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1
XT6 vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1
XT7 vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1
XT8 vs vt 0 0 sg13_lv_nmos w=12u l=0.5u ng=1 m=1
XW vt 0 cparasitic C=20f
.ends tails
Vs vs 0 0.3

* drawn pair
Xa avdd 0 en vta iba jamgm_ptcbvg_a
Xb avdd 0 en vtb ibb jamgm_ptcbvg_b
Xta vta vs tails
Xtb vtb vs tails
Via iba nbias 0
Vib ibb nbias 0
XMNB nbias nbias 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* schematic pair
Xra avdd 0 en vtra ibra jamgm_ptcbvg wr2={wr2_a} wrb={wrb_a}
Xrb avdd 0 en vtrb ibrb jamgm_ptcbvg wr2={wr2_b} wrb={wrb_b}
Xtra vtra vs tails
Xtrb vtrb vs tails
Vira ibra nbiasr 0
Virb ibrb nbiasr 0
XMNBR nbiasr nbiasr 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

.option method=gear reltol=1e-4

.control
tran 200p 1.02u 0 200p
meas tran end_vta find v(vta) at=1u
meas tran end_vtb find v(vtb) at=1u
meas tran end_vtra find v(vtra) at=1u
meas tran end_vtrb find v(vtrb) at=1u
meas tran end_iba find i(via) at=1u
meas tran end_ibb find i(vib) at=1u
meas tran end_ibra find i(vira) at=1u
meas tran end_ibrb find i(virb) at=1u
meas tran t_en when v(en)=0.5 rise=1
let outside_a = time * (abs(v(vta) - end_vta) gt 0.01 * end_vta)
let outside_b = time * (abs(v(vtb) - end_vtb) gt 0.01 * end_vtb)
let outside_ra = time * (abs(v(vtra) - end_vtra) gt 0.01 * end_vtra)
let outside_rb = time * (abs(v(vtrb) - end_vtrb) gt 0.01 * end_vtrb)
let settle_a_ns = 1e9 * (vecmax(outside_a) - t_en)
let settle_b_ns = 1e9 * (vecmax(outside_b) - t_en)
let settle_a_ref_ns = 1e9 * (vecmax(outside_ra) - t_en)
let settle_b_ref_ns = 1e9 * (vecmax(outside_rb) - t_en)
meas tran peak_a max v(vta)
meas tran peak_b max v(vtb)
meas tran peak_ra max v(vtra)
meas tran peak_rb max v(vtrb)
let vt_a_mv = 1e3 * end_vta
let vt_b_mv = 1e3 * end_vtb
let vt_a_ref_mv = 1e3 * end_vtra
let vt_b_ref_mv = 1e3 * end_vtrb
let ib_a_ua = 1e6 * end_iba
let ib_b_ua = 1e6 * end_ibb
let ib_a_ref_ua = 1e6 * end_ibra
let ib_b_ref_ua = 1e6 * end_ibrb
let vt_a_error_mv = 1e3 * (end_vta - end_vtra)
let vt_b_error_mv = 1e3 * (end_vtb - end_vtrb)
let ib_a_error_pct = 100 * (end_iba - end_ibra) / end_ibra
let ib_b_error_pct = 100 * (end_ibb - end_ibrb) / end_ibrb
let error_a = abs(vt_a_error_mv)
let error_b = abs(vt_b_error_mv)
let vt_error_mv = error_a * (error_a ge error_b) + error_b * (error_b gt error_a)
echo "vt_a_mv = $&vt_a_mv"
echo "vt_b_mv = $&vt_b_mv"
echo "vt_a_ref_mv = $&vt_a_ref_mv"
echo "vt_b_ref_mv = $&vt_b_ref_mv"
echo "ib_a_ua = $&ib_a_ua"
echo "ib_b_ua = $&ib_b_ua"
echo "ib_a_ref_ua = $&ib_a_ref_ua"
echo "ib_b_ref_ua = $&ib_b_ref_ua"
echo "vt_a_error_mv = $&vt_a_error_mv"
echo "vt_b_error_mv = $&vt_b_error_mv"
echo "ib_a_error_pct = $&ib_a_error_pct"
echo "ib_b_error_pct = $&ib_b_error_pct"
echo "vt_error_mv = $&vt_error_mv"
let overshoot_a_pct = 100 * (peak_a / end_vta - 1)
let overshoot_b_pct = 100 * (peak_b / end_vtb - 1)
let overshoot_a_ref_pct = 100 * (peak_ra / end_vtra - 1)
let overshoot_b_ref_pct = 100 * (peak_rb / end_vtrb - 1)
echo "settle_a_ns = $&settle_a_ns"
echo "settle_b_ns = $&settle_b_ns"
echo "settle_a_ref_ns = $&settle_a_ref_ns"
echo "settle_b_ref_ns = $&settle_b_ref_ns"
echo "overshoot_a_pct = $&overshoot_a_pct"
echo "overshoot_b_pct = $&overshoot_b_pct"
echo "overshoot_a_ref_pct = $&overshoot_a_ref_pct"
echo "overshoot_b_ref_pct = $&overshoot_b_ref_pct"
.endc
.end
