`ifndef UB_DUTYTRIM_1_V
`define UB_DUTYTRIM_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ub_dutytrim_1 (
    CK,
    CKD,
    LOW,
    Y
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  CK;
    input  CKD;
    input  LOW;
    output Y;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    wire both;
    wire ck_low;
    wire ckd_low;
    wire majority;

    // three-input majority
    and and0 (both, CK, CKD);
    and and1 (ck_low, CK, LOW);
    and and2 (ckd_low, CKD, LOW);
    or  or0  (majority, both, ck_low, ckd_low);

    // output
`ifdef USE_POWER_PINS
    wire majority_good;

    sky130_fd_sc_hd__udp_pwrgood_pp$PG pwrgood_pp0 (majority_good, majority, VPWR, VGND);
    buf buf0 (Y, majority_good);
`else
    buf buf0 (Y, majority);
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif
