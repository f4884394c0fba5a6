// SALTA wake sequencer

module salta_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [6:0] hold,
    output logic       bias_en,
    output logic       amp_reset,
    output logic       ready,
    output logic       filter_on
);

    // The reset follower needs about 10 us of bias at ss_cold. A shorter
    // hold releases an unsettled channel, and the offset still moving is
    // multiplied by the closed-loop gain. At 1.1 MHz a minimum of 10 released
    // 9.1 us after bias_en and left 0.94 mV at OUT, and 11 releases after
    // 10.0 us. Holds below this count are raised to it.
    localparam logic [6:0] HOLD_MIN = 7'd11;

    // Cycles from release to the output filter. OUT carries the noise that
    // the release freezes on X, up to 19 mV at 3 sigma, and settles to 1 mV
    // within 40 us at ss_cold. The filter would slow that settling, so it
    // waits.
    localparam logic [5:0] SETTLE = 6'd48;

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic [6:0] count;
    logic [5:0] settle;
    logic [6:0] hold_cycles;

    // raise short holds to the minimum
    assign hold_cycles = (hold < HOLD_MIN) ? HOLD_MIN : hold;

    // Synchronise enable in two flops. Only enable_sync may fan out, because
    // enable_meta can still be settling from a metastable sample.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end
    end

    // keep the synchronised enable one cycle longer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_last <= 1'b0;
        end else begin
            enable_last <= enable_sync;
        end
    end

    // Hold the bias one cycle past the synchronised enable, so that
    // amp_reset closes with the bias still on.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
        end else begin
            bias_en <= enable_sync | enable_last;
        end
    end

    // count reset cycles while the bias is on
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 7'd0;
            amp_reset <= 1'b1;
        end else if (!enable_sync) begin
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
            ready <= enable_sync & ~amp_reset;
        end
    end

    // output filter SETTLE cycles after release, gone with the reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle    <= 6'd0;
            filter_on <= 1'b0;
        end else if (!enable_sync || amp_reset) begin
            settle    <= 6'd0;
            filter_on <= 1'b0;
        end else if (!filter_on) begin
            settle <= settle + 6'd1;
            if (settle + 6'd1 >= SETTLE) begin
                filter_on <= 1'b1;
            end
        end
    end

endmodule
