// ============================================================================
// sequencer_sync_tb.sv  Run and reset synchronizer checks of the sequencer
// ============================================================================
`timescale 1ns / 1ps

module sequencer_sync_tb;

    localparam realtime PERIOD = 1000.0;
    localparam realtime STEP   = 0.001;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic run   = 1'b0;
    logic power_down, reset_integrator, zero, sample, sample_valid;

    int passed = 0;
    int failed = 0;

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

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Edge count and output edges
    // ------------------------------------------------------------------------
    // Blocking count, so an output edge made at a clock edge already sees it.
    int      edges = 0;
    realtime edge_time;

    always @(posedge clk) begin
        edges     = edges + 1;
        edge_time = $realtime;
    end

    // Any change on either internal clock, for the power-down checks
    int clock_changes = 0;

    always @(dut.clock_input or dut.clock_frame) clock_changes++;

    int power_down_fall, power_down_rise;
    int reset_fall, reset_rise;
    int zero_fall, zero_rise;
    int sample_rise, sample_fall;
    int valid_rise;

    always @(negedge power_down)       power_down_fall = edges;
    always @(posedge power_down)       power_down_rise = edges;
    always @(negedge reset_integrator) reset_fall      = edges;
    always @(posedge reset_integrator) reset_rise      = edges;
    always @(negedge zero)             zero_fall       = edges;
    always @(posedge zero)             zero_rise       = edges;
    always @(posedge sample)           sample_rise     = edges;
    always @(negedge sample)           sample_fall     = edges;
    always @(posedge sample_valid)     valid_rise      = edges;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0.3f ns", name, $realtime);
        end
    endtask

    task automatic check_reset_levels(input string name);
        check({name, ": outputs at reset levels"},
              power_down === 1'b1 && reset_integrator === 1'b1 && zero === 1'b1 &&
              sample === 1'b0 && sample_valid === 1'b0);
    endtask

    task automatic check_clocks_still(input string name, input int cycles);
        int previous;

        previous = clock_changes;
        wait_edges(cycles, 0.5 * PERIOD);
        check({name, ": no clock pin toggles while powered down"}, clock_changes == previous);
    endtask

    // Phases of the frame that starts at edge start, and the drain after it.
    task automatic check_frame(input string name, input int start);
        check({name, ": zero falls at cycle 50"},         zero_fall   - start == 50);
        check({name, ": reset rises at cycle 51"},        reset_rise  - start == 51);
        check({name, ": sample rises at cycle 51"},       sample_rise - start == 51);
        check({name, ": sample falls at cycle 60"},       sample_fall - start == 60);
        check({name, ": zero rises at cycle 61"},         zero_rise   - start == 61);
        check({name, ": sample_valid rises at cycle 62"}, valid_rise  - start == 62);
        check({name, ": drain of 64 cycles"},             power_down_rise - valid_rise == 64);
    endtask

    task automatic wait_edges(input int count, input realtime after);
        repeat (count) @(posedge clk);
        #(after);
    endtask

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------
    // Run is held high, so power_down falls two edges after the synchronized
    // release plus the three of the run path.
    task automatic release_reset(input string name, input realtime offset);
        int release_edge;

        wait_edges(1, offset);
        rst_n        = 1'b1;
        release_edge = edges;

        @(negedge power_down);
        check({name, ": power_down falls on the fifth edge after release"},
              edges - release_edge == 5 && $realtime == edge_time);

        @(negedge reset_integrator);
        check({name, ": reset_integrator falls 4 cycles after power_down"},
              edges - power_down_fall == 4);
    endtask

    task automatic assert_reset(input string name, input int cycle);
        wait_edges(cycle, 0.3 * PERIOD);
        rst_n = 1'b0;
        #(STEP);
        check_reset_levels(name);
        wait_edges(2, 0.3 * PERIOD);
        check_reset_levels({name, ", held"});
    endtask

    // ------------------------------------------------------------------------
    // Run synchronizer
    // ------------------------------------------------------------------------
    task automatic run_frame(input string name, input realtime offset);
        int      run_edge;
        realtime run_time;
        int      start;

        wait_edges(1, offset);
        run      = 1'b1;
        run_edge = edges;
        run_time = $realtime;

        @(negedge power_down);
        check({name, ": power_down falls on the third edge after run"},
              edges - run_edge == 3 && $realtime == edge_time);
        check({name, ": power_down falls 2 to 3 periods after run"},
              $realtime - run_time >= 2 * PERIOD && $realtime - run_time <= 3 * PERIOD);

        @(negedge reset_integrator);
        start = edges;
        check({name, ": reset_integrator falls 4 cycles after power_down"},
              start - power_down_fall == 4);

        wait_edges(10, 0.5 * PERIOD);
        run = 1'b0;
        @(posedge power_down);
        check_frame(name, start);
        check_reset_levels({name, ", after drain"});
        check_clocks_still({name, ", after drain"}, 20);
    endtask

    // ------------------------------------------------------------------------
    // Run pulse shorter than a period
    // ------------------------------------------------------------------------
    // The pulse is caught by the first synchronizer stage only. The gate must
    // stay open until the one has passed both stages, so the pulse wakes the
    // channel on the third edge and runs one whole frame.
    task automatic run_pulse(input string name);
        int run_edge;
        int start;

        wait_edges(1, 0.6 * PERIOD);
        run      = 1'b1;
        run_edge = edges;
        wait_edges(1, 0.3 * PERIOD);
        run = 1'b0;

        @(negedge power_down);
        check({name, ": power_down falls on the third edge after run"},
              edges - run_edge == 3 && $realtime == edge_time);

        @(negedge reset_integrator);
        start = edges;
        @(posedge power_down);
        check_frame(name, start);
        check_reset_levels({name, ", after drain"});
        check_clocks_still({name, ", after drain"}, 20);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // power-on reset, released with run already high
        #(0.1 * PERIOD);
        rst_n = 1'b0;
        #(STEP);
        check_reset_levels("power-on reset");
        run = 1'b1;
        release_reset("release mid-period", 0.3 * PERIOD);

        // asynchronous assertion in the hold phase, release just before an edge
        assert_reset("reset in hold", 54);
        release_reset("release before an edge", PERIOD - STEP);

        // assertion during integration, release with run low
        assert_reset("reset in integration", 19);
        run = 1'b0;
        wait_edges(0, 0.5 * PERIOD);
        rst_n = 1'b1;
        wait_edges(8, 0.5 * PERIOD);
        check_reset_levels("release with run low");
        check_clocks_still("release with run low", 20);

        // run raised across one clock period
        run_frame("run 1 ps after an edge", STEP);
        run_frame("run 1 ns after an edge", 1.0);
        run_frame("run at a quarter period", 0.25 * PERIOD);
        run_frame("run at the falling edge", 0.5 * PERIOD + STEP);
        run_frame("run at three quarters", 0.75 * PERIOD);
        run_frame("run 1 ns before an edge", PERIOD - 1.0);
        run_frame("run 1 ps before an edge", PERIOD - STEP);
        run_pulse("run pulse of 0.7 periods");
        run_frame("run after a short pulse", 0.25 * PERIOD);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer synchronizer checks failed");
        $finish;
    end

    // A wait that never ends would otherwise hang the run.
    initial begin
        #(5000 * PERIOD);
        failed++;
        $display("FAIL timeout at %0.3f ns", $realtime);
        $display("%0d passed, %0d failed", passed, failed);
        $fatal(1, "sequencer synchronizer bench timed out");
    end

endmodule
