// SALTA sequencer, d_cosim wrapper

// The co-simulation reorders ports, so every input travels in one vector
// and every output in another. d_cosim lists a vector from its top bit down,
// so the instance reads [clk rst_n enable hold[6:0]] [bias_en amp_reset ready filter_on].
`timescale 1ns/1ps

module salta_seq_cosim (
    input  wire [9:0] pins_in,
    output wire [3:0] pins_out
);

    salta_seq sequencer (
        .clk       (pins_in[9]),
        .rst_n     (pins_in[8]),
        .enable    (pins_in[7]),
        .hold      (pins_in[6:0]),
        .bias_en   (pins_out[3]),
        .amp_reset (pins_out[2]),
        .ready     (pins_out[1]),
        .filter_on (pins_out[0])
    );

endmodule
