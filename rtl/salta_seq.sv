// SALTA wake sequencer

module salta_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [6:0] hold,
    output logic       bias_en,
    output logic       amp_reset,
    output logic       ready
);

    // The reset follower needs about 11 us after enable at ss_cold. A shorter
    // hold releases an unsettled channel, and the offset still moving is
    // multiplied by the closed-loop gain. At 1.1 MHz with enable just ahead
    // of an edge, a minimum of 10 released after 10.0 us and left 0.94 mV at
    // OUT, and 11 releases after 10.9 us. Holds below this count are raised
    // to it.
    localparam logic [6:0] HOLD_MIN = 7'd11;

    logic       enable_meta;
    logic       enable_sync;
    logic [6:0] count;
    logic [6:0] hold_cycles;

    // raise short holds to the minimum
    assign hold_cycles = (hold < HOLD_MIN) ? HOLD_MIN : hold;

    // synchronise enable
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // bias enable, held one cycle past the synchronised enable
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
        end else begin
            bias_en <= enable_meta | enable_sync;
        end
    end

    // Count reset cycles while the bias is on. The checks use enable_meta,
    // the value that enable_sync takes at this edge, so that amp_reset
    // rises at the same edge as enable_sync falls, a cycle before bias_en.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 7'd0;
            amp_reset <= 1'b1;
        end else if (!enable_meta) begin
            count     <= 7'd0;
            amp_reset <= 1'b1;
        end else if (bias_en && amp_reset) begin
            count <= count + 7'd1;
            if (count + 7'd1 >= hold_cycles) begin
                amp_reset <= 1'b0;
            end
        end
    end

    // ready one cycle after release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready <= 1'b0;
        end else begin
            ready <= enable_meta & ~amp_reset;
        end
    end

endmodule
