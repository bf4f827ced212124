module ub_mulmon (
    input  wire        CK,
    input  wire [14:0] TRIM,
    input  wire        BYPASS,
    output wire        CKT
);

    // trim registers
    reg [14:0] trim_q;

    always @(posedge CK)
        trim_q <= TRIM;

    // delay ladder
    wire ckd;

    ub_ladder16 ladder (
        .CK(CK),
        .TRIM(trim_q),
        .CKD(ckd)
    );

    // clock select
    (* keep *)
    sky130_fd_sc_hd__mux2_1 clock_select (
        .A0(ckd),
        .A1(CK),
        .S(BYPASS),
        .X(CKT)
    );

endmodule
