* two inverters in a chain
.subckt drawer_chain A VGND VNB VPB VPWR Y
XMN1 Y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 Y Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

* two inverters side by side
.subckt drawer_pair A B VGND VNB VPB VPWR Y Z
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

* a transmission gate
.subckt drawer_pass A S SB VGND VNB VPB VPWR Y
XMN1 Y S A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y SB A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

* an inverter and a nor-like pair joined through an nfet that has no pfet beside it
.subckt drawer_lone A B C VGND VNB VPB VPWR W Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 W C Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 W B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 W B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
