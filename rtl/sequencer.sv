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
    localparam int unsigned ZERO_RISE    = 62;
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
    // Reset and run synchronizers
    // ------------------------------------------------------------------------
    // rst_n clears every register at once, but its release and run both come
    // from outside this clock domain, so each passes two flops first.
    logic [1:0] reset_sync;
    logic [1:0] run_sync;
    logic       reset_n;
    logic       run_synced;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) run_sync <= '0;
        else          run_sync <= {run_sync[0], run};
    end

    assign run_synced = run_sync[1];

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
    always_ff @(posedge clk or negedge reset_n) begin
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
                sample_valid     <= (count_next >= 6'(ZERO_RISE));
            end else begin
                reset_integrator <= 1'b1;
                zero             <= 1'b1;
                sample           <= 1'b0;
                sample_valid     <= 1'b0;
            end
        end
    end

endmodule
