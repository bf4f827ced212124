.subckt ub_dlystage_1 A T RI VGND VNB VPB VPWR Y RO

* forward nand, with A stacked two high to set the ladder step
* the stacked pfets are widened so that the rising and falling steps match, to 0.97 um, the
* widest whose nwell enclosure stays inside the row's nwell band; the other pfets of their
* diffusion strip are as wide, since a step in the strip's width next to a gate breaks poly.4
XMF1 Y A nf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2 nf1 A nf2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3 nf2 T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF4 Y A pf1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMF5 pf1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMF6 Y T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15

* turn nand, on A and T inverted
XMI1 tn T VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI2 tn T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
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
