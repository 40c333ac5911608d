// ============================================================================
// sequencer_reset_tb.sv  Unknown outputs of the sequencer under reset
// ============================================================================
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam realtime PERIOD = 1000.0;
    localparam realtime STEP   = 0.001;

    logic clk   = 1'bx;
    logic rst_n = 1'bx;
    logic run   = 1'bx;
    logic power_down, reset_integrator, zero, sample, sample_valid;

    sequencer dut (
        .clk              (clk),
        .rst_n            (rst_n),
        .run              (run),
        .power_down       (power_down),
        .reset_integrator (reset_integrator),
        .zero             (zero),
        .sample           (sample),
        .sample_valid     (sample_valid)
    );

    // ------------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------------
    int sampled = 0;
    int unknown = 0;
    int reported = 0;

    task automatic sample_outputs(input string phase);
        logic [4:0] outputs;
        int         count;

        outputs = {power_down, reset_integrator, zero, sample, sample_valid};
        count   = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;

        sampled += 5;
        unknown += count;
        if (count != 0 && reported < 20) begin
            reported++;
            $display("UNKNOWN %s: power_down %b reset_integrator %b zero %b sample %b sample_valid %b at %0.3f ns",
                     phase, power_down, reset_integrator, zero, sample, sample_valid, $realtime);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // The clock walks through every rising edge to and from x and z, and
    // run holds each of x, 0, 1 and z for a whole walk.
    task automatic unknown_inputs(input string phase, input int steps);
        logic [0:7] clock_levels;
        logic [0:3] run_levels;

        clock_levels = 8'b0x10z1xz;
        run_levels   = 4'bx01z;
        for (int step = 0; step < steps; step++) begin
            clk = clock_levels[step % 8];
            run = run_levels[(step / 8) % 4];
            #(0.25 * PERIOD);
            sample_outputs(phase);
            #(0.25 * PERIOD);
            sample_outputs(phase);
        end
    endtask

    // Known clock for the given cycles, sampled after both edges
    task automatic clock_cycles(input string phase, input int cycles);
        repeat (cycles) begin
            clk = 1'b1;
            #(STEP);
            sample_outputs(phase);
            #(0.5 * PERIOD - STEP);
            clk = 1'b0;
            #(STEP);
            sample_outputs(phase);
            #(0.5 * PERIOD - STEP);
        end
    endtask

    initial begin
        // reset from power-up with every other input unknown
        #(0.1 * PERIOD);
        rst_n = 1'b0;
        #(STEP);
        sample_outputs("reset asserted");
        unknown_inputs("reset with unknown inputs", 32);

        // known clock, run still unknown
        clk = 1'b0;
        run = 1'bx;
        #(0.5 * PERIOD);
        clock_cycles("reset with run unknown", 4);

        // release with known inputs, idle then running
        run = 1'b0;
        clock_cycles("reset with known inputs", 2);
        rst_n = 1'b1;
        clock_cycles("released with run low", 12);
        run = 1'b1;
        clock_cycles("released with run high", 150);

        // reset again mid-frame, then unknown inputs under reset
        rst_n = 1'b0;
        #(STEP);
        sample_outputs("reset asserted mid-frame");
        run = 1'bx;
        unknown_inputs("mid-frame reset with unknown inputs", 32);

        // release with known inputs and run through a frame and its drain
        clk = 1'b0;
        run = 1'b1;
        clock_cycles("second reset with known inputs", 2);
        rst_n = 1'b1;
        clock_cycles("second release with run high", 100);
        run = 1'b0;
        clock_cycles("second release, draining", 140);

        $display("sequencer_reset_tb: %0d output bits sampled, %0d unknown", sampled, unknown);
        $finish;
    end

endmodule
