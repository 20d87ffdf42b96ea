// ----------------------------------------------------------------------------
// popsca_ctrl.sv  Wilkinson conversion sequencer and ramp trim search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The settle wait is five decay constants of the CSA for tau_f up to 4 us.
// A transient tail gives tau_f of at most 2.5 us over the corners.
module popsca_ctrl #(
    parameter int SETTLE_CYCLES      = 2000,
    parameter int WAIT_CYCLES        = 100,
    parameter int PDH_RST_CYCLES     = 20,
    parameter int QUIET_CYCLES       = 20,
    parameter int REARM_CYCLES       = 30,
    parameter int WATCHDOG_CYCLES    = 400,
    parameter int PLATE_CYCLES       = 500,
    parameter int INJECT_CYCLES      = 10,
    parameter int CAL_TIMEOUT_CYCLES = 400,
    parameter int CAL_CONVERSIONS    = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       cal_en,
    input  logic [4:0] trim_set,
    output logic       csa_rst,
    output logic       pdh_rst,
    output logic       pdh_hold,
    output logic       ramp_arm,
    output logic       ramp_run,
    output logic       inj,
    output logic       tp_rst,
    output logic       bl_fast,
    output logic [4:0] trim,
    output logic [7:0] code,
    output logic       valid,
    output logic       cal_busy,
    output logic       cal_pinned
);

    // A trial sums CAL_CONVERSIONS codes and is judged against the target
    // times that count.
    localparam int SUM_BITS  = $clog2(255 * CAL_CONVERSIONS + 1);
    localparam int SHOT_BITS = (CAL_CONVERSIONS > 1) ? $clog2(CAL_CONVERSIONS) : 1;
    localparam logic [SUM_BITS-1:0] CAL_TARGET = SUM_BITS'(128 * CAL_CONVERSIONS);

    // ------------------------------------------------------------------------
    // Reset and comparator synchronisers
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n_int;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n_int = reset_sync[1];

    // Two-flop synchroniser on COMP
    logic [1:0] comp_sync;
    logic       comp_level;

    always_ff @(posedge clk or negedge reset_n_int)
        if (!reset_n_int) comp_sync <= 2'b00;
        else              comp_sync <= {comp_sync[0], comp};

    assign comp_level = comp_sync[1];

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    typedef enum logic [3:0] {
        START,
        SETTLE,
        PLATE,
        INJECT,
        ARMED,
        WAIT,
        CONVERT,
        RESTORE,
        QUIET,
        REARM
    } state_t;

    state_t      state;
    logic [11:0] timer;
    logic [7:0]  count;
    logic        watchdog;
    logic        cal_timeout;
    logic        shot_end;
    logic        trial_end;
    logic [5:0]  step;

    // Every wait is compared against the 12-bit timer
    if (SETTLE_CYCLES < 1 || SETTLE_CYCLES > 4096 || WAIT_CYCLES < 1 || WAIT_CYCLES > 4096
        || PDH_RST_CYCLES < 1 || PDH_RST_CYCLES > 4096 || QUIET_CYCLES < 1 || QUIET_CYCLES > 4096
        || REARM_CYCLES < 1 || REARM_CYCLES > 4096
        || WATCHDOG_CYCLES < 1 || WATCHDOG_CYCLES > 4096 || PLATE_CYCLES < 1 || PLATE_CYCLES > 4096
        || INJECT_CYCLES < 1 || INJECT_CYCLES > 4096
        || CAL_TIMEOUT_CYCLES < 1 || CAL_TIMEOUT_CYCLES > 4096) begin : timer_range
        $error("a wait parameter does not fit the 12-bit timer");
    end

    if (CAL_CONVERSIONS < 1 || CAL_CONVERSIONS > 64) begin : conversions_range
        $error("CAL_CONVERSIONS must be 1 to 64");
    end

    // The watchdog would end INJECT with INJ still high
    if (INJECT_CYCLES >= WATCHDOG_CYCLES) begin : inject_range
        $error("INJECT_CYCLES must be shorter than WATCHDOG_CYCLES");
    end

    // The quiet wait has no watchdog. Ending it would arm on a high COMP and
    // convert a tail, so a COMP that never falls keeps the channel there with
    // the PDH following SHO, no VALID and CAL_BUSY still high in a search,
    // until COMP stays low or RST_N is asserted.
    assign watchdog = (state == INJECT || state == WAIT || state == CONVERT)
                   && (timer == 12'(WATCHDOG_CYCLES - 1));

    // A conversion of the test charge ends after its restore, or as code 0
    // when INJ brings no trigger
    assign cal_timeout = cal_busy && (state == ARMED) && !comp_level
                      && (timer == 12'(CAL_TIMEOUT_CYCLES - 1));
    assign shot_end    = cal_timeout
                      || (cal_busy && (state == REARM) && (timer == 12'(REARM_CYCLES - 1)));

    always_ff @(posedge clk or negedge reset_n_int) begin
        if (!reset_n_int) begin
            state    <= START;
            timer    <= '0;
            count    <= '0;
            csa_rst  <= 1'b1;
            pdh_rst  <= 1'b1;
            pdh_hold <= 1'b0;
            ramp_arm <= 1'b1;
            ramp_run <= 1'b0;
            inj      <= 1'b0;
            tp_rst   <= 1'b1;
            bl_fast  <= 1'b1;
            code     <= '0;
            valid    <= 1'b0;
            cal_busy <= 1'b0;
        end else begin
            timer <= timer + 12'd1;
            valid <= 1'b0;

            case (state)
                START: begin
                    state   <= SETTLE;
                    timer   <= '0;
                    csa_rst <= 1'b0;
                end

                // BL_FAST keeps the baseline holder fast from reset to the end
                // of the first settle. The trials' settle waits run it slow.
                SETTLE:
                    if (timer == 12'(SETTLE_CYCLES - 1)) begin
                        timer   <= '0;
                        bl_fast <= 1'b0;
                        if (step != '0) begin
                            state    <= PLATE;
                            tp_rst   <= 1'b0;
                            cal_busy <= 1'b1;
                        end else begin
                            state    <= ARMED;
                            cal_busy <= 1'b0;
                        end
                    end

                // The plate is released 5 us before INJ rises, as on the
                // inject bench, so that the charge of its reset switch has
                // passed the shaper before the test charge arrives.
                PLATE:
                    if (timer == 12'(PLATE_CYCLES - 1)) begin
                        state <= INJECT;
                        timer <= '0;
                        inj   <= 1'b1;
                    end

                INJECT:
                    if (timer == 12'(INJECT_CYCLES - 1)) begin
                        state <= ARMED;
                        timer <= '0;
                        inj   <= 1'b0;
                    end

                // A test charge that raises COMP while INJ is still high
                // triggers on the first edge after INJ falls, since the
                // trigger is the synchronised level.
                ARMED:
                    if (comp_level) begin
                        state    <= WAIT;
                        timer    <= '0;
                        pdh_rst  <= 1'b0;
                        ramp_arm <= 1'b0;
                    end else if (cal_timeout) begin
                        state  <= SETTLE;
                        timer  <= '0;
                        code   <= '0;
                        tp_rst <= 1'b1;
                    end

                WAIT:
                    if (timer == 12'(WAIT_CYCLES - 1)) begin
                        state    <= CONVERT;
                        timer    <= '0;
                        count    <= '0;
                        pdh_hold <= 1'b1;
                        ramp_run <= 1'b1;
                    end

                CONVERT:
                    if (!comp_level || watchdog) begin
                        state    <= RESTORE;
                        timer    <= '0;
                        code     <= comp_level ? 8'd255 : count;
                        valid    <= 1'b1;
                        ramp_run <= 1'b0;
                        ramp_arm <= 1'b1;
                    end else if (count != 8'd255) begin
                        count <= count + 8'd1;
                    end

                RESTORE:
                    if (timer == 12'(PDH_RST_CYCLES - 1)) begin
                        state    <= QUIET;
                        timer    <= '0;
                        pdh_rst  <= 1'b1;
                        pdh_hold <= 1'b0;
                    end

                // The timer counts consecutive low cycles of COMP, so a tail
                // still above VTHR, or one that bounces, restarts it. The
                // first two cycles see COMP from before PDH_RST rose.
                QUIET:
                    if (comp_level) begin
                        timer <= '0;
                    end else if (timer == 12'(QUIET_CYCLES - 1)) begin
                        state <= REARM;
                        timer <= '0;
                    end

                REARM:
                    if (timer == 12'(REARM_CYCLES - 1)) begin
                        timer <= '0;
                        if (cal_busy) begin
                            state  <= SETTLE;
                            tp_rst <= 1'b1;
                        end else begin
                            state <= ARMED;
                        end
                    end

                default: begin
                    state    <= RESTORE;
                    timer    <= '0;
                    ramp_run <= 1'b0;
                    ramp_arm <= 1'b1;
                    inj      <= 1'b0;
                end
            endcase

            // INJECT or WAIT outlasting the watchdog is sent to RESTORE with
            // the ramp back at VTHR first.
            if (watchdog && state != CONVERT) begin
                state    <= RESTORE;
                timer    <= '0;
                ramp_run <= 1'b0;
                ramp_arm <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Trim and search
    // ------------------------------------------------------------------------
    // TRIM_SET passes straight through until the first clock after release,
    // which copies it into the trim register, or the first trial 5'b10000
    // when CAL_EN is high. The step register is one-hot over the trials still
    // to run. Bits 5 to 1 test trim bits 4 to 0, and bit 0 is a last trial
    // at the search's result. Each trial's last return loads the next trial
    // value, so the ramp has the whole settle wait to follow the new trim.
    //
    // One conversion carries about 1.1 LSB rms of noise against a trim step
    // of about 1.9 LSB, so a trial sums CAL_CONVERSIONS codes, and the search
    // ends on the trial trim whose sum came nearest the target, not on the
    // last trim read above it. A tie goes to the later trial, so a search
    // whose every trial timed out ends at the last one, trim 0, and is
    // flagged as pinned.
    logic [4:0]           trim_reg;
    logic [4:0]           trial_bit;
    logic [4:0]           trim_next;
    logic                 loaded;
    logic [SHOT_BITS-1:0] shot;
    logic [SUM_BITS-1:0]  trial_sum;
    logic [SUM_BITS-1:0]  sum_next;
    logic [SUM_BITS-1:0]  trial_error;
    logic [SUM_BITS-1:0]  best_error;
    logic [4:0]           best_trim;
    logic [4:0]           best_next;
    logic                 trial_keep;
    logic                 trial_best;

    assign trial_end   = shot_end && (shot == SHOT_BITS'(CAL_CONVERSIONS - 1));
    assign sum_next    = trial_sum + (cal_timeout ? '0 : SUM_BITS'(code));
    assign trial_keep  = sum_next > CAL_TARGET;
    assign trial_error = (sum_next > CAL_TARGET) ? sum_next - CAL_TARGET : CAL_TARGET - sum_next;
    assign trial_best  = trial_error <= best_error;
    assign best_next   = trial_best ? trim_reg : best_trim;
    assign trial_bit   = step[5:1];
    assign trim_next   = (trial_keep ? trim_reg : trim_reg & ~trial_bit) | (trial_bit >> 1);

    // These registers change only on the first clock after release and at
    // the end of each conversion of the search (SHOT_END needs CAL_BUSY), so
    // their clock passes the gate in those cycles alone: 25 edges in a search
    // and none once it is over. Clocked in every cycle, their clock pins
    // alone put the channel over its power budget.
    logic search_enable;
    logic search_clk;

    assign search_enable = !loaded || shot_end;

    popsca_clock_gate search_gate (.clk(clk), .enable(search_enable), .gclk(search_clk));

    always_ff @(posedge search_clk or negedge reset_n_int)
        if (!reset_n_int) begin
            trim_reg   <= 5'd16;
            step       <= '0;
            loaded     <= 1'b0;
            cal_pinned <= 1'b0;
            shot       <= '0;
            trial_sum  <= '0;
            best_error <= '1;
            best_trim  <= 5'd16;
        end else if (!loaded) begin
            trim_reg <= cal_en ? 5'b10000 : trim_set;
            step     <= cal_en ? 6'b100000 : 6'b000000;
            loaded   <= 1'b1;
        end else if (trial_end) begin
            shot      <= '0;
            trial_sum <= '0;
            step      <= step >> 1;
            if (trial_best) begin
                best_error <= trial_error;
                best_trim  <= trim_reg;
            end
            if (step[0]) begin
                trim_reg   <= best_next;
                cal_pinned <= (best_next == 5'd0) || (best_next == 5'd31);
            end else begin
                trim_reg <= trim_next;
            end
        end else if (shot_end) begin
            shot      <= shot + 1'b1;
            trial_sum <= sum_next;
        end

    assign trim = loaded ? trim_reg : trim_set;

endmodule


// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------
// The kit's latch clock gate (sg13g2_lgcp_1) in synthesis, through the flow's
// OPENROAD_CLKGATE (flow/config.mk sets the define that maps it), and its
// function in simulation: ENABLE passes while CLK is low and is held while
// CLK is high, so GCLK carries whole pulses only.
module popsca_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
    OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gclk));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched <= enable;

    assign gclk = clk & enable_latched;
`endif
endmodule
