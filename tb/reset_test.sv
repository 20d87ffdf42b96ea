// ----------------------------------------------------------------------------
// reset_test.sv  unknown-output check of the sequencer around reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       comp = 1'bx;
    logic       cal_en = 1'bx;
    logic [4:0] trim_set = 5'bx;
    logic [23:0] outputs;

    popsca_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .comp       (comp),
        .cal_en     (cal_en),
        .trim_set   (trim_set),
        .csa_rst    (outputs[23]),
        .pdh_rst    (outputs[22]),
        .pdh_hold   (outputs[21]),
        .ramp_arm   (outputs[20]),
        .ramp_run   (outputs[19]),
        .inj        (outputs[18]),
        .tp_rst     (outputs[17]),
        .bl_fast    (outputs[16]),
        .trim       (outputs[15:11]),
        .code       (outputs[10:3]),
        .valid      (outputs[2]),
        .cal_busy   (outputs[1]),
        .cal_pinned (outputs[0])
    );

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------
    logic [23:0] unknown = '0;
    logic [23:0] wrong = '0;
    int          samples = 0;
    int          seed = 7;

    task automatic sample();
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
        samples++;
    endtask

    // Reset levels: switches and plate in reset, BL_FAST high, TRIM following
    // TRIM_SET and the code and flags clear
    task automatic sample_in_reset();
        logic [23:0] expected;
        expected = {8'b1101_0011, trim_set, 8'd0, 3'b000};
        wrong |= outputs ^ expected;
        sample();
    endtask

    task automatic randomise_inputs();
        comp     = 1'($urandom(seed));
        cal_en   = 1'($urandom(seed));
        trim_set = 5'($urandom(seed));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // Reset asserted while the other inputs are still unknown
        #2 rst_n = 1'b0;
        #1 randomise_inputs();
        #0.1 sample_in_reset();

        repeat (5) begin
            @(negedge clk);
            randomise_inputs();
            #1 sample_in_reset();
        end

        // Release between edges with CAL_EN high, then run through settle,
        // the whole trim search and conversions
        cal_en = 1'b1;
        #1.3 rst_n = 1'b1;
        repeat (24000) begin
            @(negedge clk);
            sample();
            if ($urandom(seed) % 50 == 0) comp = ~comp;
        end

        // Second reset in the middle of activity
        #2.1 rst_n = 1'b0;
        #0.1 sample_in_reset();
        repeat (3) @(negedge clk) sample_in_reset();
        #1.3 rst_n = 1'b1;
        repeat (100) @(negedge clk) sample();

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("wrong_reset_values = %0d", $countones(wrong));
        $display("outputs_checked = %0d", $bits(outputs));
        $display("samples = %0d", samples);
        $finish(0);
    end

endmodule
