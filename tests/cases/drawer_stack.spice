* an inverter beside a 3-high nfet stack, whose middle device has no pfet beside it
.subckt drawer_stack A B C D VGND VNB VPB VPWR Y Z
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 s2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Z D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 s1 C s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Z B s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
