* Jamgm analog front end: four transconductors, two integrating node pairs, CMFB, bias and output buffer

* jamgm_core holds the whole analog circuit with the CMFB sense inputs brought out, so that a bench can
* open the CM loops; jamgm_afe closes them.
.subckt jamgm_core avdd vss en precharge hold inp inn vcm outp outn n1p n1n n2p n2n s1p s1n s2p s2n

* enable buffer, bias lines, vcm
Xref avdd vss en en_a enb_a vcm nbias pbias jamgm_ref

* compensated bias generators; both source their core copy into nbias
* Both drive the one tail line vt, so that the two pairs of every cell run at one tail voltage whatever
* the generators' offsets. The line sits at the mean of their open-circuit outputs.
Xgen2 avdd vss en_a vt nbias jamgm_ptcbvg_a
Xgen3 avdd vss en_a vt nbias jamgm_ptcbvg_b

* integrator loop: C1 s v1 = Gm1 vin - Gm2 v2, C2 s v2 = Gm3 v1 - Gm4 v2
Xgm1 avdd vss inp inn n1p n1n vt vt en_a jamgm_gm
Xgm2 avdd vss n2p n2n n1n n1p vt vt en_a jamgm_gm
Xgm3 avdd vss n1p n1n n2p n2n vt vt en_a jamgm_gm
Xgm4 avdd vss n2p n2n n2n n2p vt vt en_a jamgm_gm

* integrating capacitors, each with a series rppd whose zero cancels most of the cells' excess phase
XC1P t1p vss cap_cmim w=19.8u l=19.8u m=1
XC1N t1n vss cap_cmim w=19.8u l=19.8u m=1
XR1P n1p t1p vss rppd w=2e-6 l=0.6e-6 m=1 b=0
XR1N n1n t1n vss rppd w=2e-6 l=0.6e-6 m=1 b=0
XC2P t2p vss cap_cmim w=12.52u l=12.52u m=1
XC2N t2n vss cap_cmim w=12.52u l=12.52u m=1
XR2P n2p t2p vss rppd w=2e-6 l=1.6e-6 m=1 b=0
XR2N n2n t2n vss rppd w=2e-6 l=1.6e-6 m=1 b=0

* common mode
Xcmfb1 avdd vss s1p s1n n1p n1n vcm nbias pbias enb_a hold en_a precharge jamgm_cmfb
Xcmfb2 avdd vss s2p s2n n2p n2n vcm nbias pbias enb_a hold en_a precharge jamgm_cmfb

* state reset while the bias settles
Xhold1 avdd vss hold n1p n1n enb_a jamgm_hold
Xhold2 avdd vss hold n2p n2n enb_a jamgm_hold

* output buffer
Xbuf avdd vss n2p n2n outp outn nbias jamgm_buf

* wire loads between the cells
XW1 n1p vss cparasitic C=12f
XW2 n1n vss cparasitic C=12f
XW3 n2p vss cparasitic C=15f
XW4 n2n vss cparasitic C=15f
XW5 vt vss cparasitic C=40f
XW7 nbias vss cparasitic C=20f
XW8 pbias vss cparasitic C=8f
XW9 vcm vss cparasitic C=15f
.ends jamgm_core

.subckt jamgm_afe avdd vss en precharge hold inp inn vcm outp outn
Xcore avdd vss en precharge hold inp inn vcm outp outn n1p n1n n2p n2n n1p n1n n2p n2n jamgm_core
.ends jamgm_afe
