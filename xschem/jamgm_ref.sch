v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jamgm_ref: en buffer on avdd, bias lines, and vcm} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -610 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -550 0 0 {name=p4 lab=en_a}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=enb_a}
C {devices/opin.sym} -400 -430 0 0 {name=p8 lab=vcm}
C {devices/opin.sym} -400 -400 0 0 {name=p9 lab=nbias}
C {devices/opin.sym} -400 -370 0 0 {name=p10 lab=pbias}
T {en buffered onto avdd} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=enb_a}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=enb_a}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=enb_a}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l11 lab=en_a}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l13 lab=en_a}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l14 lab=enb_a}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l16 lab=vss}
T {every analog switch takes en from here, so dvdd below avdd leaves no PMOS half on} -100 -50 0 0 0.2 0.2 {}
T {bias lines} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l20 lab=vss}
T {reference diode: both generators source their core copy (ib) into nbias, about 5 uA} 400 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MNBD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l22 lab=enb_a}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l24 lab=vss}
T {pulls nbias low in power-down} 650 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l31 lab=pbias}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l32 lab=vdd}
T {PMOS reference for the CMFB sources; W/L 2 so that MSP keeps its VDS - Vdsat at ss_hot} 850 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MPPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l34 lab=en_a}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l35 lab=pbias}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l36 lab=vdd}
T {pulls pbias high in power-down} 1050 -370 0 0 0.2 0.2 {}
T {vcm} 400 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MTR l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 270 0 1 {name=l37 lab=r1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 520 330 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 300 0 1 {name=l40 lab=vss}
T {1:1 with the reference diode, about 5 uA at tt} 400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MPR1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 70 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l42 lab=r1}
C {devices/lab_pin.sym} 720 130 0 1 {name=l43 lab=r1}
C {devices/lab_pin.sym} 720 100 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MPR2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 70 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l46 lab=r1}
C {devices/lab_pin.sym} 920 130 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 920 100 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=RCM w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l50 lab=r2}
T {80 um of rppd carries a copy of nbias and sets the level: vcm reads 0.56 to 0.73 V from ff_hot to ss_cold, inside the transconductor window at each corner. A tail current copy here swung 0.47 to 0.73 V.} 1050 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MIR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l51 lab=r2}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l52 lab=g}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l54 lab=vss}
T {VGS multiplier, 1 + RM1/RM2 = 1.13: a larger factor put vcm 0.8 V at ss_cold, above the transconductor window} 1250 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CVCM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l56 lab=vss}
T {150 fF keeps vcm quiet against the CMFB gates} 1450 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=CP1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l57 lab=r1}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l59 lab=r2}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 200 0 0 {name=CP3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l61 lab=enb_a}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=CP4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l63 lab=en_a}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l64 lab=vss}
T {en_a runs to both generators, about 60 um} 1700 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 500 0 0 {name=RM1 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l65 lab=r2}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l66 lab=g}
C {sg13g2_pr/rhigh.sym} 1300 650 0 0 {name=RM2 w=0.5e-6 l=150e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 620 0 1 {name=l67 lab=g}
C {devices/lab_pin.sym} 1300 680 0 1 {name=l68 lab=vss}
T {about 400 kohm to vss: 1 uA of the 5 uA} 1350 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 200 0 0 {name=CP5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l69 lab=g}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l70 lab=vss}
