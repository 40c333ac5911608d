// ============================================================================
// sequencer_tb.sv  Self-checking bench of the sequencer and model
// ============================================================================
`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD = 1000.0;
    localparam realtime STEP   = 0.001;
    localparam real     VREF   = 0.45;

    // Held-output tolerances in V. The model is deterministic, so a steady
    // frame must agree with its own expected value to rounding. The first
    // frame after power-down carries the wake term and gets 1% of full scale.
    localparam real FULL_SCALE_CURRENT = 10e-9;
    localparam real STEADY_TOLERANCE   = 1e-6;
    localparam real WAKE_ALLOWANCE     = 0.01;

    // ------------------------------------------------------------------------
    // Check groups
    // ------------------------------------------------------------------------
    localparam int RESET_LEVELS = 0;
    localparam int RUN_RELEASE  = 1;
    localparam int WAKE_COUNT   = 2;
    localparam int FRAME_PHASES = 3;
    localparam int FRAME_PERIOD = 4;
    localparam int DRAIN        = 5;
    localparam int RESUME       = 6;
    localparam int HELD_OUTPUT  = 7;
    localparam int WATCHDOG     = 8;
    localparam int GROUPS       = 9;

    int checks   [GROUPS];
    int failures [GROUPS];

    function automatic string group_name(input int group);
        case (group)
            RESET_LEVELS: return "reset levels";
            RUN_RELEASE:  return "run release";
            WAKE_COUNT:   return "wake count";
            FRAME_PHASES: return "frame phases";
            FRAME_PERIOD: return "frame period";
            DRAIN:        return "drain";
            RESUME:       return "run during drain";
            HELD_OUTPUT:  return "held output";
            WATCHDOG:     return "watchdog";
            default:      return "unknown group";
        endcase
    endfunction

    task automatic check(input int group, input string name, input bit condition);
        checks[group]++;
        if (!condition) begin
            failures[group]++;
            $display("FAIL %s: %s at %0.3f ns", group_name(group), name, $realtime);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequencer and channel model
    // ------------------------------------------------------------------------
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic run   = 1'b0;
    logic power_down, reset_integrator, zero, sample, sample_valid;

    real photo_current = 0.0;
    real vref          = VREF;
    real vint, ro_out, out;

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

    channel_model channel (
        .photo_current    (photo_current),
        .vref             (vref),
        .power_down       (power_down),
        .reset_integrator (reset_integrator),
        .zero             (zero),
        .sample           (sample),
        .vint             (vint),
        .ro_out           (ro_out),
        .out              (out)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Edge count
    // ------------------------------------------------------------------------
    // Blocking count, so an output edge made at a clock edge already sees it.
    int      edges = 0;
    realtime edge_time;

    always @(posedge clk) begin
        edges     = edges + 1;
        edge_time = $realtime;
    end

    task automatic wait_edges(input int count, input realtime after);
        repeat (count) @(posedge clk);
        #(after);
    endtask

    function automatic bit clocked();
        return $realtime - edge_time < PERIOD / 4;
    endfunction

    // ------------------------------------------------------------------------
    // Photocurrent of each frame
    // ------------------------------------------------------------------------
    // The current moves on at every sample_valid, while the integrator is in
    // reset, so it is constant over each integration.
    localparam int LEVELS = 7;
    real currents [LEVELS] = '{0.0, 10e-9, 2.5e-9, 5e-9, 7.5e-9, 1e-9, 9e-9};
    int  level = 0;

    initial photo_current = currents[0];

    // ------------------------------------------------------------------------
    // Frame monitor
    // ------------------------------------------------------------------------
    bit  in_frame      = 1'b0;
    bit  wake_pending  = 1'b0;
    bit  wake_frame    = 1'b0;
    bit  expect_period = 1'b0;
    real frame_current;

    int frame_start    = -1;
    int previous_start = -1;
    int frames_started = 0;
    int frames_done    = 0;
    int last_valid     = -1;
    int power_down_fall;
    int power_down_rises = 0;

    real largest_steady_error = 0.0;
    real largest_wake_error   = 0.0;

    int zero_fall, reset_rise, sample_rise, sample_fall, zero_rise;
    int zero_falls, reset_rises, sample_rises, sample_falls, zero_rises;

    // An asynchronous reset ends the frame and the wake in progress.
    always @(negedge rst_n) begin
        in_frame      = 1'b0;
        wake_pending  = 1'b0;
        expect_period = 1'b0;
    end

    always @(negedge power_down) if (rst_n === 1'b1) begin
        power_down_fall = edges;
        wake_pending    = 1'b1;
        check(FRAME_PHASES, "power_down falls on a clock edge", clocked());
    end

    always @(posedge power_down) if (rst_n === 1'b1) begin
        power_down_rises++;
        check(DRAIN, "power_down rises 64 cycles after the last sample_valid",
              !in_frame && last_valid >= 0 && edges - last_valid == 64);
        check(FRAME_PHASES, "power_down rises on a clock edge", clocked());
    end

    always @(negedge reset_integrator) if (rst_n === 1'b1) begin
        check(FRAME_PHASES, "reset_integrator falls with power_down low", power_down === 1'b0);
        check(FRAME_PHASES, "reset_integrator falls after the last frame ended", !in_frame);
        check(FRAME_PHASES, "reset_integrator falls on a clock edge", clocked());
        if (expect_period)
            check(FRAME_PERIOD, "next frame 64 cycles after the last", edges - frame_start == 64);
        if (wake_pending)
            check(WAKE_COUNT, "reset_integrator falls 4 cycles after power_down",
                  edges - power_down_fall == 4);

        previous_start = frame_start;
        frame_start    = edges;
        frame_current  = photo_current;
        wake_frame     = wake_pending;
        wake_pending   = 1'b0;
        in_frame       = 1'b1;
        frames_started++;

        zero_falls   = 0;
        reset_rises  = 0;
        sample_rises = 0;
        sample_falls = 0;
        zero_rises   = 0;
    end

    // Output edges, each once in a frame and none between frames
    always @(negedge zero) if (rst_n === 1'b1) begin
        zero_fall = edges;
        zero_falls++;
        check(FRAME_PHASES, "zero falls inside a frame on a clock edge", in_frame && clocked());
    end

    always @(posedge reset_integrator) if (rst_n === 1'b1) begin
        reset_rise = edges;
        reset_rises++;
        check(FRAME_PHASES, "reset_integrator rises inside a frame on a clock edge", in_frame && clocked());
    end

    always @(posedge sample) if (rst_n === 1'b1) begin
        sample_rise = edges;
        sample_rises++;
        check(FRAME_PHASES, "sample rises inside a frame on a clock edge", in_frame && clocked());
    end

    always @(negedge sample) if (rst_n === 1'b1) begin
        sample_fall = edges;
        sample_falls++;
        check(FRAME_PHASES, "sample falls inside a frame on a clock edge", in_frame && clocked());
    end

    always @(posedge zero) if (rst_n === 1'b1) begin
        zero_rise = edges;
        zero_rises++;
        check(FRAME_PHASES, "zero rises inside a frame on a clock edge", in_frame && clocked());
    end

    always @(negedge sample_valid) if (rst_n === 1'b1) begin
        check(FRAME_PHASES, "sample_valid falls on a clock edge", clocked());
    end

    // Phases and held output of the frame that ends here
    always @(posedge sample_valid) if (rst_n === 1'b1) begin
        real held, expected, tolerance, error;

        check(FRAME_PHASES, "sample_valid rises inside a frame on a clock edge", in_frame && clocked());

        if (in_frame) begin
            check(FRAME_PHASES, "zero falls once at cycle 50",
                  zero_falls == 1 && zero_fall - frame_start == 50);
            check(FRAME_PHASES, "reset_integrator rises once at cycle 51",
                  reset_rises == 1 && reset_rise - frame_start == 51);
            check(FRAME_PHASES, "sample rises once at cycle 51",
                  sample_rises == 1 && sample_rise - frame_start == 51);
            check(FRAME_PHASES, "sample falls once at cycle 60",
                  sample_falls == 1 && sample_fall - frame_start == 60);
            check(FRAME_PHASES, "zero rises once at cycle 61",
                  zero_rises == 1 && zero_rise - frame_start == 61);
            check(FRAME_PHASES, "sample_valid rises at cycle 62", edges - frame_start == 62);

            held      = out - vref;
            expected  = channel.expected_output(frame_current);
            tolerance = wake_frame
                      ? WAKE_ALLOWANCE * channel.expected_output(FULL_SCALE_CURRENT)
                      : STEADY_TOLERANCE;
            if (tolerance < STEADY_TOLERANCE) tolerance = STEADY_TOLERANCE;
            check(HELD_OUTPUT,
                  $sformatf("%s frame at %0.2f nA holds %0.6f V against %0.6f V",
                            wake_frame ? "wake" : "steady", frame_current * 1e9, held, expected),
                  held - expected <= tolerance && expected - held <= tolerance);

            error = held > expected ? held - expected : expected - held;
            if (wake_frame && error > largest_wake_error)    largest_wake_error   = error;
            if (!wake_frame && error > largest_steady_error) largest_steady_error = error;
        end

        in_frame   = 1'b0;
        last_valid = edges;
        frames_done++;

        level         = (level + 1) % LEVELS;
        photo_current = currents[level];
    end

    // ------------------------------------------------------------------------
    // Sequence tasks
    // ------------------------------------------------------------------------
    task automatic check_reset_levels(input int group, input string name);
        check(group, {name, ": outputs at reset levels"},
              power_down === 1'b1 && reset_integrator === 1'b1 && zero === 1'b1 &&
              sample === 1'b0 && sample_valid === 1'b0);
    endtask

    task automatic check_idle_levels(input string name);
        check(DRAIN, {name, ": phases idle"},
              power_down === 1'b0 && reset_integrator === 1'b1 && zero === 1'b1 &&
              sample === 1'b0 && sample_valid === 1'b0);
    endtask

    // Raise run offset after a clock edge and wait for the first frame.
    task automatic start_run(input string name, input realtime offset);
        int run_edge;

        wait_edges(1, offset);
        run      = 1'b1;
        run_edge = edges;

        @(negedge power_down);
        check(RUN_RELEASE, {name, ": power_down falls 2 or 3 edges after run"},
              edges - run_edge == 2 || edges - run_edge == 3);

        wait_first_frame();
    endtask

    // The monitor counts on the same events, so waits follow its counts.
    task automatic wait_first_frame();
        int started;

        started = frames_started;
        wait (frames_started != started);
        expect_period = 1'b1;
    endtask

    task automatic wait_frames(input int count);
        int target;

        target = frames_done + count;
        wait (frames_done >= target);
    endtask

    task automatic wait_cycle(input int cycle);
        wait (in_frame && edges - frame_start == cycle);
        #(0.5 * PERIOD);
    endtask

    // Drop run in the given cycle of a frame, which must still complete.
    task automatic drop_run(input string name, input int cycle, output int started);
        int done;

        wait_cycle(cycle);
        expect_period = 1'b0;
        done          = frames_done;
        started       = frames_started;
        run           = 1'b0;

        wait_frames(1);
        check(DRAIN, {name, ": the frame in progress completes"}, frames_done == done + 1);
        wait_edges(3, 0.5 * PERIOD);
        check_idle_levels(name);
    endtask

    task automatic finish_drain(input string name, input int started);
        int rises;

        rises = power_down_rises;
        wait (power_down_rises != rises);
        check(DRAIN, {name, ": no frame starts after run falls"}, frames_started == started);
        #(STEP);
        check_reset_levels(DRAIN, {name, ", after drain"});
    endtask

    // Raise run again the given cycles after the last sample_valid.
    task automatic resume_run(input string name, input int after_valid, input int started);
        int rises, run_edge;

        wait (edges == last_valid + after_valid);
        #(0.5 * PERIOD);
        rises    = power_down_rises;
        run      = 1'b1;
        run_edge = edges;

        wait (frames_started != started);
        check(RESUME, {name, ": a frame starts 2 or 3 edges after run"},
              edges - run_edge == 2 || edges - run_edge == 3);
        check(RESUME, {name, ": power_down stays low"},
              power_down_rises == rises && power_down === 1'b0);
        expect_period = 1'b1;
    endtask

    task automatic assert_reset(input string name);
        expect_period = 1'b0;
        rst_n = 1'b0;
        #(STEP);
        check_reset_levels(RESET_LEVELS, {name, ", at once"});
        wait_edges(3, 0.3 * PERIOD);
        check_reset_levels(RESET_LEVELS, {name, ", held over clock edges"});
    endtask

    task automatic release_reset(input string name);
        wait_edges(0, 0.5 * PERIOD);
        rst_n = 1'b1;
        wait_edges(1, STEP);
        check_reset_levels(RESET_LEVELS, {name, ", just after release"});
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int started;

    initial begin
        // power-on reset, released with run low
        #(0.1 * PERIOD);
        assert_reset("power-on reset");
        release_reset("power-on reset");
        wait_edges(10, 0.5 * PERIOD);
        check_reset_levels(RESET_LEVELS, "run low after release");

        // run in the high clock phase, steady frames, run falls in integration
        start_run("run in the high phase", 0.25 * PERIOD);
        wait_frames(8);
        drop_run("run falls in integration", 20, started);
        finish_drain("run falls in integration", started);

        // run in the low clock phase, run falls in the hold phase
        start_run("run in the low phase", 0.75 * PERIOD);
        wait_frames(3);
        drop_run("run falls in the hold phase", 55, started);
        finish_drain("run falls in the hold phase", started);

        // run rises again early and late in the drain
        start_run("run 1 ps before an edge", PERIOD - STEP);
        wait_frames(2);
        drop_run("run falls before a resume", 30, started);
        resume_run("run rises early in the drain", 20, started);
        wait_frames(3);
        drop_run("run falls before a late resume", 40, started);
        resume_run("run rises at the end of the drain", 60, started);
        wait_frames(3);
        drop_run("run falls after resuming", 10, started);
        finish_drain("run falls after resuming", started);

        // rst_n in integration with run high, restart from reset
        start_run("run 1 ps after an edge", STEP);
        wait_frames(2);
        wait_cycle(20);
        assert_reset("reset in integration");
        release_reset("reset in integration");
        wait_first_frame();
        wait_frames(3);

        // rst_n in the hold phase and in the drain, then a later run
        wait_cycle(61);
        assert_reset("reset in the hold phase");
        run = 1'b0;
        release_reset("reset in the hold phase");
        wait_edges(8, 0.5 * PERIOD);
        check_reset_levels(RESET_LEVELS, "run low after reset in the hold phase");
        start_run("run after reset in the hold phase", 0.5 * PERIOD);
        wait_frames(2);
        drop_run("run falls before reset in the drain", 30, started);
        wait_edges(10, 0.2 * PERIOD);
        assert_reset("reset in the drain");
        release_reset("reset in the drain");
        wait_edges(70, 0.5 * PERIOD);
        check_reset_levels(RESET_LEVELS, "run low after reset in the drain");

        // rst_n during the wake, then a clean start
        start_run("run before reset in the wake", 0.25 * PERIOD);
        wait_frames(1);
        drop_run("run falls before reset in the wake", 10, started);
        finish_drain("run falls before reset in the wake", started);
        run = 1'b1;
        @(negedge power_down);
        wait_edges(2, 0.5 * PERIOD);
        assert_reset("reset in the wake");
        run = 1'b0;
        release_reset("reset in the wake");
        wait_edges(8, 0.5 * PERIOD);
        start_run("run after reset in the wake", 0.75 * PERIOD);
        wait_frames(4);
        drop_run("run falls at the end", 20, started);
        finish_drain("run falls at the end", started);

        finish_bench();
    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------
    task automatic finish_bench();
        int total_checks, total_failures;

        total_checks   = 0;
        total_failures = 0;
        for (int group = 0; group < GROUPS; group++) begin
            $display("  %-18s %6d checks %6d failed", group_name(group), checks[group], failures[group]);
            total_checks   += checks[group];
            total_failures += failures[group];
        end
        $display("frames %0d started, %0d completed", frames_started, frames_done);
        $display("largest held-output error %0.3e V in steady frames, %0.3e V in wake frames",
                 largest_steady_error, largest_wake_error);
        $display("sequencer_tb: %0d checks, %0d failed", total_checks, total_failures);
        $finish;
    endtask

    // A wait that never ends counts as a failure and closes the run.
    initial begin
        #(20000 * PERIOD);
        check(WATCHDOG, "sequence finished in time", 1'b0);
        finish_bench();
    end

endmodule
