`ifndef UB_TMS_1_V
`define UB_TMS_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ub_tms_1 (
    CK,
    D,
    RN,
    RN_ERR,
    M,
    Q,
    ERR
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    // detection offset in ns, the window's lead on the CK rise at tt, until Liberty carries it
    // DN is delayed by the offset alone, so the model's window closes later than the cell's
    parameter DETECTION_OFFSET = 0.15;

    input  CK;
    input  D;
    input  RN;
    input  RN_ERR;
    input  M;
    output Q;
    output ERR;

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

    reg  stored;
    reg  inta;
    reg  intb;
    reg  flag;
    wire dn;

    // flip-flop with asynchronous clear
    always @(posedge CK or negedge RN)
        if (!RN)
            stored <= 1'b0;
        else
            stored <= D;

    // delay line D0
    assign #(DETECTION_OFFSET) dn = ~D;

    // Both stages sit in one block so that ERR always sees the INTA and INTB that follow
    // from the present M. Separate blocks could set the sticky flag from stale levels when M changes.
    always @* begin
        if (CK && (M || dn))
            inta = 1'b0;
        else if (!CK && !(M && dn))
            inta = 1'b1;

        if (!CK && (!M || dn))
            intb = 1'b0;
        else if (CK && (M || !dn))
            intb = 1'b1;

        if (!RN_ERR)
            flag = 1'b0;
        else if (M ? (inta && !intb) : (!inta && intb))
            flag = 1'b1;
    end

    // outputs
`ifdef USE_POWER_PINS
    wire stored_good;
    wire flag_good;

    sky130_fd_sc_hd__udp_pwrgood_pp$PG pwrgood_pp0 (stored_good, stored, VPWR, VGND);
    sky130_fd_sc_hd__udp_pwrgood_pp$PG pwrgood_pp1 (flag_good, flag, VPWR, VGND);
    buf buf0 (Q, stored_good);
    buf buf1 (ERR, flag_good);
`else
    buf buf0 (Q, stored);
    buf buf1 (ERR, flag);
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif
