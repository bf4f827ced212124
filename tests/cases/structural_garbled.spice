* one fault in each subcircuit
.subckt unknown_cell A Y VGND VNB VPB VPWR
Xone A VGND VNB VPB VPWR Y ub_nothing_1
.ends

.subckt short_instance A T RI VGND VNB VPB VPWR Y RO
Xone A T RI VGND VNB VPB VPWR Y ub_dlystage_1
.ends

.subckt stray_device A T RI VGND VNB VPB VPWR Y RO
Xone A T RI VGND VNB VPB VPWR Y RO ub_dlystage_1
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt no_master A T RI VGND VNB VPB VPWR Y RO
Xone
.ends

.subckt undriven A T VGND VNB VPB VPWR Y RO
Xone A T loose VGND VNB VPB VPWR Y RO ub_dlystage_1
.ends

.subckt two_drivers A T RI VGND VNB VPB VPWR Y
Xone A T RI VGND VNB VPB VPWR Y Y ub_dlystage_1
.ends

.subckt supply_on_signal A T RI VGND VNB VPB VPWR Y RO
Xone A T RI VGND A VPB VPWR Y RO ub_dlystage_1
.ends

.subckt crossed_supplies A T RI VGND VNB VPB VPWR Y RO
Xone A T RI VGND VNB VGND VPWR Y RO ub_dlystage_1
.ends

.subckt unused_port A T RI SPARE VGND VNB VPB VPWR Y RO
Xone A T RI VGND VNB VPB VPWR Y RO ub_dlystage_1
.ends

.subckt unterminated A T RI VGND VNB VPB VPWR Y RO
Xone A T RI VGND VNB VPB VPWR Y RO ub_dlystage_1
