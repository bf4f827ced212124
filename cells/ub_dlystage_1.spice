.subckt ub_dlystage_1 A T RI VGND VNB VPB VPWR Y RO

* forward nand
XMF1 fwd A nf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2 nf1 T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3 fwd A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMF4 fwd T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* delay element, a three-high stacked inverter and an output inverter
XMD1 slow fwd nd1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMD2 nd1 fwd nd2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMD3 nd2 fwd VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMD4 slow fwd pd1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD5 pd1 fwd pd2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD6 pd2 fwd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD7 Y slow VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMD8 Y slow VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* turn nand, on A and T inverted
XMI1 tn T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI2 tn T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMT1 turn A nt1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2 nt1 tn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT3 turn A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMT4 turn tn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* return nand
XMR1 RO RI nr1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR2 nr1 turn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR3 RO RI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMR4 RO turn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.ends
