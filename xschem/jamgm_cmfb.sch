v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jamgm_cmfb: resistive CM sense, one-stage error amplifier, current correction on the node pair} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -610 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -580 0 0 {name=p3 lab=sp}
C {devices/ipin.sym} -400 -550 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=cp}
C {devices/iopin.sym} -400 -490 0 0 {name=p6 lab=cn}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 -430 0 0 {name=p8 lab=nbias}
C {devices/ipin.sym} -400 -400 0 0 {name=p9 lab=pbias}
C {devices/ipin.sym} -400 -370 0 0 {name=p10 lab=enb}
T {CM sense} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RSP w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=sp}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=s}
C {sg13g2_pr/rhigh.sym} 200 -300 0 0 {name=RSN w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l3 lab=sn}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l4 lab=s}
T {300 kohm each: 3.3 uS per side, under 1 % of Gm} -100 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CSP model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l5 lab=sp}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l6 lab=s}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CSN model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l7 lab=sn}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l8 lab=s}
T {6 fF across each resistor, so the sense node adds no pole in the loop} 400 -240 0 0 0.2 0.2 {}
T {error amplifier} -100 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=ME1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=s}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=ME2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=x2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
T {5 uA each; wide for a low VGS, so the tail keeps its VDS at ss_hot with vcm low} -100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MET l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 170 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 80 200 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 120 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l20 lab=vss}
T {2x the reference diode: 10 uA} -100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l22 lab=x1}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l23 lab=x1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l26 lab=x2}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l27 lab=x2}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPM l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l30 lab=x1}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l31 lab=y}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l32 lab=vdd}
T {diode loads keep the amplifier output low impedance, so the node capacitance is the only low pole} 0 -570 0 0 0.2 0.2 {}
T {correction} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MCP l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l37 lab=cp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 lab=cn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=y}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 lab=vss}
T {long L: little output conductance and noise on the integrator nodes} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MSP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l47 lab=cp}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MSN l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l50 lab=pbias}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l51 lab=cn}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l52 lab=vdd}
T {5 uA sources, balanced by the sinks at zero CM error} 1000 -570 0 0 0.2 0.2 {}
T {wire loads} 1400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -300 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l53 lab=s}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l55 lab=y}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -300 0 0 {name=CP3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l57 lab=x1}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -300 0 0 {name=CP4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l60 lab=vss}
T {power-down} 1400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l201 lab=cp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l202 lab=enb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l205 lab=cn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l206 lab=enb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l208 lab=vss}
T {pull the node pair to vss with en low: every pair it drives is then off, stack and all, so leakage falls by about 10x} 1400 50 0 0 0.2 0.2 {}
