* one fault in each subcircuit
.subckt unknown_model A Y VGND VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends

.subckt no_width A Y VGND VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ends

.subckt three_nodes A Y VGND
XMN Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt six_nodes A Y VGND VNB
XMN Y A VGND VNB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt stray_line A Y VGND VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R1 Y VGND 1k
.ends

.subckt unterminated A Y VGND VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
