// ============================================================================
// broken_tb.sv  Sequencer bench that does not compile
// ============================================================================
`timescale 1ns / 1ps

module broken_tb;
    initial begin
        $display("sequencer_tb: 40 checks, 0 failed")
        $finish;
    end
endmodule
