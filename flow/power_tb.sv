// ----------------------------------------------------------------------------
// power_tb.sv  workload of the routed sequencer for its power figure
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The whole-channel run at trim 16 releases RST_N at 12 us, injects 4 fC at
// 33 us and averages its supplies from 28 to 37 us, with CAL_EN low. This
// run drives the routed netlist with the same times and dumps that window
// alone, from which the typical timing session takes the switching activity.
// COMP rises 0.2 us after the charge and falls CROSSING cycles after RAMP_RUN
// rises, as the ramp's crossing would; the synchroniser adds one count.
module power_tb;

    localparam real PERIOD   = 10.0;               // ns, 100 MHz
    localparam real RELEASE  = 12000.0;            // ns
    localparam real CHARGE   = 33000.0;            // ns
    localparam real BEFORE   = 5000.0;             // ns of the window before the charge
    localparam real AFTER    = 4000.0;             // ns of the window after it
    localparam real TRIGGER  = 200.0;              // ns, charge to COMP rising
    localparam int  CROSSING = 127;                // cycles, RAMP_RUN to COMP falling

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp = 1'b0;
    logic       csa_rst, pdh_rst, pdh_hold, ramp_arm, ramp_run, inj, tp_rst, bl_fast;
    logic [4:0] trim;
    logic [7:0] code;
    logic       valid, cal_busy, cal_pinned;
    int         conversions = 0;
    string      vcd;

    popsca_ctrl dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .cal_en(1'b0), .trim_set(5'd16),
        .csa_rst(csa_rst), .pdh_rst(pdh_rst), .pdh_hold(pdh_hold), .ramp_arm(ramp_arm),
        .ramp_run(ramp_run), .inj(inj), .tp_rst(tp_rst), .bl_fast(bl_fast), .trim(trim),
        .code(code), .valid(valid), .cal_busy(cal_busy), .cal_pinned(cal_pinned)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk)
        if (valid) begin
            conversions++;
            $display("code = %0d", code);
            if (code != 8'(CROSSING + 1)) $fatal(1, "code %0d, not %0d", code, CROSSING + 1);
        end

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");
        #(RELEASE) rst_n = 1'b1;
        #(CHARGE - BEFORE - RELEASE);
        if (csa_rst || !ramp_arm || cal_busy || trim != 5'd16) $fatal(1, "not armed at trim 16");
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(BEFORE + TRIGGER) comp = 1'b1;
        fork
            @(posedge ramp_run);
            #(2000.0) $fatal(1, "RAMP_RUN did not rise");
        join_any
        disable fork;
        repeat (CROSSING) @(posedge clk);
        comp = 1'b0;
        #(CHARGE + AFTER - $realtime);
        $display("conversions = %0d", conversions);
        if (conversions != 1) $fatal(1, "%0d conversions, not one", conversions);
        if (!ramp_arm || cal_busy || trim != 5'd16) $fatal(1, "not armed again at trim 16");
        $display("workload = passed");
        $finish;
    end

endmodule
