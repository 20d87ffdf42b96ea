// ----------------------------------------------------------------------------
// popsca_harness.svh  controller RTL, channel model and clock of the model benches
// ----------------------------------------------------------------------------
// Included inside a testbench module that defines PERIOD. CLK rises 3.2 ns
// after each 10 ns mark, as the controller sees it in the whole-channel bench:
// the kit inverter's output crosses 0.6 V 2.75 ns after the mark, and the
// bridge passes the edge at the next 1 ns step, 0.43 to 0.48 ns later.

    localparam real CLK_PHASE = 3.2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic [4:0] trim_set = 5'd16;
    logic       comp;
    logic       csa_rst, pdh_rst, pdh_hold, ramp_arm, ramp_run, inj, tp_rst, bl_fast;
    logic       valid, cal_busy, cal_pinned;
    logic [4:0] trim;
    logic [7:0] code;

    popsca_ctrl ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .comp       (comp),
        .cal_en     (cal_en),
        .trim_set   (trim_set),
        .csa_rst    (csa_rst),
        .pdh_rst    (pdh_rst),
        .pdh_hold   (pdh_hold),
        .ramp_arm   (ramp_arm),
        .ramp_run   (ramp_run),
        .inj        (inj),
        .tp_rst     (tp_rst),
        .bl_fast    (bl_fast),
        .trim       (trim),
        .code       (code),
        .valid      (valid),
        .cal_busy   (cal_busy),
        .cal_pinned (cal_pinned)
    );

    popsca_model channel (
        .csa_rst  (csa_rst),
        .pdh_rst  (pdh_rst),
        .pdh_hold (pdh_hold),
        .ramp_arm (ramp_arm),
        .ramp_run (ramp_run),
        .inj      (inj),
        .tp_rst   (tp_rst),
        .trim     (trim),
        .comp     (comp)
    );

    initial begin
        #(CLK_PHASE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end
