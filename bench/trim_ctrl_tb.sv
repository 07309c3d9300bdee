// ---------------------------------------------------------------------------
// trim_ctrl_tb.sv    self-checking testbench of the trim register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam int  CODES     = 32;
    localparam int  MID_SCALE = 16;
    localparam time STEP      = 25ns;

    logic        rst_n;
    logic        trim_load;
    logic [4:0]  trim;
    logic [31:0] sel;

    int expected;
    int errors;
    int unknown_after_reset;

    trim_ctrl dut (
        .RST_N     (rst_n),
        .TRIM_LOAD (trim_load),
        .TRIM      (trim),
        .SEL       (sel)
    );

    // ------------------------------------------------------------------------
    // Model of the code
    // ------------------------------------------------------------------------

    // The model follows the same edges as the register: a rising TRIM_LOAD
    // loads TRIM unless RST_N is low, and a low RST_N forces mid-scale.
    always @(posedge trim_load or negedge rst_n) begin
        if (!rst_n)
            expected <= MID_SCALE;
        else
            expected <= trim;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check;
        logic [31:0] want;
        #STEP;
        want = 32'd0;
        want[expected] = 1'b1;
        for (int bit_index = 0; bit_index < CODES; bit_index++)
            if (sel[bit_index] !== want[bit_index])
                errors++;
    endtask

    task automatic count_unknown;
        for (int bit_index = 0; bit_index < CODES; bit_index++)
            if ($isunknown(sel[bit_index]))
                unknown_after_reset++;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic load(input int code);
        trim = code[4:0];
        #STEP trim_load = 1'b1;
        #STEP trim_load = 1'b0;
        // TRIM moves after the edge to show that only the edge loads
        trim = ~code[4:0];
        check();
    endtask

    task automatic reset_pulse;
        rst_n = 1'b0;
        #STEP;
        count_unknown();
        check();
        rst_n = 1'b1;
        check();
        count_unknown();
    endtask

    initial begin
        errors              = 0;
        unknown_after_reset = 0;
        rst_n               = 1'b1;
        trim_load           = 1'b0;
        trim                = 'x;

        // reset from power-up, register unknown
        #STEP;
        reset_pulse();

        // every code after every other code
        for (int first = 0; first < CODES; first++)
            for (int second = 0; second < CODES; second++) begin
                load(first);
                load(second);
            end

        // reset between loads, then the next load
        for (int code = 0; code < CODES; code++) begin
            load(code);
            reset_pulse();
            load((code + 7) % CODES);
        end

        // reset asserted while TRIM_LOAD is high
        for (int code = 0; code < CODES; code++) begin
            load(code);
            trim = (code + 3) % CODES;
            #STEP trim_load = 1'b1;
            #STEP rst_n = 1'b0;
            #STEP;
            count_unknown();
            check();
            rst_n = 1'b1;
            check();
            trim_load = 1'b0;
            check();
        end

        // load while reset is held does nothing
        for (int code = 0; code < CODES; code++) begin
            load((code + 11) % CODES);
            rst_n = 1'b0;
            #STEP;
            count_unknown();
            trim = code[4:0];
            #STEP trim_load = 1'b1;
            check();
            trim_load = 1'b0;
            check();
            rst_n = 1'b1;
            check();
            load(code);
        end

        $display("errors = %0d", errors);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
