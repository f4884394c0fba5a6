// Kit clock gate, behavioural model for simulation

// Icarus and Verilator take this model, and synthesis takes the cell from
// the kit's Liberty. Icarus does not compile the kit's own Verilog, whose
// specify blocks it refuses.
module sg13g2_lgcp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic gate_latched;

    // latch the gate while the clock is low
    always_latch begin
        if (!CLK) begin
            gate_latched = GATE;
        end
    end

    assign GCLK = CLK & gate_latched;

endmodule
