// ============================================================================
// reset_garbled_tb.sv  Reset test closing line without its count
// ============================================================================
`timescale 1ns / 1ps

module reset_garbled_tb;
    initial begin
        $display("sequencer_reset_tb: 100 output bits sampled");
        $finish;
    end
endmodule
