// SALTA sequencer clock gate test

`timescale 1ns/1ps

module seq_gate_tb;

    localparam int WAKES = 300;
    localparam int SETTLE_EDGES = 4;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic [6:0] hold;
    logic       bias_en;
    logic       amp_reset;
    logic       ready;
    logic       filter_on;

    integer seed;
    integer wake;
    integer cycle;
    integer length;
    integer checks;
    integer faults;
    integer asleep;
    integer gated_edges;

    salta_seq sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .hold      (hold),
        .bias_en   (bias_en),
        .amp_reset (amp_reset),
        .ready     (ready),
        .filter_on (filter_on)
    );

    // count gated clock edges while the channel is asleep
    always @(posedge sequencer.clk_awake) begin
        if (asleep) begin
            gated_edges = gated_edges + 1;
        end
    end

    // Compare every register with its reset value, which it must hold
    // through a power-down as it does after rst_n.
    task automatic check_idle(input string where);
        checks = checks + 1;
        if (sequencer.enable_meta !== 1'b0 || sequencer.enable_sync !== 1'b0
                || sequencer.enable_last !== 1'b0 || bias_en !== 1'b0
                || amp_reset !== 1'b1 || ready !== 1'b0 || filter_on !== 1'b0
                || sequencer.count !== 7'd1) begin
            faults = faults + 1;
            $display("seq_gate_tb: not idle %s at %0t: meta %b sync %b last %b bias_en %b amp_reset %b ready %b filter_on %b count %0d",
                where, $time, sequencer.enable_meta, sequencer.enable_sync,
                sequencer.enable_last, bias_en, amp_reset, ready, filter_on, sequencer.count);
        end
    endtask

    // Run one clock cycle of 1 us, with enable moved at a random point of
    // its low half.
    task automatic cycle_with(input logic next_enable);
        integer offset;
        offset = 100 + ($random(seed) & 32'h7fffffff) % 300;
        #(offset) enable = next_enable;
        #(500 - offset) clk = 1'b1;
        #500 clk = 1'b0;
    endtask

    // Sleep for a number of cycles. The registers must reach their idle
    // values within SETTLE_EDGES edges of enable falling, and the gated
    // clock must stay still from then until enable rises.
    task automatic sleep(input integer cycles, input string where);
        cycle_with(1'b0);
        for (cycle = 1; cycle < SETTLE_EDGES; cycle = cycle + 1) begin
            cycle_with(1'b0);
        end
        check_idle(where);
        gated_edges = 0;
        asleep = 1;
        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            cycle_with(1'b0);
        end
        asleep = 0;
        check_idle(where);
        if (gated_edges != 0) begin
            faults = faults + 1;
            $display("seq_gate_tb: %0d gated clock edges %s, before %0t", gated_edges, where, $time);
        end
    endtask

    initial begin
        seed = 21;
        checks = 0;
        faults = 0;
        asleep = 0;
        gated_edges = 0;
        clk = 1'b0;
        enable = 1'b0;
        hold = 7'd11;
        rst_n = 1'b0;
        #700 rst_n = 1'b1;

        // asleep from reset
        sleep(20, "after reset");

        // Wake for lengths from one cycle to past the output filter, with
        // holds across the pin's range, and sleep between wakes.
        for (wake = 0; wake < WAKES; wake = wake + 1) begin
            hold = $random(seed) & 7'h7f;
            length = 1 + ($random(seed) & 32'h7fffffff) % (wake % 3 == 0 ? 8 : 200);
            for (cycle = 0; cycle < length; cycle = cycle + 1) begin
                cycle_with(1'b1);
            end
            sleep(1 + ($random(seed) & 32'h7fffffff) % 20, "after a wake");
        end

        $display("seq_gate_tb: %0d wakes, %0d idle checks, %0d faults", WAKES, checks, faults);
        $finish;
    end

endmodule
