// ============================================================================
// nothing_tb.sv  Sequencer bench that checks nothing
// ============================================================================
`timescale 1ns / 1ps

module nothing_tb;
    initial begin
        $display("sequencer_tb: 0 checks, 0 failed");
        $finish;
    end
endmodule
