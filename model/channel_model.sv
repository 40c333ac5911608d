// ============================================================================
// channel_model.sv  Real-number model of the column front end channel
// ============================================================================
`timescale 1ns / 1ps

module channel_model (
    input  real  photo_current,
    input  real  vref,
    input  logic power_down,
    input  logic reset_integrator,
    input  logic zero,
    input  logic sample,
    output real  vint,
    output real  ro_out,
    output real  out
);

    // ------------------------------------------------------------------------
    // Design values
    // ------------------------------------------------------------------------
    localparam real CINT          = 1.0e-12;   // F
    localparam real INTEGRATION   = 50.0e-6;   // s
    localparam real FULL_CHARGE   = 12.0e-9 * INTEGRATION;
    localparam real FULL_SWING    = 0.7;       // V
    localparam real NANOSECOND    = 1.0e-9;
    localparam int  LEVELS_MIN    = 5;
    localparam int  LEVELS_MAX    = 64;
    localparam real RAMP_STEP     = 100.0;     // ns between vint updates

    localparam int  INTEGRATOR    = 0;
    localparam int  READOUT       = 1;
    localparam int  HOLD          = 2;

    // ------------------------------------------------------------------------
    // Stage tables and scalars
    // ------------------------------------------------------------------------
    // Each stage is offset + table(input), interpolated piecewise linearly
    // and extended along its end segments. The integrator's input is charge
    // (C), the readout's vint - vsum and the hold's ro_out - vref (V).
    real   level_in  [0:2][0:LEVELS_MAX-1];
    real   level_out [0:2][0:LEVELS_MAX-1];
    int    levels    [0:2];
    real   offset    [0:2];
    real   wake_delay;                          // s, release to bias rise
    real   wake_tau;                            // s, bias settling
    bit    wake_modelled;
    bit    loaded;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    real     current;
    real     charge;
    realtime changed;
    realtime released;
    real     wake_fraction = 1.0;
    bit      integrating;
    bit      wake_pending;
    bit      zero_high;
    bit      tracking;
    real     vint_level;
    real     ro_level;
    real     out_level;

    assign vint   = vref + vint_level;
    assign ro_out = vref + ro_level;
    assign out    = vref + out_level;

    // ------------------------------------------------------------------------
    // Stage transfer
    // ------------------------------------------------------------------------
    function automatic real interpolate(input int stage, input real x);
        int k;
        k = 0;
        while (k < levels[stage] - 2 && x > level_in[stage][k + 1])
            k = k + 1;
        return level_out[stage][k]
             + (x - level_in[stage][k])
             * (level_out[stage][k + 1] - level_out[stage][k])
             / (level_in[stage][k + 1] - level_in[stage][k]);
    endfunction

    function automatic real transfer(input int stage, input real x);
        if (!loaded)
            load_parameters();
        return offset[stage] + interpolate(stage, x);
    endfunction

    // Held out - vref for a constant current over exactly one integration
    function automatic real expected_output(input real current_level);
        real integrated, transferred;
        integrated  = transfer(INTEGRATOR, current_level * INTEGRATION);
        transferred = transfer(READOUT, integrated);
        return transfer(HOLD, transferred);
    endfunction

    // ------------------------------------------------------------------------
    // Design values, used without a parameter file
    // ------------------------------------------------------------------------
    function automatic void design_values();
        for (int k = 0; k < LEVELS_MIN; k++) begin
            level_in[INTEGRATOR][k]  = FULL_CHARGE * k / (LEVELS_MIN - 1);
            level_out[INTEGRATOR][k] = level_in[INTEGRATOR][k] / CINT;
            level_in[READOUT][k]     = FULL_SWING * k / (LEVELS_MIN - 1);
            level_out[READOUT][k]    = level_in[READOUT][k];
            level_in[HOLD][k]        = level_in[READOUT][k];
            level_out[HOLD][k]       = level_in[READOUT][k];
        end
        for (int stage = 0; stage < 3; stage++) begin
            levels[stage] = LEVELS_MIN;
            offset[stage] = 0.0;
        end
        wake_delay    = 0.0;
        wake_tau      = 0.0;
        wake_modelled = 0;
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    function automatic real number(input string path, input int line_number, input string text);
        real   value;
        string rest;
        if ($sscanf(text, "%g%s", value, rest) != 1 || value != value
            || value > 1.0e30 || value < -1.0e30)
            $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, text);
        return value;
    endfunction

    function automatic int stage_named(input string name);
        if (name == "integrator") return INTEGRATOR;
        if (name == "readout")    return READOUT;
        if (name == "hold")       return HOLD;
        return -1;
    endfunction

    function automatic void load_parameters();
        string path, line, key, first, second, extra;
        string names [0:2];
        int    file, line_number, fields, stage, k;
        bit    seen_offset [0:2];
        bit    seen_delay, seen_tau;

        loaded = 1;
        design_values();
        if (!$value$plusargs("channel_parameters=%s", path))
            return;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel parameters %s cannot be read", path);

        for (stage = 0; stage < 3; stage++) begin
            levels[stage]      = 0;
            seen_offset[stage] = 0;
        end
        seen_delay  = 0;
        seen_tau    = 0;
        line_number = 0;

        while ($fgets(line, file) > 0) begin
            line_number++;
            key    = "";
            first  = "";
            second = "";
            extra  = "";
            fields = $sscanf(line, "%s %s %s %s", key, first, second, extra);
            if (fields <= 0 || key.len() == 0 || key[0] == "#")
                continue;
            stage = stage_named(key);

            // Table level
            if (stage >= 0) begin
                if (fields != 3)
                    $fatal(1, "%s:%0d: a %s level needs an input and an output", path, line_number, key);
                if (levels[stage] == LEVELS_MAX)
                    $fatal(1, "%s:%0d: more than %0d %s levels", path, line_number, LEVELS_MAX, key);
                level_in[stage][levels[stage]]  = number(path, line_number, first);
                level_out[stage][levels[stage]] = number(path, line_number, second);
                levels[stage]++;
                continue;
            end

            // Scalar
            if (fields != 2)
                $fatal(1, "%s:%0d: %s needs one value", path, line_number, key);
            if (key == "integrator_offset") begin
                stage = INTEGRATOR;
            end else if (key == "readout_offset") begin
                stage = READOUT;
            end else if (key == "hold_pedestal") begin
                stage = HOLD;
            end else if (key == "wake_delay") begin
                if (seen_delay)
                    $fatal(1, "%s:%0d: wake_delay given twice", path, line_number);
                wake_delay = number(path, line_number, first);
                seen_delay = 1;
            end else if (key == "wake_tau") begin
                if (seen_tau)
                    $fatal(1, "%s:%0d: wake_tau given twice", path, line_number);
                wake_tau = number(path, line_number, first);
                seen_tau = 1;
            end else begin
                $fatal(1, "%s:%0d: unknown key %s", path, line_number, key);
            end
            if (stage >= 0) begin
                if (seen_offset[stage])
                    $fatal(1, "%s:%0d: %s given twice", path, line_number, key);
                offset[stage]      = number(path, line_number, first);
                seen_offset[stage] = 1;
            end
        end
        $fclose(file);

        // Completeness and order
        names[INTEGRATOR] = "integrator";
        names[READOUT]    = "readout";
        names[HOLD]       = "hold";
        for (stage = 0; stage < 3; stage++) begin
            if (!seen_offset[stage])
                $fatal(1, "%s: the %s offset is missing", path, names[stage]);
            if (levels[stage] < LEVELS_MIN)
                $fatal(1, "%s: %0d %s levels, at least %0d needed",
                       path, levels[stage], names[stage], LEVELS_MIN);
            for (k = 1; k < levels[stage]; k++)
                if (!(level_in[stage][k] > level_in[stage][k - 1]))
                    $fatal(1, "%s: %s level %0d input does not increase", path, names[stage], k);
        end
        if (!seen_delay || !seen_tau)
            $fatal(1, "%s: wake_delay and wake_tau are both needed", path);
        if (wake_delay < 0.0 || !(wake_tau > 0.0))
            $fatal(1, "%s: wake_delay must not be negative and wake_tau must be positive", path);
        wake_modelled = 1;
    endfunction

    initial begin
        if (!loaded)
            load_parameters();
    end

    // ------------------------------------------------------------------------
    // Integrated charge
    // ------------------------------------------------------------------------
    // The current is piecewise constant between events, so the charge is
    // summed exactly at every change of photo_current and every phase edge.
    function automatic void accumulate();
        if (integrating)
            charge = charge + current * ($realtime - changed) * NANOSECOND;
        changed = $realtime;
    endfunction

    function automatic void ramp();
        accumulate();
        if (integrating)
            vint_level = transfer(INTEGRATOR, charge) * wake_fraction;
    endfunction

    always @(photo_current) begin
        ramp();
        current = photo_current;
    end

    always begin
        #(RAMP_STEP);
        ramp();
    end

    // ------------------------------------------------------------------------
    // Power-down and wake
    // ------------------------------------------------------------------------
    // An unknown power_down counts as powered down.
    function automatic void clear();
        integrating  = 0;
        tracking     = 0;
        charge       = 0.0;
        vint_level   = 0.0;
        ro_level     = 0.0;
        out_level    = 0.0;
        wake_pending = 0;
    endfunction

    always @(power_down) begin
        if (power_down !== 1'b0) begin
            clear();
        end else begin
            released     = $realtime;
            wake_pending = 1;
        end
    end

    // The bias current rises as 1 - exp(-(t - wake_delay) / wake_tau) from the
    // release of power_down, and the first integration after wake is scaled
    // by the fraction settled when it starts.
    function automatic real settled_fraction(input realtime start);
        real elapsed;
        if (!wake_modelled)
            return 1.0;
        elapsed = (start - released) * NANOSECOND - wake_delay;
        if (elapsed <= 0.0)
            return 0.0;
        return 1.0 - $exp(-elapsed / wake_tau);
    endfunction

    // ------------------------------------------------------------------------
    // Integrator
    // ------------------------------------------------------------------------
    always @(reset_integrator) begin
        accumulate();
        if (reset_integrator === 1'b0 && power_down === 1'b0) begin
            integrating   = 1;
            charge        = 0.0;
            wake_fraction = wake_pending ? settled_fraction($realtime) : 1.0;
            wake_pending  = 0;
            vint_level    = transfer(INTEGRATOR, 0.0) * wake_fraction;
        end else begin
            integrating = 0;
            charge      = 0.0;
            vint_level  = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Readout
    // ------------------------------------------------------------------------
    // vint - vsum is frozen on the fall of zero and transferred while zero is
    // low; the integrator keeps ramping until reset_integrator rises.
    always @(zero) begin
        if (zero === 1'b0 && zero_high && power_down === 1'b0) begin
            ramp();
            ro_level = transfer(READOUT, vint_level);
        end else begin
            ro_level = 0.0;
        end
        zero_high = (zero === 1'b1);
    end

    // ------------------------------------------------------------------------
    // Sample-and-hold
    // ------------------------------------------------------------------------
    always @(sample or ro_level) begin
        if (sample === 1'b1 && power_down === 1'b0) begin
            tracking  = 1;
            out_level = ro_level;
        end else if (tracking && sample === 1'b0) begin
            tracking  = 0;
            out_level = transfer(HOLD, ro_level);
        end
    end

endmodule
