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
    localparam logic [6:0] SETTLE = 7'd48;

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic       awake;
    logic       clk_awake;
    logic [6:0] count;
    logic       hold_done;

    // end the hold at the pin count, raised to the minimum
    assign hold_done = (count >= hold) && (count >= HOLD_MIN);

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

    // Stop the clock of every register but the synchroniser while the
    // channel is asleep. Each of them holds its idle value from the second
    // edge after enable_sync falls, which is when bias_en falls, and none
    // leaves it before enable_sync rises. The kit's clock gate latches awake
    // while clk is low, so clk_awake has no glitch.
    assign awake = enable_sync | enable_last | bias_en;

    sg13g2_lgcp_1 clock_gate (
        .CLK  (clk),
        .GATE (awake),
        .GCLK (clk_awake)
    );

    // keep the synchronised enable one cycle longer
    always_ff @(posedge clk_awake or negedge rst_n) begin
        if (!rst_n) begin
            enable_last <= 1'b0;
        end else begin
            enable_last <= enable_sync;
        end
    end

    // Hold the bias one cycle past the synchronised enable, so that
    // amp_reset closes with the bias still on.
    always_ff @(posedge clk_awake or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
        end else begin
            bias_en <= enable_sync | enable_last;
        end
    end

    // Count the reset cycles while the bias is on, then the cycles from the
    // release to the output filter, in the same counter. It starts from 1,
    // so that it holds the number of the edge that it is on, and the
    // comparisons need no adder.
    always_ff @(posedge clk_awake or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 7'd1;
            amp_reset <= 1'b1;
            filter_on <= 1'b0;
        end else if (!enable_sync) begin
            count     <= 7'd1;
            amp_reset <= 1'b1;
            filter_on <= 1'b0;
        end else if (amp_reset) begin
            if (bias_en) begin
                if (hold_done) begin
                    count     <= 7'd1;
                    amp_reset <= 1'b0;
                end else begin
                    count <= count + 7'd1;
                end
            end
        end else if (!filter_on) begin
            if (count >= SETTLE) begin
                filter_on <= 1'b1;
            end else begin
                count <= count + 7'd1;
            end
        end
    end

    // ready one cycle after release
    always_ff @(posedge clk_awake or negedge rst_n) begin
        if (!rst_n) begin
            ready <= 1'b0;
        end else begin
            ready <= enable_sync & ~amp_reset;
        end
    end

endmodule
