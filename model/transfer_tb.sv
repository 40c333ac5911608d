// ============================================================================
// transfer_tb.sv  Model transfer at evenly spaced currents
// ============================================================================
`timescale 1ns / 1ps

module transfer_tb;

    // ------------------------------------------------------------------------
    // Bench timing, as in the channel benches
    // ------------------------------------------------------------------------
    localparam realtime PERIOD      = 1000.0;
    localparam realtime RESET_DONE  = 300.0;
    localparam realtime RUN_RISE    = 2500.0;
    localparam realtime STEP_DELAY  = 53000.0;   // 2 us into the reset
    localparam realtime READ_DELAY  = 63500.0;   // middle of cycle 63
    localparam real     VREF        = 0.45;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic run   = 1'b0;
    logic power_down, reset_integrator, zero, sample, sample_valid;
    real  photo_current;
    real  vint, ro_out, out;

    real  dark        = 0.0;
    real  full_scale  = 10.0e-9;
    int   level_count = 2;

    sequencer sequencer (
        .clk              (clk),
        .rst_n            (rst_n),
        .run              (run),
        .power_down       (power_down),
        .reset_integrator (reset_integrator),
        .zero             (zero),
        .sample           (sample),
        .sample_valid     (sample_valid)
    );

    channel_model dut (
        .photo_current    (photo_current),
        .vref             (VREF),
        .power_down       (power_down),
        .reset_integrator (reset_integrator),
        .zero             (zero),
        .sample           (sample),
        .vint             (vint),
        .ro_out           (ro_out),
        .out              (out)
    );

    // Rising edges on whole microseconds
    initial begin
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end

    function automatic real level(input int frame);
        return frame == 0 ? 0.0 : full_scale * (frame - 1) / (level_count - 1);
    endfunction

    // ------------------------------------------------------------------------
    // Frames
    // ------------------------------------------------------------------------
    // Frame 0 settles the channel after wake and is not printed.
    initial begin
        void'($value$plusargs("dark=%g", dark));
        void'($value$plusargs("full_scale=%g", full_scale));
        void'($value$plusargs("levels=%d", level_count));
        if (level_count < 2)
            $fatal(1, "levels must be two or more");
        photo_current = dark;

        #(RESET_DONE) rst_n = 1'b1;
        #(RUN_RISE - RESET_DONE) run = 1'b1;

        for (int frame = 0; frame <= level_count; frame++) begin
            realtime start;
            @(negedge reset_integrator);
            start = $realtime;
            #(STEP_DELAY);
            if (frame < level_count)
                photo_current = dark + level(frame + 1);
            #(start + READ_DELAY - $realtime);
            if (frame > 0)
                $display("held %0d %.9e %.9e %.9e", frame, level(frame), out - VREF,
                         dut.expected_output(level(frame) + dark));
        end
        $finish;
    end

endmodule
