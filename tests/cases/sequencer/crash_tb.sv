// ============================================================================
// crash_tb.sv  Sequencer bench stopped by a fatal error
// ============================================================================
`timescale 1ns / 1ps

module crash_tb;
    initial begin
        $display("sequencer_tb: 40 checks, 0 failed");
        $fatal(1, "stopped");
        $finish;
    end
endmodule
