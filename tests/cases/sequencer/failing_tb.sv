// ============================================================================
// failing_tb.sv  Sequencer bench closing with three failures
// ============================================================================
`timescale 1ns / 1ps

module failing_tb;
    initial begin
        $display("FAIL frame phases: zero falls once at cycle 50 at 50500.000 ns");
        $display("sequencer_tb: 40 checks, 3 failed");
        $finish;
    end
endmodule
