module ub_mulmon (
    input  wire        CK,
    input  wire [14:0] TRIM,
    input  wire        LOW,
    input  wire        BYPASS,
    output wire        CKT
);

    // trim registers
    reg [14:0] trim_q;
    reg        low_q;

    always @(posedge CK) begin
        trim_q <= TRIM;
        low_q  <= LOW;
    end

    // delay ladder
    wire ckd;

    ub_ladder16 ladder (
        .CK(CK),
        .TRIM(trim_q),
        .CKD(ckd)
    );

    // duty trim
    wire ckt_trimmed;

    (* keep *)
    ub_dutytrim_1 duty_trim (
        .CK(CK),
        .CKD(ckd),
        .LOW(low_q),
        .Y(ckt_trimmed)
    );

    // clock select
    (* keep *)
    sky130_fd_sc_hd__mux2_1 clock_select (
        .A0(ckt_trimmed),
        .A1(CK),
        .S(BYPASS),
        .X(CKT)
    );

endmodule
