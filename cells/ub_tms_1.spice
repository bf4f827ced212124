.subckt ub_tms_1 CK D RN RN_ERR M VGND VNB VPB VPWR Q ERR

* clock pair and mode inverter, shared by the flip-flop and the detector; every clocked device
* takes ckb or ckd, never CK, so that a slow CK moves the master and the window together
XMCKN ckb CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCKP ckb CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMCDN ckd ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCDP ckd ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMMN mb M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMMP mb M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* master latch, transparent while CK is low, cleared through its nand, fed from D0's d2
XMT1N d2 ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1P d2 ckd m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMA1 m2 m1 ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA2 ma RN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA3 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMA4 m2 RN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMF1 m1 m2 mf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2 mf1 ckd VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3 m1 m2 mf2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMF4 mf2 ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* slave latch, transparent while CK is high, cleared through its nand
XMT2N m2 ckd s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2P m2 ckb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMQN Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMQP Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMS1 sf Q sa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS2 sa RN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS3 sf Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMS4 sf RN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMT3N sf ckb s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT3P sf ckd s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* delay line D0; d2 feeds the master as well, so one stage sharpens D for the flip-flop and the
* detector alike, and the stages after it set the margin of the detection offset over setup
XMD1N d1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD1P d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMD2N d2 d1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMD2P d2 d1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMD3N d3 d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD3P d3 d2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD4N1 d4 d3 d4n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD4N2 d4n1 d3 d4n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD4N3 d4n2 d3 d4n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD4N4 d4n3 d3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD4P1 d4 d3 d4p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD4P2 d4p1 d3 d4p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD4P3 d4p2 d3 d4p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD4P4 d4p3 d3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD5N dn d4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD5P dn d4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* first stage, INTA low on CK & (M | DN), high on !CK & !(M & DN)
XMIA1 inta M ia1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIA2 inta dn ia1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIA3 ia1 ckd VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIA4 ia2 ckd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMIA5 inta M ia2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMIA6 inta dn ia2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* first stage, INTB low on !CK & (!M | DN), high on CK & (M | !DN)
XMIB1 intb mb ib1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIB2 intb dn ib1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIB3 ib1 ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIB4 ib2 ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMIB5 intb mb ib2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMIB6 intb dn ib2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* INTA keeper; the low side conducts only on CK or on M & DN, where the pull-up is off,
* and the high side is one minimum pfet that the pull-down overwrites
XMKA1 intab inta VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKA2 intab inta VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKA3 inta intab ka1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKA4 ka1 ckd VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKA5 ka1 M ka2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKA6 ka2 dn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKA7 inta intab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* INTB keeper; the low side conducts only on !CK or on !M & DN, where the pull-up is off
XMKB1 intbb intb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKB2 intbb intb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKB3 intb intbb kb1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKB4 kb1 ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKB5 kb1 mb kb2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKB6 kb2 dn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKB7 intb intbb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* second stage, ERR_N discharged in FDM on !INTA & INTB, in BDM on INTA & !INTB, through the RN_ERR foot
XME1 errn mb e1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XME2 e1 intab e2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XME3 e2 intb foot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XME4 errn M e3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XME5 e3 inta e4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XME6 e4 intbb foot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XME7 foot RN_ERR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XME8 errn RN_ERR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* ERR_N keeper, with ERR's driver as its forward inverter; the low side shares the foot,
* so that it never fights the precharge
XMR1 ERR errn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR2 ERR errn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMR3 errn ERR foot VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR4 errn ERR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ends
