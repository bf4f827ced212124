* four inverters in a chain, the first two in the lower half and the last two in the upper
.subckt double_chain A VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 Y n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 Y n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
