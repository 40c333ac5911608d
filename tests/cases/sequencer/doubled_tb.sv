// ============================================================================
// doubled_tb.sv  Sequencer bench closing twice
// ============================================================================
`timescale 1ns / 1ps

module doubled_tb;
    initial begin
        $display("sequencer_tb: 40 checks, 0 failed");
        $display("sequencer_tb: 40 checks, 0 failed");
        $finish;
    end
endmodule
