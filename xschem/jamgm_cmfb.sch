v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jamgm_cmfb: resistive CM sense, one-stage error amplifier with lag-lead output, current correction on the node pair} -400 -700 0 0 0.4 0.4 {}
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
C {devices/ipin.sym} -400 -340 0 0 {name=p11 lab=hold}
C {devices/ipin.sym} -400 -310 0 0 {name=p12 lab=en}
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
T {6 fF across each resistor; larger would load the integrators differentially} 400 -240 0 0 0.2 0.2 {}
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
T {about 2.5 uA each, near weak inversion: low VGS keeps the tail saturated at ss_hot} -100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MET l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 170 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 80 200 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 120 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l20 lab=vss}
T {1:1 with the reference diode, about 5 uA} -100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPD1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l22 lab=x1}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l23 lab=x1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPD2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l26 lab=x2}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l27 lab=x2}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l28 lab=vdd}
T {wide diodes: low VSG leaves the input pair its VDS at 1.08 V} 0 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPM l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l30 lab=x1}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l31 lab=y}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MPM2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l34 lab=x2}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l35 lab=z}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l36 lab=vdd}
T {mirrors at 1:2: half the output current for the same DC gain, so RZ and CC stay small} 400 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MND l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l37 lab=z}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 lab=z}
C {devices/lab_pin.sym} 620 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNO l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 lab=y}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 lab=z}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 lab=vss}
T {L = 2u on both output devices: about 1 Mohm at y, 36 dB of loop gain at the worst corner} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -300 0 0 {name=RZA w=0.5e-6 l=10.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l45 lab=y}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l46 lab=yz}
C {sg13g2_pr/rhigh.sym} 900 -300 0 0 {name=RZB w=0.5e-6 l=10.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l253 lab=yz}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l254 lab=yc}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l47 lab=yc}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l48 lab=vss}
T {lag-lead load: about 55 kohm and 0.6 pF put the crossover at 3 to 18 MHz with about 55 degrees at the cold corners, which bind the phase margin. The 28 um CC of before crossed at 1.4 MHz at ss_hot and left a 100 ns tail after hold.} 800 -240 0 0 0.2 0.2 {}
T {correction} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MCP l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l49 lab=cp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 820 30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MCN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l53 lab=cn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l56 lab=vss}
T {small gate: the pole at y stays far above the crossover} 800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 lab=pbias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l59 lab=cp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MSN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l62 lab=pbias}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l63 lab=cn}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l64 lab=vdd}
T {2:1 with the pbias diode, about 10 uA; W/L 4 keeps VSD - Vdsat above 50 mV at ss_hot} 1200 50 0 0 0.2 0.2 {}
T {precharge of CC} 800 200 0 0 0.3 0.3 {}
T {A replica of the correction branch sets r near the y that balances the node. While precharge is high it charges CC, which the amplifier's 2.5 uA alone would take about 300 ns to slew. The loop settles the rest itself in the 50 ns between the fall of precharge and the fall of hold, because the cells' sink, vcm and mismatch move the final y by 100 mV and more.} 800 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MSR l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 470 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l70 lab=pr}
C {devices/lab_pin.sym} 820 530 0 1 {name=l71 lab=r}
C {devices/lab_pin.sym} 820 500 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=MNR l=2u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.292p ad=1.292p ps=8.28u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 590 0 1 {name=l73 lab=r}
C {devices/lab_pin.sym} 780 620 0 0 {name=l74 lab=r}
C {devices/lab_pin.sym} 820 650 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 620 0 1 {name=l76 lab=vss}
T {MNR at 7.6 times MCP for 4 times the current, because the cells sink 27 to 49 percent of MSP's current and MCP carries about half of it.} 900 680 0 0 0.2 0.2 {}
T {4x the correction branch, on only while precharge and en are high. The replica has its own PMOS diode MPRD, because its gates on pbias would slow pbias by about 100 ns. Wide devices are split into 4 um fingers: one 48 um finger carried a seventh of the current in PSP.} 900 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l77 lab=yc}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l78 lab=chargea}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l79 lab=r}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l81 lab=r}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l82 lab=chargeb}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l83 lab=yc}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l84 lab=vdd}
T {transmission gate: r sits near 0.6 V, where one NMOS from 1.08 V barely conducts} 1100 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MI1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l85 lab=stack}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l86 lab=hold}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l87 lab=holdb}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l89 lab=holdb}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l90 lab=hold}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l94 lab=holdb}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l95 lab=holda}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l97 lab=holda}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l98 lab=holdb}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l100 lab=vss}
T {hold comes from the dvdd sequencer. Both phases are rebuilt on avdd through a NOR with enb.} 1500 560 0 0 0.2 0.2 {}
T {While en is high, holdb is the inverse of hold. While en is low, holdb is low and holda high, the state hold high gives. y and r are at vss and pr at vdd then, so the precharge switches carry nothing.} 1500 590 0 0 0.2 0.2 {}
T {MI1PE is off while en is low, so hold at dvdd level below avdd draws no current through MI1P.} 1500 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=MI1PE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l214 lab=enb}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l215 lab=stack}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l216 lab=vdd}
T {1.2 um each: the series pair keeps the rising edge of the 0.6 um inverter PMOS} 2000 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=MI1NE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l217 lab=holdb}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l218 lab=enb}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l220 lab=vss}
T {small: holds holdb low only while en is low} 2000 490 0 0 0.2 0.2 {}
T {wire loads} 1400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -300 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l101 lab=s}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CP2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l103 lab=y}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -300 0 0 {name=CP3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l105 lab=x1}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -300 0 0 {name=CP4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l107 lab=tail}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 -300 0 0 {name=CP5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l109 lab=x2}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -300 0 0 {name=CP6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l111 lab=z}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=CP7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l113 lab=r}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l114 lab=vss}
T {power-down} 1400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MDP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l201 lab=cp}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l202 lab=enb}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l205 lab=cn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l206 lab=enb}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MDY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l209 lab=y}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l210 lab=enb}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l212 lab=vss}
T {node pair, y and r to vss while en is low, so no pair fed by a node keeps gate drive. r, z and tail (to vdd, which cuts the input pair off) are defined too: left floating, they made the ss_cold operating point with en low fail.} 1400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPRD l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 470 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l116 lab=pr}
C {devices/lab_pin.sym} 620 530 0 1 {name=l117 lab=pr}
C {devices/lab_pin.sym} 620 500 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=MNRB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 590 0 1 {name=l119 lab=nr}
C {devices/lab_pin.sym} 580 620 0 0 {name=l120 lab=nbias}
C {devices/lab_pin.sym} 620 650 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 620 620 0 1 {name=l122 lab=vss}
T {4x the pbias branch of jamgm_ref} 500 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPRU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 270 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l124 lab=en}
C {devices/lab_pin.sym} 820 330 0 1 {name=l125 lab=pr}
C {devices/lab_pin.sym} 820 300 0 1 {name=l126 lab=vdd}
T {precharge is high in power-down too, so pr is pulled to vdd while en is low. Otherwise MSR leaked 0.3 uA per CMFB at ff_hot.} 850 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=MNRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 530 0 1 {name=l127 lab=pr}
C {devices/lab_pin.sym} 380 560 0 0 {name=l128 lab=chargea}
C {devices/lab_pin.sym} 420 590 0 1 {name=l129 lab=nr}
C {devices/lab_pin.sym} 420 560 0 1 {name=l130 lab=vss}
T {replica on while precharge is high} 300 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MDR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l131 lab=r}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l132 lab=enb}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MUT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l136 lab=en}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l137 lab=tail}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MDZ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l139 lab=z}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l140 lab=enb}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l142 lab=vss}
C {devices/ipin.sym} -400 -280 0 0 {name=p13 lab=precharge}
T {precharge from the sequencer, rebuilt on avdd as hold is} 1500 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 720 0 0 {name=MC1PE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l222 lab=enb}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l223 lab=stackc}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 820 0 0 {name=MC1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 790 0 1 {name=l225 lab=stackc}
C {devices/lab_pin.sym} 1480 820 0 0 {name=l226 lab=precharge}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l227 lab=chargeb}
C {devices/lab_pin.sym} 1520 820 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 820 0 0 {name=MC1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1720 790 0 1 {name=l229 lab=chargeb}
C {devices/lab_pin.sym} 1680 820 0 0 {name=l230 lab=precharge}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 820 0 0 {name=MC1NE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1920 790 0 1 {name=l233 lab=chargeb}
C {devices/lab_pin.sym} 1880 820 0 0 {name=l234 lab=enb}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1920 820 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 720 0 0 {name=MC2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l238 lab=chargeb}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l239 lab=chargea}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 820 0 0 {name=MC2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2120 790 0 1 {name=l241 lab=chargea}
C {devices/lab_pin.sym} 2080 820 0 0 {name=l242 lab=chargeb}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2120 820 0 1 {name=l244 lab=vss}
T {half of RZ shorted while hold is high} 800 760 0 0 0.3 0.3 {}
T {With RZB shorted the zero moves up and the lag-lead tail is shorter, so the loop settles y and CC once precharge falls. RZA keeps the margin: with all of RZ shorted the loop had 37.9 degrees at ff_cold while hold is high.} 800 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 790 0 1 {name=l245 lab=yz}
C {devices/lab_pin.sym} 780 820 0 0 {name=l246 lab=holda}
C {devices/lab_pin.sym} 820 850 0 1 {name=l247 lab=yc}
C {devices/lab_pin.sym} 820 820 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 820 0 0 {name=MZP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l249 lab=yc}
C {devices/lab_pin.sym} 980 820 0 0 {name=l250 lab=holdb}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l251 lab=yz}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l252 lab=vdd}
