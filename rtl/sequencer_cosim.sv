// ============================================================================
// sequencer_cosim.sv  One-vector wrapper for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim maps the bits of a vector port most significant first, so the
// bench connects [clk rst_n run] and
// [power_down reset_integrator zero sample sample_valid] in that order.
module sequencer_cosim (
    input  logic [2:0] inputs,
    output logic [4:0] outputs
);

    sequencer core (
        .clk              (inputs[2]),
        .rst_n            (inputs[1]),
        .run              (inputs[0]),
        .power_down       (outputs[4]),
        .reset_integrator (outputs[3]),
        .zero             (outputs[2]),
        .sample           (outputs[1]),
        .sample_valid     (outputs[0])
    );

endmodule
