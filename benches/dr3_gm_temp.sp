Gm of jamgm_gm with both jamgm_ptcbvg generators from -40 to 85 C at one MOS corner
* Written for mos_tt and 1.2 V. python -m sizing check runs copies at every MOS corner and supply and
* compares them with the script; python -m sizing dr3 runs ss, tt and ff. Both run in build/sizing/benches.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include ../build/netlist/jamgm_ptcbvg.spice
.include ../build/netlist/jamgm_gm.spice

.param avdd=1.2
vdd vdd 0 {avdd}
ven en 0 {avdd}

xbias_a vdd 0 en vt2 iba jamgm_ptcbvg wr2=7u wrb=1.5u
xbias_b vdd 0 en vt3 ibb jamgm_ptcbvg wr2=7.75u wrb=2u
* tail line, as in jamgm_afe
vtie vt2 vt3 0
xla iba iba 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb ibb ibb 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vip inp 0 dc 0.65 ac 0.5
vin inn 0 dc 0.65 ac -0.5
vop outp 0 0.65
von outn 0 0.65
xgm vdd 0 inp inn outp outn vt2 vt3 vdd jamgm_gm
vcm cm 0 0.65
xload1 vdd 0 cm cm cm cm vt2 vt3 vdd jamgm_gm
xload2 vdd 0 cm cm cm cm vt2 vt3 vdd jamgm_gm
xload3 vdd 0 cm cm cm cm vt2 vt3 vdd jamgm_gm

.control
set num_threads=1
foreach t -40 -10 27 55 85
  set temp=$t
  op
  set vt2_now = "$&v(vt2)"
  set vt3_now = "$&v(vt3)"
  ac lin 1 10meg 10meg
  let gm = 2*mag(i(vop))
  echo "gm $t" $&gm $vt2_now $vt3_now
end
.endc
.end
