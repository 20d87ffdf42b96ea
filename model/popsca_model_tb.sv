// ----------------------------------------------------------------------------
// popsca_model_tb.sv  channel model runs with the controller RTL
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// +mode=code       CAL_EN low at +trim, noise off, +charge and +charge2 at
//                  the whole-channel bench's times
// +mode=calibrate  CAL_EN high, noise on, prints the trim it chose
// +mode=model      calibration, the mean 4 fC code after it and at trim 16,
//                  then the INL sweep at the calibrated trim with noise off
// +mode=seeds      calibration and the mean 4 fC code after it, repeated for
//                  noise seeds 1 to +seeds
module popsca_model_tb;

    // ------------------------------------------------------------------------
    // Timing of the whole-channel bench
    // ------------------------------------------------------------------------
    // CLK rises 3.2 ns after each 10 ns mark there, RST_N is released at
    // 12 us, and the first charge arrives 1 us after the 2000-cycle settle.
    localparam real PERIOD    = 10.0;
    localparam real RELEASE   = 12000.3;
    localparam real FIRST     = 33000.0;
    localparam real SECOND    = 43000.0;
    localparam real TARGET    = 128.0;

    // ------------------------------------------------------------------------
    // Controller and model
    // ------------------------------------------------------------------------
`include "popsca_harness.svh"

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    // reset, released at the bench's release time after the next 10 us mark,
    // so that the clock phase is the bench's
    task automatic restart(input logic calibrate, input logic [4:0] setting);
        real start;
        rst_n = 1'b0;
        cal_en = calibrate;
        trim_set = setting;
        channel.quiet();
        start = $ceil($realtime / 10000.0) * 10000.0;
        #(start + RELEASE - $realtime);
        rst_n = 1'b1;
    endtask

    task automatic convert(input real charge, output int result);
        channel.particle(charge);
        @(posedge valid);
        #1 result = code;
    endtask

    function automatic real error_pct(input real value);
        return 100.0 * ((value > TARGET) ? value - TARGET : TARGET - value) / TARGET;
    endfunction

    // The error of a trim is that of its mean code. One conversion carries
    // the noise draw of about 1.1 LSB rms, so the code is averaged over
    // MEAN_COUNT conversions, each from a settled baseline, as a test of the
    // chip would average it.
    localparam int MEAN_COUNT = 16;

    // The forgotten charge lets COMP fall as the PDH follows SHO, so the
    // channel re-arms 70 cycles after VALID, and the next charge comes later.
    localparam int GAP_CYCLES = 80;

    task automatic mean_code(input real charge, output real mean);
        int value;
        mean = 0.0;
        repeat (MEAN_COUNT) begin
            fork
                begin @(posedge pdh_hold); #1 channel.quiet(); end
            join_none
            convert(charge, value);
            mean += value;
            repeat (GAP_CYCLES) @(posedge clk);
        end
        mean = mean / MEAN_COUNT;
    endtask

    // ------------------------------------------------------------------------
    // Calibration
    // ------------------------------------------------------------------------
    int search_conversions = 0;

    always @(posedge valid) if (cal_busy) begin
        search_conversions++;
        $display("conversion %0d of the search at trim %0d: code %0d", search_conversions, trim, code);
    end

    task automatic calibrate(output int chosen);
        search_conversions = 0;
        restart(1'b1, 5'd16);
        wait (cal_busy);
        wait (!cal_busy);
        chosen = trim;
    endtask

    task automatic report_calibration();
        $display("cal_trim = %0d", trim);
        $display("cal_pinned = %0d", cal_pinned);
        $display("cal_conversions = %0d", search_conversions);
    endtask

    // ------------------------------------------------------------------------
    // Calibration over noise seeds
    // ------------------------------------------------------------------------
    // The trim that a search ends on depends on the noise draws of its
    // trials, so the error of the calibrated trim is taken over many noise
    // seeds, each a whole start-up with the mean of 16 conversions after it.
    localparam real CAL_LIMIT = 3.0;

    task automatic calibrate_seeds();
        int  seeds, chosen, beyond, worst_seed, least, most;
        int  chosen_count [32];
        real mean, error, worst;
        if (!$value$plusargs("seeds=%d", seeds) || seeds < 1) $fatal(1, "no +seeds");
        foreach (chosen_count[k]) chosen_count[k] = 0;
        beyond = 0;
        worst = -1.0;
        worst_seed = 0;
        for (int seed = 1; seed <= seeds; seed++) begin
            channel.noise_seed = seed;
            calibrate(chosen);
            repeat (100) @(posedge clk);
            mean_code(4.0, mean);
            error = error_pct(mean);
            $display("seed %0d: trim %0d, code %0.4f, error %0.4f %%", seed, chosen, mean, error);
            chosen_count[chosen]++;
            if (error > CAL_LIMIT) beyond++;
            if (error > worst) begin
                worst = error;
                worst_seed = seed;
            end
        end
        least = 31;
        most = 0;
        for (int k = 0; k < 32; k++)
            if (chosen_count[k] > 0) begin
                $display("trim %0d chosen for %0d seeds", k, chosen_count[k]);
                if (k < least) least = k;
                if (k > most) most = k;
            end
        $display("cal_seeds = %0d", seeds);
        $display("cal_trim_least = %0d", least);
        $display("cal_trim_most = %0d", most);
        $display("cal_error_worst_pct = %0.4f", worst);
        $display("cal_worst_seed = %0d", worst_seed);
        $display("cal_beyond_count = %0d", beyond);
    endtask

    // ------------------------------------------------------------------------
    // INL
    // ------------------------------------------------------------------------
    // Each code's lower transition is the least charge that reaches it, found
    // on a sweep in steps of an eighth of a code. The charge before each
    // conversion is forgotten once it is held, so every point starts from a
    // settled baseline.
    localparam real INL_LOW  = 0.5;
    localparam real INL_HIGH = 7.5;
    localparam real INL_STEP = 0.004;

    real transition [256];

    task automatic sweep_inl();
        int  first_code, last_code, value;
        real lsb, worst_inl, worst_dnl, deviation, width;
        first_code = -1;
        last_code = -1;
        for (real charge = INL_LOW; charge <= INL_HIGH + 1.0e-9; charge += INL_STEP) begin
            fork
                begin @(posedge pdh_hold); #1 channel.quiet(); end
            join_none
            convert(charge, value);
            if (first_code < 0) begin
                first_code = value;
                last_code = value;
            end
            while (last_code < value) begin
                last_code++;
                transition[last_code] = charge;
            end
            repeat (GAP_CYCLES) @(posedge clk);
        end
        first_code++;
        if (last_code - first_code < 10) $fatal(1, "INL sweep spans %0d codes", last_code - first_code);
        lsb = (transition[last_code] - transition[first_code]) / (last_code - first_code);
        worst_inl = 0.0;
        worst_dnl = 0.0;
        for (int k = first_code; k <= last_code; k++) begin
            deviation = (transition[k] - transition[first_code]) / lsb - (k - first_code);
            if (deviation < 0.0) deviation = -deviation;
            if (deviation > worst_inl) worst_inl = deviation;
            if (k < last_code) begin
                width = (transition[k+1] - transition[k]) / lsb - 1.0;
                if (width < 0.0) width = -width;
                if (width > worst_dnl) worst_dnl = width;
            end
        end
        $display("inl_lsb = %0.4f", worst_inl);
        $display("dnl_lsb = %0.4f", worst_dnl);
        $display("inl_codes = %0d", last_code - first_code + 1);
        $display("inl_fc_per_lsb = %0.5f", lsb);
    endtask

    // ------------------------------------------------------------------------
    // Modes
    // ------------------------------------------------------------------------
    initial begin
        string mode;
        int    setting, chosen, value;
        real   charge, second_charge, mean;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");

        if (mode == "code") begin
            if (!$value$plusargs("trim=%d", setting)) $fatal(1, "no +trim");
            if (!$value$plusargs("charge=%f", charge)) $fatal(1, "no +charge");
            channel.noise_on = 1'b0;
            restart(1'b0, 5'(setting));
            #(FIRST - $realtime);
            convert(charge, value);
            $display("code_first = %0d", value);
            if ($value$plusargs("charge2=%f", second_charge)) begin
                #(SECOND - $realtime);
                convert(second_charge, value);
                $display("code_second = %0d", value);
            end

        end else if (mode == "calibrate") begin
            calibrate(chosen);
            report_calibration();

        end else if (mode == "model") begin
            calibrate(chosen);
            report_calibration();
            repeat (100) @(posedge clk);
            mean_code(4.0, mean);
            $display("code_cal = %0.4f", mean);
            $display("cal_error_pct = %0.4f", error_pct(mean));

            restart(1'b0, 5'd16);
            #(FIRST - RELEASE);
            mean_code(4.0, mean);
            $display("code_mid = %0.4f", mean);
            $display("untrimmed_error_pct = %0.4f", error_pct(mean));

            channel.noise_on = 1'b0;
            restart(1'b0, 5'(chosen));
            #(FIRST - RELEASE);
            sweep_inl();

        end else if (mode == "seeds") begin
            calibrate_seeds();

        end else $fatal(1, "unknown +mode=%s", mode);

        $display("model_done = 1");
        $finish;
    end

endmodule
