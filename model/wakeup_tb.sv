// ============================================================================
// wakeup_tb.sv  Model through repeated power-down and wake cycles
// ============================================================================
`timescale 1ns / 1ps

module wakeup_tb;

    // ------------------------------------------------------------------------
    // Bench timing
    // ------------------------------------------------------------------------
    localparam realtime PERIOD      = 1000.0;
    localparam realtime RESET_DONE  = 300.0;
    localparam realtime RUN_RISE    = 2500.0;
    localparam realtime READ_DELAY  = 63500.0;   // middle of cycle 63
    localparam realtime OFF_FIRST   = 10000.0;   // powered down before a wake
    localparam realtime OFF_STEP    = 3737.0;    // moves run against the clock
    localparam int      FRAMES      = 3;
    localparam real     VREF        = 0.45;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic run   = 1'b0;
    logic power_down, reset_integrator, zero, sample, sample_valid;
    real  photo_current;
    real  vint, ro_out, out;

    real  dark    = 0.0;
    real  current = 10.0e-9;
    int   cycles  = 20;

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

    // ------------------------------------------------------------------------
    // Wake cycles
    // ------------------------------------------------------------------------
    // Each cycle reads frames 1 to 3 after the release of power_down, then
    // lowers run and waits for power-down and a powered-down time that grows
    // by a fraction of a clock period from cycle to cycle.
    initial begin
        real     held [1:FRAMES];
        realtime released, start;

        void'($value$plusargs("dark=%g", dark));
        void'($value$plusargs("current=%g", current));
        void'($value$plusargs("cycles=%d", cycles));
        photo_current = dark + current;

        #(RESET_DONE) rst_n = 1'b1;
        #(RUN_RISE - RESET_DONE) run = 1'b1;

        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge power_down);
            released = $realtime;
            for (int frame = 1; frame <= FRAMES; frame++) begin
                @(negedge reset_integrator);
                if (frame == 1)
                    start = $realtime;
                #(READ_DELAY);
                held[frame] = out - VREF;
            end
            $display("wake %0d %.9e %.9e %.9e %.9e", cycle, (start - released) * 1.0e-9,
                     held[1], held[FRAMES], dut.expected_output(photo_current));
            run = 1'b0;
            @(posedge power_down);
            #(OFF_FIRST + cycle * OFF_STEP) run = 1'b1;
        end
        $finish;
    end

endmodule
