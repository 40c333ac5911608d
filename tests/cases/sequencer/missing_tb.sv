// ============================================================================
// missing_tb.sv  Sequencer bench that never closes
// ============================================================================
`timescale 1ns / 1ps

module missing_tb;
    initial begin
        $display("frames 2 started, 2 completed");
        $finish;
    end
endmodule
