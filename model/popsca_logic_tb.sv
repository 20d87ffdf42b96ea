// ----------------------------------------------------------------------------
// popsca_logic_tb.sv  self-checking controller testbench on the channel model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module popsca_logic_tb;

    localparam real PERIOD   = 10.0;
    localparam int  LATENCY  = 2;          // counts added by the COMP synchroniser
    localparam int  SETTLE   = 2000;
    localparam int  PLATE    = 500;
    localparam int  INJECT   = 10;
    localparam int  WATCHDOG = 400;
    localparam int  QUIET    = 20;
    localparam int  REARM    = 30;
    localparam int  SHOTS    = 4;          // conversions a trial, the RTL default
    localparam int  FIXED_REARM = 50;      // cycles from VALID, the re-arm of a fixed restore
    localparam real SATURATING = 7.5;      // fC, counted at trim 0

    // ------------------------------------------------------------------------
    // Controller and model
    // ------------------------------------------------------------------------
`include "popsca_harness.svh"

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int cycles(input real later, input real earlier);
        return $rtoi((later - earlier) / PERIOD + 0.5);
    endfunction

    // ------------------------------------------------------------------------
    // Edge times
    // ------------------------------------------------------------------------
    real t_run, t_fall, t_valid, t_tp_fall, t_tp_rise, t_inj_rise, t_inj_fall;
    int  valid_count = 0;
    int  inj_count = 0;
    bit  tp_low_seen = 1'b0;

    always @(posedge ramp_run) t_run = $realtime;
    always @(negedge comp)     t_fall = $realtime;
    always @(negedge tp_rst)   begin t_tp_fall = $realtime; tp_low_seen = 1'b1; end
    always @(posedge tp_rst)   t_tp_rise = $realtime;
    always @(posedge inj)      begin t_inj_rise = $realtime; inj_count++; end
    always @(negedge inj)      t_inj_fall = $realtime;

    // Every conversion: the code counts the clock edges from RAMP_RUN to
    // COMP falling, plus the synchroniser's two, saturated at 255, and a
    // conversion that meets the watchdog gives 255.
    int expected_code;

    always @(posedge valid) begin
        int edges;
        bit by_watchdog;
        valid_count++;
        t_valid = $realtime;
        by_watchdog = cycles(t_valid, t_run) >= WATCHDOG || t_fall < t_run;
        if (by_watchdog) expected_code = 255;
        else begin
            edges = $rtoi((t_fall - t_run) / PERIOD);
            expected_code = (edges + LATENCY > 255) ? 255 : edges + LATENCY;
        end
        #0.1;
        check(code == 8'(expected_code),
              $sformatf("code %0d, COMP timing gives %0d", code, expected_code));
        check(!ramp_run && ramp_arm, "ramp back at VTHR with VALID");
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic start(input logic calibrate, input logic [4:0] setting);
        rst_n = 1'b0;
        cal_en = calibrate;
        trim_set = setting;
        channel.quiet();
        wait_cycles(5);
        check(csa_rst && pdh_rst && !pdh_hold && ramp_arm && !ramp_run && !inj && tp_rst
              && bl_fast && !valid && !cal_busy, "reset levels");
        rst_n = 1'b1;
    endtask

    // After a conversion the PDH follows SHO, and the channel re-arms once
    // COMP has been low for QUIET cycles and REARM cycles more. The wait
    // ends a few cycles after that.
    task automatic wait_rearm();
        int low;
        if (!pdh_rst) @(posedge pdh_rst);
        low = 0;
        while (low < LATENCY + QUIET + REARM + 2) begin
            @(posedge clk);
            low = comp ? 0 : low + 1;
        end
        #1;
    endtask

    task automatic convert(input real charge, output int result);
        int previous;
        previous = valid_count;
        channel.particle(charge);
        @(posedge valid);
        #1 result = code;
        check(valid_count == previous + 1, "one VALID for one charge");
        wait_rearm();
        check(valid_count == previous + 1 && pdh_rst && ramp_arm,
              $sformatf("%0.2f fC: no conversion of its tail before re-arming", charge));
    endtask

    // ------------------------------------------------------------------------
    // Calibration
    // ------------------------------------------------------------------------
    // Each trial is SHOTS conversions at one trim: plate released, INJ after
    // 500 cycles for 10, plate returned, 2000 cycles of settle. The bit is
    // kept when the codes sum above 128 * SHOTS, and the search ends on the
    // trial whose sum came nearest that, the later one on a tie.
    task automatic calibration(input real charge, output int chosen);
        int  kept, trial, shot, bit_index, shot_code, sum, error, best, best_error;
        logic [4:0] value;
        channel.inject_fc = charge;
        start(1'b1, 5'd7);
        kept = 0;
        best = 16;
        best_error = 1 << 30;
        for (trial = 0; trial < 6; trial++) begin
            bit_index = 4 - trial;
            value = (trial < 5) ? 5'(kept | (1 << bit_index)) : 5'(kept);
            sum = 0;
            for (shot = 0; shot < SHOTS; shot++) begin
                @(negedge tp_rst);
                #1;
                check(trim == value, $sformatf("trial %0d.%0d at trim %0d, expected %0d", trial, shot, trim, value));
                check(!bl_fast, $sformatf("trial %0d.%0d: BL_FAST low", trial, shot));
                @(posedge inj);
                #1;
                check(cycles(t_inj_rise, t_tp_fall) == PLATE, "INJ 500 cycles after the plate opens");
                @(negedge inj);
                #1;
                check(cycles(t_inj_fall, t_inj_rise) == INJECT, "INJ high for 10 cycles");
                @(posedge tp_rst);
                #1;
                shot_code = (valid_count > 0 && t_valid > t_inj_rise) ? code : 0;
                if (charge > 0.0)
                    check(t_valid > t_inj_rise, "the test charge is converted");
                else
                    check(!(t_valid > t_inj_rise), "no conversion without a test charge");
                sum += shot_code;
                if (trial < 5 || shot < SHOTS - 1) begin
                    wait_cycles(SETTLE - 2);
                    check(tp_rst && cal_busy, "plate at VCAL through the settle wait");
                end
            end
            error = (sum > 128 * SHOTS) ? sum - 128 * SHOTS : 128 * SHOTS - sum;
            if (error <= best_error) begin
                best_error = error;
                best = value;
            end
            if (trial < 5 && sum > 128 * SHOTS) kept = kept | (1 << bit_index);
        end
        wait (!cal_busy);
        #1;
        chosen = trim;
        check(trim == 5'(best), $sformatf("search ends at trim %0d, expected %0d", trim, best));
        check(cal_pinned == (best == 0 || best == 31), "pinned flag");
        check(cycles($realtime, t_tp_rise) == SETTLE, "busy until the last settle ends");
        $display("calibration with %0.3f fC: trim %0d, pinned %0d", charge, trim, cal_pinned);
    endtask

    // A sequence that hangs fails instead of running on
    initial begin
        #(20.0e6);
        $display("FAIL: the sequence did not end within 20 ms");
        $display("failures = %0d", failures + 1);
        $display("checks = %0d", checks + 1);
        $fatal(1, "time-out");
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    real charges [40];
    int  codes   [40];
    int  order   [40];

    initial begin
        int  chosen, value, seed, nominal, previous, injections;
        real measured, tail;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        channel.noise_on = 1'b0;
        wait (channel.shape_peak > 0.0);
        measured = channel.inject_fc;

        // calibration at this corner's test charge, then after it
        calibration(measured, nominal);
        wait_cycles(100);
        convert(4.0, value);
        check(value >= 124 && value <= 132, $sformatf("4 fC reads %0d after calibration", value));

        // a test charge too small, too large and none at all
        calibration(0.5 * measured, chosen);
        check(chosen == 0 && cal_pinned, "small test charge pins the trim at 0");
        calibration(2.0 * measured, chosen);
        check(chosen == 31 && cal_pinned, "large test charge pins the trim at 31");
        calibration(0.0, chosen);
        check(chosen == 0 && cal_pinned, "no test charge pins the trim at 0");
        channel.inject_fc = measured;

        // CAL_EN low: TRIM_SET holds and nothing is injected
        injections = inj_count;
        tp_low_seen = 1'b0;
        start(1'b0, 5'(nominal));
        wait_cycles(SETTLE + 20);
        check(trim == 5'(nominal) && !cal_busy, "TRIM follows TRIM_SET with CAL_EN low");

        // random charges across the range, 0.5 to 8 fC, each after the settle
        // wait so that no tail of the one previous moves its code. Below
        // about 0.37 fC a charge does not reach the trigger threshold, and
        // the wait for its VALID ran into the time-out.
        for (int k = 0; k < 40; k++) begin
            charges[k] = 0.5 + 7.5 * ($urandom(seed) % 10000) / 10000.0;
            wait_cycles(SETTLE + $urandom(seed) % 200);
            convert(charges[k], codes[k]);
        end
        for (int k = 0; k < 40; k++) begin
            int j;
            j = k;
            while (j > 0 && charges[order[j-1]] > charges[k]) begin
                order[j] = order[j-1];
                j--;
            end
            order[j] = k;
        end
        for (int k = 1; k < 40; k++)
            check(codes[order[k-1]] <= codes[order[k]],
                  $sformatf("%0.2f fC reads %0d, %0.2f fC reads %0d", charges[order[k-1]],
                            codes[order[k-1]], charges[order[k]], codes[order[k]]));

        // saturation by the count and by the watchdog, at trim 0, the slowest
        // ramp, and after the settle wait. The count needs a held level past
        // 255 cycles of ramp that the ramp still reaches, so that COMP ends
        // the conversion. At the calibrated trim the gain's spread over the
        // corners (52 to 67 mV/fC at the hold) left no charge that did both:
        // 8.5 fC read 246 at slow_cold, and 8.8 fC held above the ramp's
        // 0.95 V table at fast_hot. At trim 0 SATURATING fC counts past 255
        // with its held level near 0.86 V at fast_hot (275 to 303 cycles over the corners).
        start(1'b0, 5'd0);
        wait_cycles(SETTLE + 20);
        convert(SATURATING, value);
        check(value == 255, $sformatf("%0.1f fC at trim 0 saturates at 255, reads %0d", SATURATING, value));
        check(cycles(t_valid, t_run) < WATCHDOG, $sformatf("%0.1f fC at trim 0 ends on COMP", SATURATING));
        convert(16.0, value);
        check(value == 255 && cycles(t_valid, t_run) == WATCHDOG, "16 fC ends by the watchdog at 255");
        start(1'b0, 5'(nominal));
        wait_cycles(SETTLE + 20);

        // a charge inside the reset window is never converted: once the PDH
        // follows SHO, COMP stays high until its tail is below VTHR, and the
        // channel re-arms only after that. The settle wait first lets the
        // 16 fC undershoot pass; on it, 2 fC never reached the threshold at
        // slow_cold.
        wait_cycles(SETTLE);
        channel.particle(2.0);
        @(posedge valid);
        wait_cycles(5);
        previous = valid_count;
        channel.particle(4.0);
        wait_cycles(FIXED_REARM + 20);
        check(comp && pdh_rst && ramp_arm, "COMP high on the charge in the reset window, PDH following");
        wait_rearm();
        check(valid_count == previous, "no conversion for the charge in the reset window");
        wait_cycles(SETTLE);
        convert(4.0, value);
        check(value >= 120 && value <= 136, $sformatf("4 fC after the reset window reads %0d", value));

        // 3 fC arriving during a conversion is on its tail, above VTHR, at
        // the re-arm time of a fixed restore, which would have converted
        // that tail. The rule waits for the tail instead.
        wait_cycles(SETTLE);
        previous = valid_count;
        channel.particle(3.0);
        @(posedge ramp_run);
        wait_cycles(70);
        channel.particle(3.0);
        @(posedge valid);
        #1;
        check(valid_count == previous + 1 && code >= 80 && code <= 120,
              $sformatf("3 fC reads %0d with the second 3 fC arriving while held", code));
        wait_cycles(FIXED_REARM);
        tail = channel.sho - channel.sho_base_v;
        $display("tail_3fc_mv = %0.1f", tail * 1.0e3);
        check(tail > channel.trigger_mv * 1.0e-3 && comp,
              $sformatf("the 3 fC tail is %0.1f mV at the fixed re-arm time, above the %0.1f mV trigger",
                        tail * 1.0e3, channel.trigger_mv));
        wait_rearm();
        check(valid_count == previous + 1, "no second conversion for a 3 fC tail above VTHR");
        wait_cycles(SETTLE);
        convert(4.0, value);
        check(value >= 120 && value <= 136, $sformatf("4 fC after the 3 fC tail reads %0d", value));

        // reset during a conversion and a charge while the CSA is in reset
        wait_cycles(SETTLE);
        channel.particle(6.0);
        @(posedge ramp_run);
        wait_cycles(20);
        previous = valid_count;
        rst_n = 1'b0;
        #1;
        check(csa_rst && pdh_rst && ramp_arm && !ramp_run && !pdh_hold, "reset mid-conversion");
        channel.particle(4.0);
        wait_cycles(50);
        rst_n = 1'b1;
        wait_cycles(SETTLE);
        check(valid_count == previous, "no conversion through reset and settle");
        convert(4.0, value);
        check(value >= 120 && value <= 136, $sformatf("4 fC after a reset reads %0d", value));
        check(inj_count == injections && !tp_low_seen, "no injection with CAL_EN low");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("model_done = 1");
        $finish;
    end

endmodule
