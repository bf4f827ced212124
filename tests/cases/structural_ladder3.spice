* a three-stage ladder, the last stage turning, with a split instance line
.subckt ladder3 CK TRIM0 TRIM1 VGND VNB VPB VPWR CKD
Xfirst CK TRIM0 ret1 VGND VNB VPB VPWR fwd1 CKD ub_dlystage_1
Xmiddle fwd1 TRIM1 ret2 VGND VNB VPB VPWR fwd2
+ ret1 ub_dlystage_1
Xlast fwd2 VGND VPWR VGND VNB VPB VPWR fwd3 ret2 ub_dlystage_1
.ends
