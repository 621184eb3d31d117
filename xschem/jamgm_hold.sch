v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jamgm_hold: transmission gate across one integrator node pair, driven from avdd} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=hold}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=a}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=b}
C {devices/ipin.sym} -400 -190 0 0 {name=p6 lab=enb}
T {hold buffered onto avdd, gated by enb} -100 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l21 lab=stack}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l22 lab=hold}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l23 lab=holdb}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 70 0 1 {name=l25 lab=holdb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l26 lab=hold}
C {devices/lab_pin.sym} 20 130 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l30 lab=holdb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l31 lab=holda}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 70 0 1 {name=l33 lab=holda}
C {devices/lab_pin.sym} 180 100 0 0 {name=l34 lab=holdb}
C {devices/lab_pin.sym} 220 130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l36 lab=vss}
T {NOR of hold and enb. While en is high, holdb is the inverse of hold, as from an inverter.} -100 150 0 0 0.2 0.2 {}
T {While en is low, holdb is low and the switch is on, the state hold high gives. The CMFB holds both nodes at vss then, so the switch carries nothing.} -100 180 0 0 0.2 0.2 {}
T {hold is at dvdd level. With avdd 1.32 V over dvdd 1.08 V its 0.24 V of VSG made each such inverter draw about 0.36 uA at ff_hot. MI1PE is off while en is low, so MI1P draws nothing at any dvdd.} -100 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MI1PE l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l3 lab=stack}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l4 lab=vdd}
T {1.2 um each: the series pair keeps the rising edge of the 0.6 um inverter PMOS} -200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MI1NE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -180 70 0 1 {name=l5 lab=holdb}
C {devices/lab_pin.sym} -220 100 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} -180 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l8 lab=vss}
T {small: holds holdb low only while en is low} -200 40 0 0 0.2 0.2 {}
T {switch} 400 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MSWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 70 0 1 {name=l37 lab=a}
C {devices/lab_pin.sym} 480 100 0 0 {name=l38 lab=holda}
C {devices/lab_pin.sym} 520 130 0 1 {name=l39 lab=b}
C {devices/lab_pin.sym} 520 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MSWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l41 lab=b}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l42 lab=holdb}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l43 lab=a}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l44 lab=vdd}
T {about 2 kohm at 0.6 V CM: the states clear in a few ns; both halves because an NMOS alone is weak at 1.08 V} 400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=CP1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l45 lab=holda}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=CP2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l47 lab=holdb}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l48 lab=vss}
