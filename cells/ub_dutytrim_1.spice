.subckt ub_dutytrim_1 CK CKD LOW VGND VNB VPB VPWR Y

* mirror majority, yb = !maj(CK, CKD, LOW)
XMN1 yb CKD nx1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 nx1 CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 yb LOW nx2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 nx2 CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 nx2 CKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 yb CKD px1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP2 px1 CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP3 yb LOW px2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP4 px2 CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP5 px2 CKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15

* output inverter
XMN6 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15

.ends
