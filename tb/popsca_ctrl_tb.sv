// ----------------------------------------------------------------------------
// popsca_ctrl_tb.sv  self-checking testbench of the conversion sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module popsca_ctrl_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real PERIOD     = 10.0;
    localparam real VBL        = 0.35;
    localparam real VTHR       = VBL + 0.020;
    localparam real VSTART     = VBL - 0.030;
    localparam real SLOPE      = 0.22e-3;        // V/ns at trim 16
    localparam real TAU_SHAPER = 500.0;          // ns
    localparam real GAIN       = 0.062;          // V/fC at the hold
    localparam int  LATENCY    = 2;              // counts added by comp_sync
    localparam int  SETTLE     = 2000;           // cycles, the RTL default

    // ------------------------------------------------------------------------
    // DUT
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp;
    logic       cal_en = 1'b0;
    logic [4:0] trim_set = 5'd21;
    logic       csa_rst, pdh_rst, pdh_hold, ramp_arm, ramp_run, inj, tp_rst;
    logic [4:0] trim;
    logic [7:0] code;
    logic       valid;

    popsca_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp     (comp),
        .cal_en   (cal_en),
        .trim_set (trim_set),
        .csa_rst  (csa_rst),
        .pdh_rst  (pdh_rst),
        .pdh_hold (pdh_hold),
        .ramp_arm (ramp_arm),
        .ramp_run (ramp_run),
        .inj      (inj),
        .tp_rst   (tp_rst),
        .trim     (trim),
        .code     (code),
        .valid    (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Check counting
    // ------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int cycles(input realtime later, input realtime earlier);
        return $rtoi((later - earlier) / PERIOD + 0.5);
    endfunction

    // ------------------------------------------------------------------------
    // Channel model
    // ------------------------------------------------------------------------
    // COMP is either forced by a test or compared from a CR-RC pulse, a peak
    // hold and a ramp, all updated at half-nanosecond offsets from the clock
    // edges so that no comparison races an edge.
    bit       use_model = 1'b0;
    logic     comp_forced = 1'b0;
    real      charge_fc = 0.0;
    realtime  particle_time = -1.0e9;
    real      sho = VBL, pdo = VBL, ramp = VTHR;
    logic     comp_model = 1'b0;

    always begin
        #0.5;
        forever begin
            real age;
            age = ($realtime - particle_time) / TAU_SHAPER;
            sho = (age > 0.0) ? VBL + GAIN * charge_fc * age * $exp(1.0 - age) : VBL;
            if (pdh_rst)        pdo = sho;
            else if (!pdh_hold) pdo = (sho > pdo) ? sho : pdo;
            if (ramp_arm)       ramp = VTHR;
            else if (!ramp_run) ramp = VSTART;
            else                ramp = ramp + SLOPE;
            comp_model = pdo > ramp;
            #1;
        end
    end

    assign comp = use_model ? comp_model : comp_forced;

    task automatic particle(input real charge);
        charge_fc     = charge;
        particle_time = $realtime;
    endtask

    // ------------------------------------------------------------------------
    // Edge times
    // ------------------------------------------------------------------------
    realtime t_rst_rise, t_csa_fall;
    realtime t_pdh_rst_fall, t_pdh_rst_rise, t_hold_rise, t_hold_fall;
    realtime t_arm_fall, t_arm_rise, t_run_rise, t_run_fall;
    realtime t_valid_rise, t_comp_fall;
    int      output_events = 0;
    int      conversions = 0;
    bit      inj_seen = 1'b0;
    bit      tp_rst_low_seen = 1'b0;

    always @(posedge rst_n)    t_rst_rise     = $realtime;
    always @(negedge csa_rst)  t_csa_fall     = $realtime;
    always @(negedge pdh_rst)  t_pdh_rst_fall = $realtime;
    always @(posedge pdh_rst)  t_pdh_rst_rise = $realtime;
    always @(posedge pdh_hold) t_hold_rise    = $realtime;
    always @(negedge pdh_hold) t_hold_fall    = $realtime;
    always @(negedge ramp_arm) t_arm_fall     = $realtime;
    always @(posedge ramp_arm) t_arm_rise     = $realtime;
    always @(posedge ramp_run) t_run_rise     = $realtime;
    always @(negedge ramp_run) t_run_fall     = $realtime;
    always @(negedge comp)     t_comp_fall    = $realtime;
    always @(posedge inj)      inj_seen       = 1'b1;
    always @(negedge tp_rst)   tp_rst_low_seen = 1'b1;

    always @(csa_rst or pdh_rst or pdh_hold or ramp_arm or ramp_run or inj
             or tp_rst or trim or code or valid)
        output_events++;

    // ------------------------------------------------------------------------
    // Conversion scoreboard
    // ------------------------------------------------------------------------
    // COMP falling between the k-th and (k+1)-th clock edge after the edge
    // that raised RAMP_RUN gives code k + LATENCY, saturated at 255. A
    // conversion that meets the 400-cycle watchdog gives 255.
    int      edge_list[] = '{1, 2, 10, 100, 126, 200, 252, 253, 254, 300, 397};
    int      expected_code;
    realtime trigger_time;
    realtime dead_time_max = 0.0;
    bit      last_by_watchdog;

    always @(posedge ramp_run) begin
        #0.1;
        check(cycles(t_run_rise, t_pdh_rst_fall) == 100, "RAMP_RUN 100 cycles after PDH_RST fell");
        check(t_arm_fall == t_pdh_rst_fall, "RAMP_ARM and PDH_RST fall together");
        check(t_hold_rise == t_run_rise, "PDH_HOLD and RAMP_RUN rise together");
        check(pdh_rst == 1'b0 && ramp_arm == 1'b0, "levels in conversion");
    end

    always @(posedge valid) begin
        int edges;
        conversions++;
        t_valid_rise = $realtime;
        last_by_watchdog = comp_forced === 1'b1 && !use_model
                        && cycles(t_valid_rise, t_run_rise) == 400;
        if (last_by_watchdog) begin
            expected_code = 255;
        end else begin
            edges = $rtoi((t_comp_fall - t_run_rise) / PERIOD);
            expected_code = (edges + LATENCY > 255) ? 255 : edges + LATENCY;
        end
        #0.1;
        check(code == 8'(expected_code),
              $sformatf("code %0d, expected %0d", code, expected_code));
        check(t_run_fall == t_valid_rise && t_arm_rise == t_valid_rise,
              "RAMP_RUN falls and RAMP_ARM rises with VALID");
        check(pdh_rst == 1'b0 && pdh_hold == 1'b1, "PDH still holding at VALID");
        @(posedge clk); #0.1;
        check(valid == 1'b0, "VALID lasts one cycle");
        repeat (19) @(posedge clk);
        #0.1;
        check(pdh_rst == 1'b1 && pdh_hold == 1'b0
              && cycles(t_pdh_rst_rise, t_valid_rise) == 20
              && t_hold_fall == t_pdh_rst_rise,
              "PDH_RST rises and PDH_HOLD falls 20 cycles after RAMP_ARM");
        check(ramp_arm == 1'b1 && ramp_run == 1'b0, "ramp at VTHR while restoring");
    end

    // Level trigger with COMP already high: the next conversion starts on the
    // edge after re-arming, 51 cycles after VALID.
    task automatic expect_rearm_trigger();
        @(negedge pdh_rst);
        #0.1;
        check(cycles(t_pdh_rst_fall, t_valid_rise) == 51, "re-arm 50 cycles after restore start");
    endtask

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #3;
    endtask

    // The dead time bound holds for codes below 255. COMP still high at
    // saturation keeps the count running until the watchdog.
    task automatic forced_conversion(input int edges);
        realtime dead_time;
        comp_forced = 1'b1;
        trigger_time = $realtime;
        @(posedge ramp_run);
        wait_edges(edges);
        comp_forced = 1'b0;
        @(posedge valid);
        #0.1;
        dead_time = t_valid_rise + 50 * PERIOD - trigger_time;
        if (edges + LATENCY < 255 && dead_time > dead_time_max) dead_time_max = dead_time;
        $display("COMP fall after %0d edges, code %0d, dead time %0.0f ns", edges, code, dead_time);
        wait_edges(60);
    endtask

    task automatic start_from_reset(input bit calibrate, input logic [4:0] setting);
        #2.3;
        rst_n  = 1'b0;
        cal_en = calibrate;
        trim_set = setting;
        #0.1;
        check(csa_rst && pdh_rst && !pdh_hold && ramp_arm && !ramp_run && !inj
              && tp_rst && code == 8'd0 && !valid, "reset levels");
        check(trim == setting, "TRIM follows TRIM_SET in reset");
        wait_edges(5);
        trim_set = ~setting;
        #0.1;
        check(trim == ~setting, "TRIM follows a TRIM_SET change in reset");
        trim_set = setting;
        wait_edges(3);
        #1.1;
        rst_n = 1'b1;
        @(negedge csa_rst);
        #0.1;
        check(t_csa_fall - t_rst_rise > 2 * PERIOD && t_csa_fall - t_rst_rise < 3 * PERIOD,
              "CSA_RST falls on the third edge after release");
        trim_set = ~setting;
        cal_en   = ~calibrate;
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------
    initial begin
        int events_before;
        int conversions_before;

        // Normal conversion timing and settle
        start_from_reset(1'b0, 5'd21);
        comp_forced = 1'b1;
        @(negedge pdh_rst);
        #0.1;
        check(cycles(t_pdh_rst_fall, t_csa_fall) == SETTLE + 1,
              $sformatf("trigger on the first edge after %0d settle cycles", SETTLE));
        check(csa_rst == 1'b0 && ramp_arm == 1'b0, "levels in wait");
        check(trim == 5'd21, "TRIM holds the TRIM_SET loaded at reset");
        @(posedge ramp_run);
        wait_edges(40);
        comp_forced = 1'b0;
        @(posedge valid);
        wait_edges(60);

        // Code against COMP fall, both sides of saturation
        foreach (edge_list[i]) forced_conversion(edge_list[i]);
        check(dead_time_max > 0.0 && dead_time_max <= 4300.0,
              $sformatf("dead time %0.1f ns within 4.3 us for COMP falling before the watchdog", dead_time_max));

        // Watchdog on a stuck COMP, then the level trigger across re-arm
        conversions_before = conversions;
        comp_forced = 1'b1;
        @(posedge ramp_run);
        @(posedge valid);
        #0.1;
        check(last_by_watchdog && code == 8'd255, "watchdog ends a stuck conversion with 255");
        check(cycles(t_valid_rise, t_run_rise) == 400, "watchdog after 400 cycles");
        repeat (3) begin
            expect_rearm_trigger();
            @(posedge valid);
            #0.1;
            check(last_by_watchdog && code == 8'd255, "COMP high across re-arm converts again");
        end
        check(conversions - conversions_before == 4, "four conversions with COMP stuck high");
        expect_rearm_trigger();
        @(posedge ramp_run);
        wait_edges(77);
        comp_forced = 1'b0;
        @(posedge valid);
        wait_edges(60);
        check(!ramp_run && ramp_arm && pdh_rst && !pdh_hold, "armed again after COMP released");

        // Long idle
        events_before = output_events;
        conversions_before = conversions;
        #1_000_000;
        check(output_events == events_before, "no output change in 1 ms armed");
        check(conversions == conversions_before, "no conversion in 1 ms armed");
        forced_conversion(50);
        check(conversions == conversions_before + 1 && code == 8'd52, "conversion after the long idle");

        // Behavioural channel, 4 fC and 8 fC
        use_model = 1'b1;
        #1003.7;
        particle(4.0);
        @(posedge valid);
        #0.1;
        check(code >= 8'd118 && code <= 8'd138, $sformatf("4 fC model pulse gives code %0d", code));
        $display("model_code_4fc = %0d", code);
        wait_edges(500);
        particle(8.0);
        @(posedge valid);
        #0.1;
        check(code >= 8'd235, $sformatf("8 fC model pulse gives code %0d", code));
        $display("model_code_8fc = %0d", code);

        // Pulse inside the restore window
        wait_edges(400);
        particle(4.0);
        @(posedge valid);
        wait_edges(10);
        particle(6.0);
        @(posedge valid);
        #0.1;
        check(code > 8'd0, "pulse inside restore still converts");
        wait_edges(600);
        check(!ramp_run && ramp_arm && pdh_rst, "armed after a pulse inside restore");
        use_model = 1'b0;

        // Reset in the middle of a conversion
        comp_forced = 1'b1;
        @(posedge ramp_run);
        wait_edges(30);
        #1.7;
        rst_n = 1'b0;
        #0.1;
        check(csa_rst && pdh_rst && !pdh_hold && ramp_arm && !ramp_run && code == 8'd0,
              "asynchronous reset during a conversion");
        comp_forced = 1'b0;

        // CAL_EN high behaves as CAL_EN low for now
        start_from_reset(1'b1, 5'd4);
        comp_forced = 1'b1;
        @(negedge pdh_rst);
        #0.1;
        check(cycles(t_pdh_rst_fall, t_csa_fall) == SETTLE + 2, "CAL_EN high arms one cycle later");
        check(trim == 5'd4, "CAL_EN high keeps TRIM_SET");
        @(posedge ramp_run);
        wait_edges(126);
        comp_forced = 1'b0;
        @(posedge valid);
        wait_edges(60);

        // Whole-run invariants
        check(!inj_seen, "INJ never high");
        check(!tp_rst_low_seen, "TP_RST never low");

        $display("conversions = %0d", conversions);
        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "testbench failed");
        $finish(0);
    end

    // Safety stop
    initial begin
        #20_000_000;
        $display("checks = %0d", passed + failed + 1);
        $display("failures = %0d", failed + 1);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "testbench timed out");
    end

endmodule
