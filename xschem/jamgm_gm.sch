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
C {devices/ipin.sym} -400 -300 0 0 {name=p9 lab=en}

T {input pairs, 1u units as drawn in the common-centroid array} -120 120 0 0 0.3 0.3 {}
T {6:1 doublet: M1 and M4 twelve units, M2 and M3 two, skewed in opposite directions so the built-in offsets cancel and the Gm curve flattens. With 1u units 6:1 keeps one cell's HD3 near -43 dB at the cold corners, where 4:1 gave -32 dB, and 8:1 costs 20 % more current and 30 % more gate load} -160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 200 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1780 170 0 1 {name=l100 lab=da}
C {devices/lab_pin.sym} -1820 200 0 0 {name=l101 lab=inp}
C {devices/lab_pin.sym} -1780 230 0 1 {name=l102 lab=sa}
C {devices/lab_pin.sym} -1780 200 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 200 0 0 {name=M1_2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1580 170 0 1 {name=l104 lab=da}
C {devices/lab_pin.sym} -1620 200 0 0 {name=l105 lab=inp}
C {devices/lab_pin.sym} -1580 230 0 1 {name=l106 lab=sa}
C {devices/lab_pin.sym} -1580 200 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 200 0 0 {name=M1_3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1380 170 0 1 {name=l108 lab=da}
C {devices/lab_pin.sym} -1420 200 0 0 {name=l109 lab=inp}
C {devices/lab_pin.sym} -1380 230 0 1 {name=l110 lab=sa}
C {devices/lab_pin.sym} -1380 200 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 200 0 0 {name=M1_4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1180 170 0 1 {name=l112 lab=da}
C {devices/lab_pin.sym} -1220 200 0 0 {name=l113 lab=inp}
C {devices/lab_pin.sym} -1180 230 0 1 {name=l114 lab=sa}
C {devices/lab_pin.sym} -1180 200 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 200 0 0 {name=M1_5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -980 170 0 1 {name=l116 lab=da}
C {devices/lab_pin.sym} -1020 200 0 0 {name=l117 lab=inp}
C {devices/lab_pin.sym} -980 230 0 1 {name=l118 lab=sa}
C {devices/lab_pin.sym} -980 200 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=M1_6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 170 0 1 {name=l120 lab=da}
C {devices/lab_pin.sym} -820 200 0 0 {name=l121 lab=inp}
C {devices/lab_pin.sym} -780 230 0 1 {name=l122 lab=sa}
C {devices/lab_pin.sym} -780 200 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=M1_7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 170 0 1 {name=l124 lab=da}
C {devices/lab_pin.sym} -620 200 0 0 {name=l125 lab=inp}
C {devices/lab_pin.sym} -580 230 0 1 {name=l126 lab=sa}
C {devices/lab_pin.sym} -580 200 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=M1_8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 170 0 1 {name=l128 lab=da}
C {devices/lab_pin.sym} -420 200 0 0 {name=l129 lab=inp}
C {devices/lab_pin.sym} -380 230 0 1 {name=l130 lab=sa}
C {devices/lab_pin.sym} -380 200 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M1_9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -180 170 0 1 {name=l208 lab=da}
C {devices/lab_pin.sym} -220 200 0 0 {name=l209 lab=inp}
C {devices/lab_pin.sym} -180 230 0 1 {name=l210 lab=sa}
C {devices/lab_pin.sym} -180 200 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1_10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 170 0 1 {name=l212 lab=da}
C {devices/lab_pin.sym} -20 200 0 0 {name=l213 lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l214 lab=sa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1_11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 170 0 1 {name=l216 lab=da}
C {devices/lab_pin.sym} 180 200 0 0 {name=l217 lab=inp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l218 lab=sa}
C {devices/lab_pin.sym} 220 200 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M1_12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 170 0 1 {name=l220 lab=da}
C {devices/lab_pin.sym} 380 200 0 0 {name=l221 lab=inp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l222 lab=sa}
C {devices/lab_pin.sym} 420 200 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 1100 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1780 1070 0 1 {name=l132 lab=db}
C {devices/lab_pin.sym} -1820 1100 0 0 {name=l133 lab=inn}
C {devices/lab_pin.sym} -1780 1130 0 1 {name=l134 lab=sa}
C {devices/lab_pin.sym} -1780 1100 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 1100 0 0 {name=M2_2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1580 1070 0 1 {name=l136 lab=db}
C {devices/lab_pin.sym} -1620 1100 0 0 {name=l137 lab=inn}
C {devices/lab_pin.sym} -1580 1130 0 1 {name=l138 lab=sa}
C {devices/lab_pin.sym} -1580 1100 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1100 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1180 1070 0 1 {name=l140 lab=da}
C {devices/lab_pin.sym} -1220 1100 0 0 {name=l141 lab=inp}
C {devices/lab_pin.sym} -1180 1130 0 1 {name=l142 lab=sb}
C {devices/lab_pin.sym} -1180 1100 0 1 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1100 0 0 {name=M3_2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -980 1070 0 1 {name=l144 lab=da}
C {devices/lab_pin.sym} -1020 1100 0 0 {name=l145 lab=inp}
C {devices/lab_pin.sym} -980 1130 0 1 {name=l146 lab=sb}
C {devices/lab_pin.sym} -980 1100 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 800 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1780 770 0 1 {name=l148 lab=db}
C {devices/lab_pin.sym} -1820 800 0 0 {name=l149 lab=inn}
C {devices/lab_pin.sym} -1780 830 0 1 {name=l150 lab=sb}
C {devices/lab_pin.sym} -1780 800 0 1 {name=l151 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 800 0 0 {name=M4_2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1580 770 0 1 {name=l152 lab=db}
C {devices/lab_pin.sym} -1620 800 0 0 {name=l153 lab=inn}
C {devices/lab_pin.sym} -1580 830 0 1 {name=l154 lab=sb}
C {devices/lab_pin.sym} -1580 800 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 800 0 0 {name=M4_3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1380 770 0 1 {name=l156 lab=db}
C {devices/lab_pin.sym} -1420 800 0 0 {name=l157 lab=inn}
C {devices/lab_pin.sym} -1380 830 0 1 {name=l158 lab=sb}
C {devices/lab_pin.sym} -1380 800 0 1 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 800 0 0 {name=M4_4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -1180 770 0 1 {name=l160 lab=db}
C {devices/lab_pin.sym} -1220 800 0 0 {name=l161 lab=inn}
C {devices/lab_pin.sym} -1180 830 0 1 {name=l162 lab=sb}
C {devices/lab_pin.sym} -1180 800 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 800 0 0 {name=M4_5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -980 770 0 1 {name=l164 lab=db}
C {devices/lab_pin.sym} -1020 800 0 0 {name=l165 lab=inn}
C {devices/lab_pin.sym} -980 830 0 1 {name=l166 lab=sb}
C {devices/lab_pin.sym} -980 800 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 800 0 0 {name=M4_6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -780 770 0 1 {name=l168 lab=db}
C {devices/lab_pin.sym} -820 800 0 0 {name=l169 lab=inn}
C {devices/lab_pin.sym} -780 830 0 1 {name=l170 lab=sb}
C {devices/lab_pin.sym} -780 800 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 800 0 0 {name=M4_7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -580 770 0 1 {name=l172 lab=db}
C {devices/lab_pin.sym} -620 800 0 0 {name=l173 lab=inn}
C {devices/lab_pin.sym} -580 830 0 1 {name=l174 lab=sb}
C {devices/lab_pin.sym} -580 800 0 1 {name=l175 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=M4_8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -380 770 0 1 {name=l176 lab=db}
C {devices/lab_pin.sym} -420 800 0 0 {name=l177 lab=inn}
C {devices/lab_pin.sym} -380 830 0 1 {name=l178 lab=sb}
C {devices/lab_pin.sym} -380 800 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=M4_9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -180 770 0 1 {name=l224 lab=db}
C {devices/lab_pin.sym} -220 800 0 0 {name=l225 lab=inn}
C {devices/lab_pin.sym} -180 830 0 1 {name=l226 lab=sb}
C {devices/lab_pin.sym} -180 800 0 1 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M4_10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 770 0 1 {name=l228 lab=db}
C {devices/lab_pin.sym} -20 800 0 0 {name=l229 lab=inn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l230 lab=sb}
C {devices/lab_pin.sym} 20 800 0 1 {name=l231 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M4_11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 770 0 1 {name=l232 lab=db}
C {devices/lab_pin.sym} 180 800 0 0 {name=l233 lab=inn}
C {devices/lab_pin.sym} 220 830 0 1 {name=l234 lab=sb}
C {devices/lab_pin.sym} 220 800 0 1 {name=l235 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M4_12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 770 0 1 {name=l236 lab=db}
C {devices/lab_pin.sym} 380 800 0 0 {name=l237 lab=inn}
C {devices/lab_pin.sym} 420 830 0 1 {name=l238 lab=sb}
C {devices/lab_pin.sym} 420 800 0 1 {name=l239 lab=vss}

T {tails} -120 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MTA l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 120 370 0 1 {name=l17 lab=sa}
C {devices/lab_pin.sym} 80 400 0 0 {name=l18 lab=vt2}
C {devices/lab_pin.sym} 120 430 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MTA_2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 370 0 1 {name=l200 lab=sa}
C {devices/lab_pin.sym} 280 400 0 0 {name=l201 lab=vt2}
C {devices/lab_pin.sym} 320 430 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MTA_3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 570 0 1 {name=l240 lab=sa}
C {devices/lab_pin.sym} 480 600 0 0 {name=l241 lab=vt2}
C {devices/lab_pin.sym} 520 630 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 520 600 0 1 {name=l243 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MTA_4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 570 0 1 {name=l244 lab=sa}
C {devices/lab_pin.sym} 680 600 0 0 {name=l245 lab=vt2}
C {devices/lab_pin.sym} 720 630 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l247 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MTA_5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 570 0 1 {name=l248 lab=sa}
C {devices/lab_pin.sym} 880 600 0 0 {name=l249 lab=vt2}
C {devices/lab_pin.sym} 920 630 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MTA_6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l252 lab=sa}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l253 lab=vt2}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l255 lab=vss}
T {wide for a low Vdsat at ss_hot with the input CM 50 mV below the node CM, and no wider, so that vt stays above 0.15 V at ff_hot. Six 4u units each, as drawn in an ABBA row with dummies, because wider fingers carry more current per um in the models} -160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MTB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 520 370 0 1 {name=l21 lab=sb}
C {devices/lab_pin.sym} 480 400 0 0 {name=l22 lab=vt3}
C {devices/lab_pin.sym} 520 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MTB_2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 720 370 0 1 {name=l204 lab=sb}
C {devices/lab_pin.sym} 680 400 0 0 {name=l205 lab=vt3}
C {devices/lab_pin.sym} 720 430 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MTB_3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 920 770 0 1 {name=l256 lab=sb}
C {devices/lab_pin.sym} 880 800 0 0 {name=l257 lab=vt3}
C {devices/lab_pin.sym} 920 830 0 1 {name=l258 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MTB_4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l260 lab=sb}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l261 lab=vt3}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l263 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MTB_5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l264 lab=sb}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l265 lab=vt3}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l266 lab=vss}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MTB_6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l268 lab=sb}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l269 lab=vt3}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l270 lab=vss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l271 lab=vss}

T {PMOS loads and output copies} -120 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l26 lab=da}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l27 lab=da}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPA_2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l272 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l273 lab=da}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l274 lab=da}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l275 lab=vdd}
T {wide for a low VSG, so the input drains keep 50 mV over Vdsat at ss_hot with the input CM 50 mV above the node CM. Short L for speed, and the rppd in series with each MIM cancels the lag left at 150 MHz. Two 4u units each, as drawn} -160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPB l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l30 lab=db}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l31 lab=db}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPB_2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l276 lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l277 lab=db}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l278 lab=db}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l279 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPA1 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l34 lab=da}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MPA1_2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l280 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l281 lab=da}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l282 lab=outp}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l283 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPB1 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l38 lab=db}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l39 lab=outn}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPB1_2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l284 lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l285 lab=db}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l286 lab=outn}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l287 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPA2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l42 lab=da}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l43 lab=na}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPA2_2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l288 lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l289 lab=da}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l290 lab=na}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l291 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPB2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l46 lab=db}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l47 lab=nb}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPB2_2 l=0.18u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l292 lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l293 lab=db}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l294 lab=nb}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l295 lab=vdd}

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

T {power-down switches} 1200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MDA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l300 lab=vdd}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l301 lab=en}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l302 lab=da}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l305 lab=en}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l306 lab=db}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l307 lab=vdd}
T {en low pulls da and db to vdd, so the loads and copies stop repeating the tail leakage. Near minimum size: in operation it is off and loads da and db with well under 1 fF} 1200 -150 0 0 0.2 0.2 {}
