// ---------------------------------------------------------------------------
// trim_ctrl.sv    trim code register and tap select decoder
// ---------------------------------------------------------------------------

module trim_ctrl (
    input  logic        RST_N,
    input  logic        TRIM_LOAD,
    input  logic [4:0]  TRIM,
    output logic [31:0] SEL
);

    localparam logic [4:0] MID_SCALE = 5'd16;

    logic [4:0] code;

    // code register
    always_ff @(posedge TRIM_LOAD or negedge RST_N) begin
        if (!RST_N)
            code <= MID_SCALE;
        else
            code <= TRIM;
    end

    // one-hot tap select
    assign SEL = 32'd1 << code;

endmodule
