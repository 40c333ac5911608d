// ============================================================================
// sequencer.sv  Frame and wake sequencer of the column front end
// ============================================================================
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    output logic power_down,
    output logic reset_integrator,
    output logic zero,
    output logic sample,
    output logic sample_valid
);

    // ------------------------------------------------------------------------
    // Frame timing in clock cycles
    // ------------------------------------------------------------------------
    localparam int unsigned WAKE_CYCLES  = 4;
    localparam int unsigned ZERO_FALL    = 50;
    localparam int unsigned SAMPLE_RISE  = 51;
    localparam int unsigned SAMPLE_FALL  = 60;
    // zero rises three cycles before reset opens, so that the readout's
    // 250 kohm return has settled in vref, in and vint by then. The hold
    // keeps nine cycles of tracking, and sample_valid stays at cycle 62.
    localparam int unsigned ZERO_RISE    = 61;
    localparam int unsigned VALID_RISE   = 62;
    localparam int unsigned FRAME_LAST   = 63;
    // power_down rises 64 cycles after the last sample_valid; the drain count
    // starts at cycle 64 of the last frame, two cycles after sample_valid.
    localparam int unsigned DRAIN_LAST   = 61;

    typedef enum logic [1:0] {
        OFF   = 2'd0,
        WAKE  = 2'd1,
        FRAME = 2'd2,
        DRAIN = 2'd3
    } state_t;

    state_t     state, state_next;
    logic [5:0] count, count_next;

    // ------------------------------------------------------------------------
    // Clock gating
    // ------------------------------------------------------------------------
    // While powered down with run low no clock pin may toggle, because a cell
    // whose clock toggles on slow edges draws tens of nanoamperes. The clock
    // enters through one or2 whose other input, the hold, keeps the output
    // high. An or2 rather than an and2 makes the gated clock idle high, so a
    // hold that a register raises just after a rising edge cuts no pulse.
    // Only run and rst_n move the hold at other times, and each can shorten
    // one low phase of the gated clock. A reset clears the registers anyway.
    // Otherwise that phase matters only to the run synchronizer, because the
    // reset synchronizer is settled, the frame gate's enable is low and every
    // register behind that gate has D equal to Q.
    logic clock_hold;
    logic clock_input;
    logic clock_frame;
    logic frame_enable;

    sky130_fd_sc_hd__or2_1 clock_input_gate (
        .A (clk),
        .B (clock_hold),
        .X (clock_input)
    );

    sky130_fd_sc_hd__dlclkp_1 clock_frame_gate (
        .CLK  (clock_input),
        .GATE (frame_enable),
        .GCLK (clock_frame)
    );

    // ------------------------------------------------------------------------
    // Reset and run synchronizers
    // ------------------------------------------------------------------------
    // rst_n clears every register at once, but its release and run both come
    // from outside this clock domain, so each passes two flops first. Both
    // run on the input gate's clock, which stays open until the reset has
    // passed its synchronizer and a low run has passed both stages.
    logic [1:0] reset_sync;
    logic [1:0] run_sync;
    logic       reset_n;
    logic       run_synced;

    always_ff @(posedge clock_input or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge clock_input or negedge reset_n) begin
        if (!reset_n) run_sync <= '0;
        else          run_sync <= {run_sync[0], run};
    end

    assign run_synced = run_sync[1];

    assign clock_hold   = reset_n && power_down && !run && run_sync == 2'b00;
    assign frame_enable = run_synced || !power_down;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        state_next = state;
        count_next = count + 6'd1;

        case (state)
            OFF: begin
                count_next = '0;
                if (run_synced) state_next = WAKE;
            end

            WAKE: begin
                if (count == 6'(WAKE_CYCLES - 1)) begin
                    state_next = FRAME;
                    count_next = '0;
                end
            end

            FRAME: begin
                if (count == 6'(FRAME_LAST)) begin
                    count_next = '0;
                    if (!run_synced) state_next = DRAIN;
                end
            end

            DRAIN: begin
                if (run_synced) begin
                    state_next = FRAME;
                    count_next = '0;
                end else if (count == 6'(DRAIN_LAST)) begin
                    state_next = OFF;
                    count_next = '0;
                end
            end

            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase
    end

    // ------------------------------------------------------------------------
    // State and registered outputs
    // ------------------------------------------------------------------------
    always_ff @(posedge clock_frame or negedge reset_n) begin
        if (!reset_n) begin
            state            <= OFF;
            count            <= '0;
            power_down       <= 1'b1;
            reset_integrator <= 1'b1;
            zero             <= 1'b1;
            sample           <= 1'b0;
            sample_valid     <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;

            power_down <= (state_next == OFF);

            if (state_next == FRAME) begin
                reset_integrator <= (count_next >= 6'(SAMPLE_RISE));
                zero             <= (count_next <  6'(ZERO_FALL)) || (count_next >= 6'(ZERO_RISE));
                sample           <= (count_next >= 6'(SAMPLE_RISE)) && (count_next < 6'(SAMPLE_FALL));
                sample_valid     <= (count_next >= 6'(VALID_RISE));
            end else begin
                reset_integrator <= 1'b1;
                zero             <= 1'b1;
                sample           <= 1'b0;
                sample_valid     <= 1'b0;
            end
        end
    end

endmodule
