// ----------------------------------------------------------------------------
// popsca_ctrl_tb.sv  self-checking testbench of sequencer and trim search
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
    localparam int  PLATE      = 500;            // cycles
    localparam int  INJECT     = 10;             // cycles
    localparam int  LISTEN     = 400;            // cycles after INJ falls
    localparam int  PDH_RST    = 20;             // cycles from VALID to the PDH following
    localparam int  QUIET      = 20;             // cycles of COMP low before the re-arm wait
    localparam int  REARM      = 30;             // cycles
    localparam int  SHOTS      = 4;              // conversions a trial, the RTL default
    localparam int  TARGET_SUM = 128 * SHOTS;
    localparam int  RESTORE    = PDH_RST + QUIET + REARM;   // VALID to armed, COMP low

    // ------------------------------------------------------------------------
    // DUT
    // ------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp;
    logic       cal_en = 1'b0;
    logic [4:0] trim_set = 5'd21;
    logic       csa_rst, pdh_rst, pdh_hold, ramp_arm, ramp_run, inj, tp_rst, bl_fast;
    logic [4:0] trim;
    logic [7:0] code;
    logic       valid;
    logic       cal_busy, cal_pinned;

    popsca_ctrl dut (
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

    // Rising CLK edges after earlier, up to and including later
    function automatic int edges_between(input realtime later, input realtime earlier);
        return $rtoi($floor((later - PERIOD / 2) / PERIOD)) - $rtoi($floor((earlier - PERIOD / 2) / PERIOD));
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

    // INJ drives a constant current onto the released plate, so the test
    // charge is a rectangle whose area grows with the INJ width. The pulse
    // is the CR-RC response integrated over that rectangle.
    real      test_charge_fc = 0.0;
    realtime  inject_start = -1.0e9, inject_stop = -1.0e9;

    function automatic real pulse_area(input real elapsed);
        real x;
        x = elapsed / TAU_SHAPER;
        return (x > 0.0) ? TAU_SHAPER * $exp(1.0) * (1.0 - (1.0 + x) * $exp(-x)) : 0.0;
    endfunction

    always @(posedge inj)
        if (tp_rst === 1'b0) begin
            inject_start = $realtime;
            inject_stop  = 1.0e15;
        end

    always @(negedge inj)
        if (inject_stop > $realtime) inject_stop = $realtime;

    always begin
        #0.5;
        forever begin
            real age, current;
            age = ($realtime - particle_time) / TAU_SHAPER;
            current = test_charge_fc / (INJECT * PERIOD);
            sho = (age > 0.0) ? VBL + GAIN * charge_fc * age * $exp(1.0 - age) : VBL;
            sho = sho + GAIN * current * (pulse_area($realtime - inject_start)
                                          - pulse_area($realtime - inject_stop));
            if (pdh_rst)        pdo = sho;
            else if (!pdh_hold) pdo = (sho > pdo) ? sho : pdo;
            if (ramp_arm)       ramp = VTHR;
            else if (!ramp_run) ramp = VSTART;
            else                ramp = ramp + ramp_slope(trim);
            comp_model = pdo > ramp;
            #1;
        end
    end

    assign comp = use_model ? comp_model : comp_forced;

    // 76 % fixed and 1.5 % a trim step, as the ramp cell
    function automatic real ramp_slope(input logic [4:0] setting);
        return SLOPE * (152.0 + 3.0 * real'(setting)) / 200.0;
    endfunction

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
    realtime t_valid_rise, t_comp_fall, t_bl_fast_fall;
    int      output_events = 0;
    int      conversions = 0;
    bit      inj_seen = 1'b0;
    bit      tp_rst_low_seen = 1'b0;
    realtime t_inj_rise, t_inj_fall, t_tp_rst_fall, t_tp_rst_rise;
    realtime t_busy_rise, t_busy_fall, t_pinned_rise;
    int      busy_rises = 0;
    int      pinned_rises = 0;
    int      trim_changes = 0;
    int      bl_fast_rises = 0;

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
    always @(posedge inj)      t_inj_rise     = $realtime;
    always @(negedge inj)      t_inj_fall     = $realtime;
    always @(negedge tp_rst)   t_tp_rst_fall  = $realtime;
    always @(posedge tp_rst)   t_tp_rst_rise  = $realtime;
    always @(negedge cal_busy) t_busy_fall    = $realtime;
    always @(trim)             trim_changes++;
    always @(negedge bl_fast)  t_bl_fast_fall = $realtime;
    always @(posedge bl_fast)  bl_fast_rises++;

    always @(posedge cal_busy) begin
        t_busy_rise = $realtime;
        busy_rises++;
    end

    always @(posedge cal_pinned) begin
        t_pinned_rise = $realtime;
        pinned_rises++;
    end

    always @(csa_rst or pdh_rst or pdh_hold or ramp_arm or ramp_run or inj
             or tp_rst or bl_fast or trim or code or valid or cal_busy or cal_pinned)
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

    // COMP is released for low_cycles and raised again, 3 ns after an edge.
    // Low for QUIET cycles or more, the channel is armed 30 cycles after the
    // count and the level trigger drops PDH_RST on the next edge. Shorter, the
    // count restarts and nothing happens for the next 200 cycles.
    task automatic quiet_then_high(input int low_cycles, input string label);
        realtime released;
        int      conversions_before;
        conversions_before = conversions;
        comp_forced = 1'b0;
        released = $realtime;
        wait_edges(low_cycles);
        comp_forced = 1'b1;
        if (low_cycles >= QUIET) begin
            @(negedge pdh_rst);
            #0.1;
            check(edges_between(t_pdh_rst_fall, released) == LATENCY + QUIET + REARM + 1,
                  $sformatf("%s: COMP low %0d cycles, armed %0d cycles after the count",
                            label, low_cycles, REARM));
        end else begin
            wait_edges(200);
            check(pdh_rst && !pdh_hold && ramp_arm && !ramp_run && conversions == conversions_before
                  && t_pdh_rst_fall < released,
                  $sformatf("%s: COMP low %0d cycles, the count restarts", label, low_cycles));
        end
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
        dead_time = t_valid_rise + RESTORE * PERIOD - trigger_time;
        if (edges + LATENCY < 255 && dead_time > dead_time_max) dead_time_max = dead_time;
        $display("COMP fall after %0d edges, code %0d, dead time %0.0f ns", edges, code, dead_time);
        wait_edges(RESTORE + 10);
    endtask

    task automatic start_from_reset(input bit calibrate, input logic [4:0] setting);
        #2.3;
        rst_n  = 1'b0;
        cal_en = calibrate;
        trim_set = setting;
        #0.1;
        check(csa_rst && pdh_rst && !pdh_hold && ramp_arm && !ramp_run && !inj
              && tp_rst && bl_fast && code == 8'd0 && !valid && !cal_busy && !cal_pinned,
              "reset levels");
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
        check(bl_fast, "BL_FAST high as the CSA is released");
        bl_fast_rises = 0;
        trim_set = ~setting;
        cal_en   = ~calibrate;
    endtask

    // ------------------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------------------
    // Follows one search from the CSA release to the end of the settle wait
    // after its last trial. A trial is SHOTS conversions at one trim. The
    // reference search is fed the codes that the DUT reports, and the
    // scoreboard above checks those codes.
    int search_cycles;

    task automatic trim_search(input real charge, input string label,
                               output logic [4:0] final_trim, output int final_error);
        logic [4:0] trial_trim;
        logic [4:0] test_bit;
        logic [4:0] next_trim;
        logic [4:0] best_trim;
        realtime    last_return;
        int         conversions_before;
        int         changes_before;
        int         shot_code;
        int         sum;
        int         error;
        int         best_error;
        bit         keep;
        string      decision;

        test_charge_fc = charge;
        trial_trim = 5'b10000;
        best_trim = trial_trim;
        best_error = 1 << 30;
        check(trim == trial_trim && !cal_busy && !cal_pinned && tp_rst && !inj && bl_fast,
              {label, ": first trial loaded, idle in the first settle with BL_FAST high"});

        for (int trial = 0; trial < 6; trial++) begin
            test_bit = (trial < 5) ? 5'b10000 >> trial : 5'b00000;
            sum = 0;

            for (int shot = 0; shot < SHOTS; shot++) begin
                // Plate release
                @(negedge tp_rst);
                #0.1;
                if (trial == 0 && shot == 0)
                    check(cycles(t_tp_rst_fall, t_csa_fall) == SETTLE && t_busy_rise == t_tp_rst_fall
                          && t_bl_fast_fall == t_tp_rst_fall && !bl_fast,
                          {label, ": plate released, CAL_BUSY raised and BL_FAST low as the first settle ends"});
                else
                    check(cycles(t_tp_rst_fall, last_return) == SETTLE,
                          $sformatf("%s trial %0d.%0d: plate released %0d cycles after the return",
                                    label, trial, shot, SETTLE));
                check(cal_busy && busy_rises == 1,
                      $sformatf("%s trial %0d.%0d: CAL_BUSY high", label, trial, shot));
                check(trim == trial_trim,
                      $sformatf("%s trial %0d.%0d: TRIM %0d, expected %0d", label, trial, shot, trim, trial_trim));
                conversions_before = conversions;
                changes_before = trim_changes;

                // Injection
                @(posedge inj);
                #0.1;
                check(cycles(t_inj_rise, t_tp_rst_fall) == PLATE && !tp_rst && pdh_rst && ramp_arm,
                      $sformatf("%s trial %0d.%0d: INJ rises %0d cycles after the plate release",
                                label, trial, shot, PLATE));
                @(negedge inj);
                #0.1;
                check(cycles(t_inj_fall, t_inj_rise) == INJECT,
                      $sformatf("%s trial %0d.%0d: INJ high for %0d cycles", label, trial, shot, INJECT));

                // Conversion or time-out, then the plate return
                @(posedge tp_rst);
                #0.1;
                if (conversions != conversions_before) begin
                    shot_code = int'(code);
                    check(conversions == conversions_before + 1,
                          $sformatf("%s trial %0d.%0d: one conversion", label, trial, shot));
                    check(t_pdh_rst_fall > t_inj_fall && cycles(t_pdh_rst_fall, t_inj_fall) <= LISTEN,
                          $sformatf("%s trial %0d.%0d: trigger within %0d cycles of INJ falling",
                                    label, trial, shot, LISTEN));
                    // COMP falls on the tail once the PDH follows SHO, or
                    // under a script already at the end of the count
                    if (use_model)
                        check(t_comp_fall > t_pdh_rst_rise
                              && edges_between(t_tp_rst_rise, t_comp_fall) == LATENCY + QUIET + REARM,
                              $sformatf("%s trial %0d.%0d: plate returned %0d cycles after COMP has been low for %0d",
                                        label, trial, shot, REARM, QUIET));
                    else
                        check(t_comp_fall < t_valid_rise && cycles(t_tp_rst_rise, t_valid_rise) == RESTORE,
                              $sformatf("%s trial %0d.%0d: plate returned %0d cycles after VALID with COMP low",
                                        label, trial, shot, RESTORE));
                end else begin
                    shot_code = 0;
                    check(cycles(t_tp_rst_rise, t_inj_fall) == LISTEN && code == 8'd0
                          && t_pdh_rst_fall < t_tp_rst_fall,
                          $sformatf("%s trial %0d.%0d: no trigger, code 0 and plate returned %0d cycles after INJ",
                                    label, trial, shot, LISTEN));
                end
                sum += shot_code;
                last_return = t_tp_rst_rise;
                check(cal_busy && !inj && ramp_arm && !ramp_run && !bl_fast && bl_fast_rises == 0,
                      $sformatf("%s trial %0d.%0d: returned to the settle wait with BL_FAST low",
                                label, trial, shot));
                if (shot < SHOTS - 1)
                    check(trim == trial_trim && trim_changes == changes_before && !cal_pinned,
                          $sformatf("%s trial %0d.%0d: TRIM held within the trial", label, trial, shot));
            end

            // Bit decision on the sum, and the trial nearest the target so far
            keep = sum > TARGET_SUM;
            error = keep ? sum - TARGET_SUM : TARGET_SUM - sum;
            if (error <= best_error) begin
                best_error = error;
                best_trim = trial_trim;
            end
            if (trial < 5) next_trim = (keep ? trial_trim : trial_trim & ~test_bit) | (test_bit >> 1);
            else           next_trim = best_trim;
            check(trim == next_trim && trim_changes - changes_before == int'(next_trim != trial_trim),
                  $sformatf("%s trial %0d: sum %0d gives TRIM %0d at the return, expected %0d",
                            label, trial, sum, trim, next_trim));
            if (trial == 5)
                check(cal_pinned == (next_trim == 5'd0 || next_trim == 5'd31)
                      && (!cal_pinned || t_pinned_rise == t_tp_rst_rise),
                      {label, ": CAL_PINNED set with the final trim"});
            else
                check(!cal_pinned, $sformatf("%s trial %0d: CAL_PINNED low", label, trial));
            if (trial == 5) decision = "last";
            else if (keep)  decision = "keep";
            else            decision = "clear";
            $display("%s trial %0d: trim %2d, sum %4d, %s", label, trial, trial_trim, sum, decision);
            trial_trim = next_trim;
        end

        // End of the last settle
        @(negedge cal_busy);
        #0.1;
        check(cycles(t_busy_fall, last_return) == SETTLE,
              $sformatf("%s: CAL_BUSY falls %0d cycles after the last return", label, SETTLE));
        check(trim == trial_trim && tp_rst && !inj && pdh_rst && ramp_arm && !ramp_run,
              {label, ": armed at the final trim"});
        check(pinned_rises == int'(cal_pinned), {label, ": CAL_PINNED rose at most once"});
        search_cycles = cycles(t_busy_fall, t_busy_rise);
        final_trim = trim;
        final_error = best_error;
    endtask

    // A search from reset in which COMP is raised as INJ falls and released
    // so that each conversion reads the next code of the script
    int script [6 * SHOTS];

    task automatic scripted_search(input string label, output logic [4:0] final_trim, output int final_error);
        busy_rises = 0;
        pinned_rises = 0;
        start_from_reset(1'b1, 5'd16);
        fork
            trim_search(0.0, label, final_trim, final_error);
            foreach (script[k]) begin
                @(negedge inj);
                comp_forced = 1'b1;
                @(posedge ramp_run);
                wait_edges(script[k] - LATENCY);
                comp_forced = 1'b0;
            end
        join
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------
    initial begin
        int         events_before;
        int         conversions_before;
        logic [4:0] final_trim;
        int         final_error;

        // Normal conversion timing and settle
        start_from_reset(1'b0, 5'd21);
        comp_forced = 1'b1;
        @(negedge pdh_rst);
        #0.1;
        check(cycles(t_pdh_rst_fall, t_csa_fall) == SETTLE + 1,
              $sformatf("trigger on the first edge after %0d settle cycles", SETTLE));
        check(csa_rst == 1'b0 && ramp_arm == 1'b0, "levels in wait");
        check(trim == 5'd21, "TRIM holds the TRIM_SET loaded at reset");
        check(!bl_fast && cycles(t_bl_fast_fall, t_csa_fall) == SETTLE,
              "BL_FAST falls as the first settle ends");
        @(posedge ramp_run);
        wait_edges(40);
        comp_forced = 1'b0;
        @(posedge valid);
        wait_edges(RESTORE + 10);

        // Code against COMP fall, both sides of saturation
        foreach (edge_list[i]) forced_conversion(edge_list[i]);
        check(dead_time_max > 0.0 && dead_time_max <= 4300.0,
              $sformatf("dead time %0.1f ns within 4.3 us for COMP falling before the watchdog", dead_time_max));

        // Re-arm with COMP low as the PDH starts following SHO: COMP raised
        // during the re-arm wait triggers on the edge after arming
        comp_forced = 1'b1;
        @(posedge ramp_run);
        wait_edges(30);
        comp_forced = 1'b0;
        @(posedge valid);
        wait_edges(PDH_RST + QUIET + 5);
        comp_forced = 1'b1;
        @(negedge pdh_rst);
        #0.1;
        check(cycles(t_pdh_rst_fall, t_valid_rise) == RESTORE + 1,
              $sformatf("COMP low after the restore: armed %0d cycles after VALID", RESTORE));
        @(posedge ramp_run);
        wait_edges(30);

        // COMP still high when the PDH starts following, as for a tail above
        // VTHR: no re-arm until COMP has been low for the count
        comp_forced = 1'b0;
        @(posedge valid);
        wait_edges(5);
        comp_forced = 1'b1;
        conversions_before = conversions;
        wait_edges(1000);
        check(conversions == conversions_before && pdh_rst && !pdh_hold && ramp_arm && !ramp_run
              && t_pdh_rst_fall < t_valid_rise,
              "COMP high after the restore: PDH following, no re-arm in 1000 cycles");

        // COMP bouncing low for less than the count
        quiet_then_high(1, "bounce");
        quiet_then_high(QUIET - 1, "bounce");
        quiet_then_high(QUIET, "tail gone");
        @(posedge ramp_run);
        wait_edges(60);
        comp_forced = 1'b0;
        @(posedge valid);
        wait_edges(RESTORE + 10);
        check(conversions == conversions_before + 1, "one conversion after the tail");

        // Watchdog on a stuck COMP: one saturated code, then the channel
        // waits with the PDH following and converts nothing until COMP falls
        conversions_before = conversions;
        comp_forced = 1'b1;
        @(posedge ramp_run);
        @(posedge valid);
        #0.1;
        check(last_by_watchdog && code == 8'd255, "watchdog ends a stuck conversion with 255");
        check(cycles(t_valid_rise, t_run_rise) == 400, "watchdog after 400 cycles");
        wait_edges(5000);
        check(conversions == conversions_before + 1, "one conversion in 5000 cycles with COMP stuck high");
        check(pdh_rst && !pdh_hold && ramp_arm && !ramp_run && !valid,
              "COMP stuck high: PDH following, ramp at VTHR");
        quiet_then_high(QUIET, "COMP released after sticking");
        @(posedge ramp_run);
        wait_edges(77);
        comp_forced = 1'b0;
        @(posedge valid);
        #0.1;
        check(code == 8'd79 && conversions == conversions_before + 2, "conversion after COMP released");
        wait_edges(RESTORE + 10);
        check(!ramp_run && ramp_arm && pdh_rst && !pdh_hold, "armed again after COMP released");

        // Long idle
        events_before = output_events;
        conversions_before = conversions;
        #1_000_000;
        check(output_events == events_before, "no output change in 1 ms armed");
        check(conversions == conversions_before, "no conversion in 1 ms armed");
        forced_conversion(50);
        check(conversions == conversions_before + 1 && code == 8'd52, "conversion after the long idle");

        // Behavioural channel at trim 16, 4 fC and 8 fC
        start_from_reset(1'b0, 5'd16);
        wait_edges(SETTLE + 5);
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

        // A pulse inside the restore window holds COMP high once the PDH
        // follows SHO, and is never converted
        wait_edges(400);
        particle(4.0);
        @(posedge valid);
        wait_edges(10);
        conversions_before = conversions;
        particle(6.0);
        wait_edges(1000);
        check(conversions == conversions_before, "no conversion of a pulse inside the restore window");
        check(!ramp_run && ramp_arm && pdh_rst, "armed after a pulse inside restore");
        particle(4.0);
        @(posedge valid);
        #0.1;
        check(code >= 8'd118 && code <= 8'd138, $sformatf("4 fC after the restore window gives code %0d", code));
        wait_edges(500);
        use_model = 1'b0;

        // Reset in the middle of a conversion
        comp_forced = 1'b1;
        @(posedge ramp_run);
        wait_edges(30);
        #1.7;
        rst_n = 1'b0;
        #0.1;
        check(csa_rst && pdh_rst && !pdh_hold && ramp_arm && !ramp_run && bl_fast && code == 8'd0,
              "asynchronous reset during a conversion");
        comp_forced = 1'b0;

        // Whole run with CAL_EN low
        check(!inj_seen, "INJ never high");
        check(!tp_rst_low_seen, "TP_RST never low");
        check(busy_rises == 0 && pinned_rises == 0, "CAL_BUSY and CAL_PINNED never high");

        // Search on the model, nominal charge
        use_model = 1'b1;
        start_from_reset(1'b1, 5'd4);
        trim_search(4.0, "4 fC", final_trim, final_error);
        check(final_trim >= 5'd12 && final_trim <= 5'd20 && !cal_pinned,
              $sformatf("4 fC: trim %0d lands mid-range", final_trim));
        check(final_error <= SHOTS,
              $sformatf("4 fC: sum %0d from %0d at the final trim", final_error, TARGET_SUM));
        $display("cal_cycles_nominal = %0d", search_cycles);
        $display("cal_cycles_from_release = %0d", cycles(t_busy_fall, t_rst_rise));
        $display("trim_nominal = %0d", final_trim);
        conversions_before = conversions;
        wait_edges(200);
        particle(4.0);
        @(posedge valid);
        #0.1;
        check(conversions == conversions_before + 1 && !cal_busy && trim == final_trim
              && code >= 8'd124 && code <= 8'd134,
              $sformatf("4 fC particle after the search gives code %0d", code));
        wait_edges(200);

        // Search pinned high and low
        busy_rises = 0;
        pinned_rises = 0;
        start_from_reset(1'b1, 5'd0);
        trim_search(6.0, "6 fC", final_trim, final_error);
        check(final_trim == 5'd31 && cal_pinned,
              $sformatf("6 fC: trim %0d pinned at 31", final_trim));

        busy_rises = 0;
        pinned_rises = 0;
        start_from_reset(1'b1, 5'd31);
        check(!cal_pinned, "reset clears CAL_PINNED");
        trim_search(2.0, "2 fC", final_trim, final_error);
        check(final_trim == 5'd0 && cal_pinned && final_error < TARGET_SUM,
              $sformatf("2 fC: trim %0d pinned at 0", final_trim));

        // Search with no charge, every trial timing out
        busy_rises = 0;
        pinned_rises = 0;
        conversions_before = conversions;
        start_from_reset(1'b1, 5'd16);
        trim_search(0.0, "no charge", final_trim, final_error);
        check(final_trim == 5'd0 && cal_pinned && final_error == TARGET_SUM
              && conversions == conversions_before,
              $sformatf("no charge: trim %0d pinned at 0 without a conversion", final_trim));
        wait_edges(1000);
        check(conversions == conversions_before && cal_pinned && !cal_busy, "no charge: armed and idle");

        // COMP stuck high in a search: the first trial saturates on the
        // watchdog and the search waits, plate released, until COMP falls
        busy_rises = 0;
        pinned_rises = 0;
        use_model = 1'b0;
        start_from_reset(1'b1, 5'd16);
        comp_forced = 1'b1;
        conversions_before = conversions;
        @(negedge inj);
        @(posedge valid);
        #0.1;
        check(last_by_watchdog && code == 8'd255, "COMP stuck: first conversion ends by the watchdog");
        wait_edges(5000);
        check(conversions == conversions_before + 1 && cal_busy && !tp_rst && trim == 5'd16
              && pdh_rst && ramp_arm && !ramp_run && !inj && !bl_fast,
              "COMP stuck: the search waits in the restore with the plate released");
        comp_forced = 1'b0;
        wait_edges(LATENCY + QUIET + REARM - 1);
        check(!tp_rst, "COMP stuck: plate still released one cycle before the conversion ends");
        wait_edges(1);
        check(tp_rst && trim == 5'd16 && cal_busy,
              "COMP stuck: the conversion ends 30 cycles after the count and the trial goes on at trim 16");

        // Scripted codes. The first trial's sum clears bit 4 although its
        // first code is above 128. The fifth reads exactly 128 and clears bit
        // 0, so the search's result is 14, but the search ends on 15, whose
        // sum came nearest the target.
        script = '{131, 126, 126, 126,  143, 143, 143, 143,  135, 135, 135, 135,
                   131, 131, 131, 131,  128, 128, 128, 128,  131, 131, 131, 131};
        scripted_search("scripted", final_trim, final_error);
        check(final_trim == 5'd15 && final_error == 0 && !cal_pinned,
              $sformatf("scripted: ends at trim %0d, expected 15, the trial that read 128", final_trim));

        // Two trials equally far from the target: the later one is taken
        script = '{126, 126, 126, 126,  143, 143, 143, 143,  135, 135, 135, 135,
                   129, 129, 128, 128,  128, 127, 128, 127,  129, 129, 129, 129};
        scripted_search("tie", final_trim, final_error);
        check(final_trim == 5'd15 && final_error == 2,
              $sformatf("tie: ends at trim %0d, expected 15, the later of two trials 2 counts off", final_trim));
        use_model = 1'b1;

        // Reset during a trial's injection
        busy_rises = 0;
        pinned_rises = 0;
        start_from_reset(1'b1, 5'd7);
        test_charge_fc = 4.0;
        @(negedge tp_rst);
        @(posedge tp_rst);
        @(posedge inj);
        wait_edges(4);
        #1.7;
        rst_n = 1'b0;
        #0.1;
        check(csa_rst && pdh_rst && !pdh_hold && ramp_arm && !ramp_run && !inj && tp_rst
              && !cal_busy && !cal_pinned && code == 8'd0 && trim == trim_set,
              "asynchronous reset during an injection");

        // CAL_EN low again
        inj_seen = 1'b0;
        tp_rst_low_seen = 1'b0;
        busy_rises = 0;
        pinned_rises = 0;
        use_model = 1'b0;
        start_from_reset(1'b0, 5'd9);
        comp_forced = 1'b1;
        @(negedge pdh_rst);
        #0.1;
        check(cycles(t_pdh_rst_fall, t_csa_fall) == SETTLE + 1 && trim == 5'd9,
              "CAL_EN low after a search arms at once with TRIM_SET");
        @(posedge ramp_run);
        wait_edges(126);
        comp_forced = 1'b0;
        @(posedge valid);
        wait_edges(SETTLE + 600);
        check(!inj_seen && !tp_rst_low_seen && busy_rises == 0 && pinned_rises == 0 && trim == 5'd9,
              "CAL_EN low: no injection, plate held, no search");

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
