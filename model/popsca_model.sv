// ----------------------------------------------------------------------------
// popsca_model.sv  real-number model of the analog channel
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The parameters come from one block run of the same corner and sample,
// written by measure/characterise.py and named by +params=FILE.
module popsca_model (
    input  logic       csa_rst,
    input  logic       pdh_rst,
    input  logic       pdh_hold,
    input  logic       ramp_arm,
    input  logic       ramp_run,
    input  logic       inj,
    input  logic       tp_rst,
    input  logic [4:0] trim,
    output logic       comp
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    localparam int  CHARGES = 9;
    localparam int  CODES   = 32;
    localparam int  LEVELS  = 63;
    localparam int  PULSES  = 16;
    localparam real STEP    = 5.0;                 // ns, a hundredth of the peaking time
    localparam real INJECT_CENTRE = 50.0;          // ns, middle of the 10-cycle INJ

    // front-end curve: SHO peak and PDH hold error against charge
    real charge_fc     [CHARGES];
    real sho_mv        [CHARGES];
    real hold_error_mv [CHARGES];

    // comparator delay against held level
    real delay_level_v [CHARGES];
    real delay_ns      [CHARGES];

    // ramp: start level and crossing time of each level, for each trim code
    real ramp_start_v  [CODES];
    real ramp_level_v  [LEVELS];
    real ramp_time_ns  [CODES*LEVELS];

    real sho_base_v, pdo_base_v, vthr_v;
    real shaper_tau_ns, tauf_us, tpeak_ns;
    real trigger_mv, trigger_delay_ns;
    real inject_fc, noise_mv, enc_e;
    real shape_peak, pulse_life;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    int loaded = 0;

    // Icarus cannot case on a string, so the names are compared in turn
    task automatic store(input string name, input int index, input real value);
        if      (name == "charge_fc")        charge_fc[index]     = value;
        else if (name == "sho_mv")           sho_mv[index]        = value;
        else if (name == "hold_error_mv")    hold_error_mv[index] = value;
        else if (name == "delay_level_v")    delay_level_v[index] = value;
        else if (name == "delay_ns")         delay_ns[index]      = value;
        else if (name == "ramp_start_v")     ramp_start_v[index]  = value;
        else if (name == "ramp_level_v")     ramp_level_v[index]  = value;
        else if (name == "ramp_time_ns")     ramp_time_ns[index]  = value;
        else if (name == "sho_base_v")       sho_base_v           = value;
        else if (name == "pdo_base_v")       pdo_base_v           = value;
        else if (name == "vthr_v")           vthr_v               = value;
        else if (name == "shaper_tau_ns")    shaper_tau_ns        = value;
        else if (name == "tauf_us")          tauf_us              = value;
        else if (name == "tpeak_ns")         tpeak_ns             = value;
        else if (name == "trigger_mv")       trigger_mv           = value;
        else if (name == "trigger_delay_ns") trigger_delay_ns     = value;
        else if (name == "inject_fc")        inject_fc            = value;
        else if (name == "noise_mv")         noise_mv             = value;
        else if (name == "enc_e")            enc_e                = value;
        else return;
        loaded++;
    endtask

    initial begin
        string path, name;
        int    handle, index, count;
        real   value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "popsca_model: no +params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "popsca_model: cannot open %s", path);
        count = $fgets(name, handle);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %d %f\n", name, index, value);
            if (count == 3) store(name, index, value);
            else if (count > 0) $fatal(1, "popsca_model: unreadable line in %s", path);
        end
        $fclose(handle);
        if (loaded != 5 * CHARGES + CODES + LEVELS + CODES * LEVELS + 11)
            $fatal(1, "popsca_model: %0d values in %s", loaded, path);
        pulse_life = 15.0 * tauf_us * 1.0e3 + 5.0 * shaper_tau_ns;
        set_shape();
        shape_peak = 0.0;
        for (real age = 0.0; age < 6.0 * shaper_tau_ns; age += STEP)
            if (crrc(age) > shape_peak) shape_peak = crrc(age);
        $display("popsca_model: peaking %0.0f ns, tau_f %0.2f us, ENC %0.0f e (%0.2f mV at the hold), VTHR %0.3f V, test charge %0.3f fC",
                 tpeak_ns, tauf_us, enc_e, noise_mv, vthr_v, inject_fc);
    end

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------
    // CR-RC response with time constant tau to a CSA step that decays with
    // tau_f, for a unit step at age 0
    real tail_rate, shape_rate, tail_weight, ramp_weight;

    task set_shape();
        tail_rate   = 1.0 / (tauf_us * 1.0e3);
        shape_rate  = 1.0 / shaper_tau_ns;
        tail_weight = -tail_rate / ((shape_rate - tail_rate) * (shape_rate - tail_rate));
        ramp_weight = -shape_rate / (tail_rate - shape_rate);
    endtask

    function real crrc(input real age);
        real shaped;
        if (age <= 0.0) return 0.0;
        shaped = $exp(-shape_rate * age);
        return (tail_weight * $exp(-tail_rate * age) - tail_weight * shaped
                + ramp_weight * age * shaped) / shaper_tau_ns;
    endfunction

    // piecewise-linear curves of nine points, held flat beyond their ends
    localparam int SHO_CURVE  = 0;     // SHO peak (mV) against charge (fC)
    localparam int HOLD_CURVE = 1;     // hold error (mV) against SHO peak (mV)
    localparam int COMP_CURVE = 2;     // comparator delay (ns) against level (V)

    function real point_x(input int curve, input int k);
        case (curve)
            SHO_CURVE:  return charge_fc[k];
            HOLD_CURVE: return sho_mv[k];
            default:    return delay_level_v[k];
        endcase
    endfunction

    function real point_y(input int curve, input int k);
        case (curve)
            SHO_CURVE:  return sho_mv[k];
            HOLD_CURVE: return hold_error_mv[k];
            default:    return delay_ns[k];
        endcase
    endfunction

    function real lookup(input int curve, input real x);
        real x0, x1;
        if (x <= point_x(curve, 0)) return point_y(curve, 0);
        for (int k = 1; k < CHARGES; k++) begin
            x0 = point_x(curve, k - 1);
            x1 = point_x(curve, k);
            if (x <= x1)
                return point_y(curve, k - 1) + (point_y(curve, k) - point_y(curve, k - 1)) * (x - x0) / (x1 - x0);
        end
        return point_y(curve, CHARGES - 1);
    endfunction

    // SHO peak in volts for a charge in fC; the curve runs through zero and is
    // taken as odd for the negative charge of the plate's return
    function real peak_volts(input real charge);
        real size, volts;
        size = (charge < 0.0) ? -charge : charge;
        if (size <= charge_fc[0])
            volts = sho_mv[0] * size / charge_fc[0];
        else if (size >= charge_fc[CHARGES-1])
            volts = sho_mv[CHARGES-1] + (sho_mv[CHARGES-1] - sho_mv[CHARGES-2])
                    * (size - charge_fc[CHARGES-1]) / (charge_fc[CHARGES-1] - charge_fc[CHARGES-2]);
        else
            volts = lookup(SHO_CURVE, size);
        return ((charge < 0.0) ? -volts : volts) * 1.0e-3;
    endfunction

    // time from RAMP_RUN to COMP falling for a held level, or -1 when the
    // ramp of this code never reaches it
    function real conversion_ns(input int code, input real level);
        real earlier, later;
        real delay;
        delay = lookup(COMP_CURVE, level);
        if (level <= ramp_start_v[code]) return delay;
        if (level <= ramp_level_v[0])
            return delay + ramp_time_ns[code*LEVELS] * (level - ramp_start_v[code])
                           / (ramp_level_v[0] - ramp_start_v[code]);
        for (int k = 1; k < LEVELS; k++)
            if (level <= ramp_level_v[k]) begin
                earlier = ramp_time_ns[code*LEVELS + k - 1];
                later  = ramp_time_ns[code*LEVELS + k];
                if (earlier < 0.0 || later < 0.0) return -1.0;
                return delay + earlier + (later - earlier) * (level - ramp_level_v[k-1])
                                        / (ramp_level_v[k] - ramp_level_v[k-1]);
            end
        return -1.0;
    endfunction

    // ------------------------------------------------------------------------
    // Charges
    // ------------------------------------------------------------------------
    // The live charges are packed at the front of the list, so that a step
    // visits only those. With the list full a new charge replaces the oldest.
    real  youngest = -1.0e30;
    real  pulse_time      [PULSES];
    real  pulse_amplitude [PULSES];
    int   live = 0;
    event wake;

    task add_pulse(input real charge, input real delay);
        int slot;
        slot = live;
        if (live == PULSES) begin
            slot = 0;
            for (int k = 1; k < PULSES; k++)
                if (pulse_time[k] < pulse_time[slot]) slot = k;
        end else begin
            live++;
        end
        pulse_time[slot]      = $realtime + delay;
        pulse_amplitude[slot] = peak_volts(charge) / shape_peak;
        youngest = $realtime + delay;
        -> wake;
    endtask

    // detector charge in fC, arriving now; the CSA collects nothing in reset
    task particle(input real charge);
        if (!csa_rst) add_pulse(charge, 0.0);
    endtask

    // every earlier charge forgotten, as later a long wait
    task quiet();
        live = 0;
    endtask

    // The plate takes the test charge only while its reset is open, and gives
    // it back when the reset closes.
    bit plate_charged = 1'b0;

    always @(posedge inj)
        if (!tp_rst) begin
            add_pulse(inject_fc, INJECT_CENTRE);
            plate_charged = 1'b1;
        end

    always @(posedge tp_rst)
        if (plate_charged) begin
            add_pulse(-inject_fc, 0.0);
            plate_charged = 1'b0;
        end

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------
    // ngspice devices are silent in a transient run, so the held level takes
    // one Gaussian draw of the ENC from .noise, an estimate
    int noise_seed = 1;
    bit noise_on   = 1'b1;

    initial begin
        int setting;
        if ($value$plusargs("seed=%d", setting))  noise_seed = setting;
        if ($value$plusargs("noise=%d", setting)) noise_on   = (setting != 0);
    end

    function real gaussian();
        real first, second;
        first  = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
        second = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // ------------------------------------------------------------------------
    // Shaper and PDH
    // ------------------------------------------------------------------------
    real sho = 0.0;
    real pdo = 0.0;

    task update_sho();
        real age;
        int  k;
        sho = sho_base_v;
        k = 0;
        while (k < live) begin
            age = $realtime - pulse_time[k];
            if (age > pulse_life) begin
                live--;
                pulse_time[k]      = pulse_time[live];
                pulse_amplitude[k] = pulse_amplitude[live];
            end else begin
                sho += pulse_amplitude[k] * crrc(age);
                k++;
            end
        end
    endtask

    // PDO is tied to SHO through the reset switch, tracks its peak once
    // released, and keeps it while held
    task update_pdo();
        if (pdh_rst)        pdo = sho + pdo_base_v - sho_base_v;
        else if (!pdh_hold) pdo = (sho + pdo_base_v - sho_base_v > pdo)
                                  ? sho + pdo_base_v - sho_base_v : pdo;
    endtask

    always @(posedge pdh_hold) begin
        update_sho();
        update_pdo();
        pdo += lookup(HOLD_CURVE, (pdo - pdo_base_v) * 1.0e3) * 1.0e-3;
        if (noise_on) pdo += noise_mv * 1.0e-3 * gaussian();
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // Armed, the ramp waits at VTHR and COMP rises a trigger delay later PDO
    // passes the measured trigger level. A running ramp makes COMP fall later
    // the conversion time of the held level and the trim code.
    int  event_count = 0;
    bit  rise_pending = 1'b0;

    initial comp = 1'b0;

    task automatic delayed_rise(input int number, input real delay);
        #(delay);
        if (event_count == number && !ramp_run) comp = 1'b1;
        rise_pending = 1'b0;
    endtask

    task automatic delayed_fall(input int number, input real delay);
        #(delay);
        if (event_count == number && ramp_run) comp = 1'b0;
    endtask

    task compare();
        real level;
        bit  above;
        if (ramp_run) return;
        level = ramp_arm ? pdo_base_v + trigger_mv * 1.0e-3 : ramp_start_v[trim];
        above = pdo > level;
        if (above && !comp && !rise_pending) begin
            rise_pending = 1'b1;
            event_count++;
            fork
                delayed_rise(event_count, ramp_arm ? trigger_delay_ns : 0.0);
            join_none
        end else if (!above) begin
            event_count++;
            rise_pending = 1'b0;
            comp = 1'b0;
        end
    endtask

    always @(posedge ramp_run) begin
        real delay;
        event_count++;
        rise_pending = 1'b0;
        delay = conversion_ns(trim, pdo);
        if (delay >= 0.0)
            fork
                delayed_fall(event_count, delay);
            join_none
    end

    always @(negedge ramp_run or ramp_arm or pdh_rst or negedge pdh_hold) begin
        update_sho();
        update_pdo();
        compare();
    end

    // ------------------------------------------------------------------------
    // Time steps
    // ------------------------------------------------------------------------
    // Steps are taken only while a charge is still shaping, so long waits
    // cost no simulation time. Once the youngest charge is TAIL_AGE old only
    // CSA tails with tau_f of 1.4 us or more are left, and every tenth step
    // updates, on the same grid.
    localparam real TAIL_AGE   = 8000.0;
    localparam int  TAIL_STEPS = 10;

    initial begin
        int skipped;
        wait (shape_peak > 0.0);
        skipped = 0;
        forever begin
            if (live == 0) @(wake);
            #(STEP);
            if ($realtime - youngest > TAIL_AGE && skipped < TAIL_STEPS - 1) begin
                skipped++;
            end else begin
                skipped = 0;
                update_sho();
                update_pdo();
                compare();
            end
        end
    end

endmodule
