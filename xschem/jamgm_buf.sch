v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jamgm_buf: NMOS source followers into the ADC input, 120 uA per side} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -250 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -190 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MFP l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MFN l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l8 lab=outn}
T {gm near 1.3 mS at 120 uA puts the 250 fF pole above 700 MHz; L = 0.5u keeps the gate load on node 2 small} -100 -50 0 0 0.2 0.2 {}
T {body on the source in an isolated p-well: no body effect, so the gain is near 0.95 instead of 0.83} -100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MSP l=1u w=19.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.088p ad=3.648p ps=30.92u pd=20.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MSN l=1u w=19.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.088p ad=3.648p ps=30.92u pd=20.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
T {19.2/1 against the 1/1 reference diode: 117 uA per side at tt, about 90 uA at ss_hot where the pole is lowest. L = 1u for output resistance} -100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=CP1 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -100 0 0 {name=CP2 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l19 lab=outn}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l20 lab=vss}
T {route to the macro pins} 600 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 900 -100 0 0 {name=DISOP model=isolbox l=10u w=10u spiceprefix=X}
C {devices/lab_pin.sym} 900 -160 0 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l103 lab=vss}
C {sg13g2_pr/isolbox.sym} 1100 -100 0 0 {name=DISON model=isolbox l=10u w=10u spiceprefix=X}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l104 lab=outn}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1100 -40 0 1 {name=l106 lab=vss}
T {isolation boxes of the followers, n-ring on avdd} 900 -230 0 0 0.2 0.2 {}
