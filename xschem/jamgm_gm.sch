v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jamgm_gm: double NMOS pair transconductor, Gm = 2(gmA + gmB), 400 uS at every corner} -400 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -540 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -510 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -450 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -420 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -390 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=vt2}
C {devices/ipin.sym} -400 -330 0 0 {name=p8 lab=vt3}

T {input pairs} -120 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=da}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=sa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {4:1 doublet: M1 and M4 8u, M2 and M3 2u, skewed in opposite directions so the built-in offsets cancel and the Gm curve flattens. 4:1 gave the lowest HD3 of 3:1, 3.5:1 and 4:1 at ff_cold, where the overdrive is least} -160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=db}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=sa}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 lab=da}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 lab=sb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 170 0 1 {name=l13 lab=db}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l15 lab=sb}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}

T {tails} -120 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MTA l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.16p ad=8.16p ps=48.68u pd=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 370 0 1 {name=l17 lab=sa}
C {devices/lab_pin.sym} 80 400 0 0 {name=l18 lab=vt2}
C {devices/lab_pin.sym} 120 430 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 400 0 1 {name=l20 lab=vss}
T {wide for a low Vdsat at ss_hot with the input CM 50 mV below the node CM, and no wider, so that vt stays above 0.15 V at ff_hot. One finger, see Transconductor tails lost a fifth of their current with two fingers} -160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MTB l=0.5u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.16p ad=8.16p ps=48.68u pd=48.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 370 0 1 {name=l21 lab=sb}
C {devices/lab_pin.sym} 480 400 0 0 {name=l22 lab=vt3}
C {devices/lab_pin.sym} 520 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l24 lab=vss}

T {PMOS loads and output copies} -120 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.18u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 lab=da}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l27 lab=da}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l28 lab=vdd}
T {wide for a low VSG, so the input drains keep 50 mV over Vdsat at ss_hot with the input CM 50 mV above the node CM. Short L for speed, and the rppd in series with each MIM cancels the lag left at 150 MHz} -160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPB l=0.18u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l30 lab=db}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l31 lab=db}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPA1 l=0.18u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l34 lab=da}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPB1 l=0.18u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l38 lab=db}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l39 lab=outn}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPA2 l=0.18u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l42 lab=da}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l43 lab=na}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPB2 l=0.18u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l46 lab=db}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l47 lab=nb}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vdd}

T {NMOS mirrors, so IoP = I1 + I3 - I2 - I4} 700 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNA l=0.18u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 170 0 1 {name=l49 lab=na}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=na}
C {devices/lab_pin.sym} 820 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 lab=vss}
T {same L as the PMOS copies, so both halves of the output see like lag, 1.2u for matching} 700 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNB l=0.18u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l53 lab=nb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNA1 l=0.18u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l57 lab=outn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=na}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNB1 l=0.18u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l61 lab=outp}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 lab=vss}

T {wire loads} 1200 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=CP1 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l65 lab=da}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=CP2 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l67 lab=db}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=CP3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l69 lab=na}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -200 0 0 {name=CP4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l71 lab=nb}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -200 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l73 lab=sa}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -230 0 1 {name=l75 lab=sb}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l76 lab=vss}
T {about 20 um of Metal1 and Metal2 per inner net at 0.15 to 0.2 fF/um, 30 um on da, db, sa and sb} 1200 -120 0 0 0.2 0.2 {}
