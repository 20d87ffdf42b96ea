// ----------------------------------------------------------------------------
// popsca_ctrl.sv  Wilkinson conversion sequencer for the channel
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The settle wait is five decay constants of the CSA for tau_f up to 4 us.
// A transient tail gives tau_f of at most 2.5 us over the corners.
module popsca_ctrl #(
    parameter int SETTLE_CYCLES   = 2000,
    parameter int WAIT_CYCLES     = 100,
    parameter int PDH_RST_CYCLES  = 20,
    parameter int REARM_CYCLES    = 50,
    parameter int WATCHDOG_CYCLES = 400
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
    output logic [4:0] trim,
    output logic [7:0] code,
    output logic       valid
);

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
    // Trim and mode
    // ------------------------------------------------------------------------
    // TRIM_SET passes straight through until the first clock after release,
    // which copies it and CAL_EN into registers held for the whole run.
    logic [4:0] trim_reg;
    logic       cal_mode;
    logic       loaded;

    always_ff @(posedge clk or negedge reset_n_int)
        if (!reset_n_int) begin
            trim_reg <= 5'd16;
            cal_mode <= 1'b0;
            loaded   <= 1'b0;
        end else if (!loaded) begin
            trim_reg <= trim_set;
            cal_mode <= cal_en;
            loaded   <= 1'b1;
        end

    assign trim = loaded ? trim_reg : trim_set;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    typedef enum logic [2:0] {
        START,
        SETTLE,
        CALIBRATE,
        ARMED,
        WAIT,
        CONVERT,
        RESTORE
    } state_t;

    state_t      state;
    logic [11:0] timer;
    logic [7:0]  count;
    logic        watchdog;

    // Every wait is compared against the 12-bit timer
    if (SETTLE_CYCLES < 1 || SETTLE_CYCLES > 4096 || WAIT_CYCLES < 1 || WAIT_CYCLES > 4096
        || PDH_RST_CYCLES < 1 || PDH_RST_CYCLES > 4096 || REARM_CYCLES < 1 || REARM_CYCLES > 4096
        || WATCHDOG_CYCLES < 1 || WATCHDOG_CYCLES > 4096) begin : timer_range
        $error("a wait parameter does not fit the 12-bit timer");
    end

    assign watchdog = (state != SETTLE) && (state != ARMED)
                   && (timer == 12'(WATCHDOG_CYCLES - 1));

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
            code     <= '0;
            valid    <= 1'b0;
        end else begin
            timer <= timer + 12'd1;
            valid <= 1'b0;

            case (state)
                START: begin
                    state   <= SETTLE;
                    timer   <= '0;
                    csa_rst <= 1'b0;
                end

                SETTLE:
                    if (timer == 12'(SETTLE_CYCLES - 1)) begin
                        if (cal_mode) state <= CALIBRATE;
                        else          state <= ARMED;
                        timer <= '0;
                    end

                // The trim search is not built yet. CAL_EN high arms at once
                // and keeps TRIM_SET, as with CAL_EN low.
                CALIBRATE: begin
                    state <= ARMED;
                    timer <= '0;
                end

                ARMED:
                    if (comp_level) begin
                        state    <= WAIT;
                        timer    <= '0;
                        pdh_rst  <= 1'b0;
                        ramp_arm <= 1'b0;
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

                RESTORE: begin
                    if (timer == 12'(PDH_RST_CYCLES - 1)) begin
                        pdh_rst  <= 1'b1;
                        pdh_hold <= 1'b0;
                    end
                    if (timer == 12'(REARM_CYCLES - 1)) begin
                        state <= ARMED;
                        timer <= '0;
                    end
                end

                default: begin
                    state <= RESTORE;
                    timer <= '0;
                end
            endcase

            // Any state outside SETTLE and ARMED that outlasts the watchdog
            // is sent to RESTORE with the ramp back at VTHR first.
            if (watchdog && state != CONVERT && state != RESTORE) begin
                state    <= RESTORE;
                timer    <= '0;
                ramp_run <= 1'b0;
                ramp_arm <= 1'b1;
            end
        end
    end

    // Calibration injection is not used while the search is missing
    assign inj    = 1'b0;
    assign tp_rst = 1'b1;

endmodule
