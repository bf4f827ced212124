* a 0.36 um nfet under the model name that is binned only from 0.42 um
.subckt narrow_inverter A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
