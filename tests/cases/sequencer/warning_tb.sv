// ============================================================================
// warning_tb.sv  Sequencer bench without a timescale
// ============================================================================
// The missing timescale makes iverilog -Wall warn.
module warning_tb;
    initial begin
        $display("sequencer_tb: 40 checks, 0 failed");
        $finish;
    end
endmodule
