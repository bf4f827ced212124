`ifndef UB_DLYSTAGE_1_V
`define UB_DLYSTAGE_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ub_dlystage_1 (
    A,
    T,
    RI,
    Y,
    RO
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  A;
    input  T;
    input  RI;
    output Y;
    output RO;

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

    wire fwd;
    wire tn;
    wire turn;
    wire ret;

    // forward path
    nand nand0 (fwd, A, T);

    // turn and return
    not  not0  (tn, T);
    nand nand1 (turn, A, tn);
    nand nand2 (ret, RI, turn);

    // outputs
`ifdef USE_POWER_PINS
    wire fwd_good;
    wire ret_good;

    sky130_fd_sc_hd__udp_pwrgood_pp$PG pwrgood_pp0 (fwd_good, fwd, VPWR, VGND);
    sky130_fd_sc_hd__udp_pwrgood_pp$PG pwrgood_pp1 (ret_good, ret, VPWR, VGND);
    buf buf0 (Y, fwd_good);
    buf buf1 (RO, ret_good);
`else
    buf buf0 (Y, fwd);
    buf buf1 (RO, ret);
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif
