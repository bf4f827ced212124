.subckt ub_ladder16 CK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 VGND VNB VPB VPWR CKD

* first stage, clock in, delayed clock out
Xstage0 CK TRIM0 ret1 VGND VNB VPB VPWR fwd1 CKD ub_dlystage_1

* middle stages
Xstage1 fwd1 TRIM1 ret2 VGND VNB VPB VPWR fwd2 ret1 ub_dlystage_1
Xstage2 fwd2 TRIM2 ret3 VGND VNB VPB VPWR fwd3 ret2 ub_dlystage_1
Xstage3 fwd3 TRIM3 ret4 VGND VNB VPB VPWR fwd4 ret3 ub_dlystage_1
Xstage4 fwd4 TRIM4 ret5 VGND VNB VPB VPWR fwd5 ret4 ub_dlystage_1
Xstage5 fwd5 TRIM5 ret6 VGND VNB VPB VPWR fwd6 ret5 ub_dlystage_1
Xstage6 fwd6 TRIM6 ret7 VGND VNB VPB VPWR fwd7 ret6 ub_dlystage_1
Xstage7 fwd7 TRIM7 ret8 VGND VNB VPB VPWR fwd8 ret7 ub_dlystage_1
Xstage8 fwd8 TRIM8 ret9 VGND VNB VPB VPWR fwd9 ret8 ub_dlystage_1
Xstage9 fwd9 TRIM9 ret10 VGND VNB VPB VPWR fwd10 ret9 ub_dlystage_1
Xstage10 fwd10 TRIM10 ret11 VGND VNB VPB VPWR fwd11 ret10 ub_dlystage_1
Xstage11 fwd11 TRIM11 ret12 VGND VNB VPB VPWR fwd12 ret11 ub_dlystage_1
Xstage12 fwd12 TRIM12 ret13 VGND VNB VPB VPWR fwd13 ret12 ub_dlystage_1
Xstage13 fwd13 TRIM13 ret14 VGND VNB VPB VPWR fwd14 ret13 ub_dlystage_1
Xstage14 fwd14 TRIM14 ret15 VGND VNB VPB VPWR fwd15 ret14 ub_dlystage_1

* last stage, always turning, Y open
Xstage15 fwd15 VGND VPWR VGND VNB VPB VPWR fwd16 ret15 ub_dlystage_1

.ends
