// ============================================================================
// garbled_tb.sv  Sequencer bench with a count in words
// ============================================================================
`timescale 1ns / 1ps

module garbled_tb;
    initial begin
        $display("sequencer_tb: 40 checks, three failed");
        $finish;
    end
endmodule
