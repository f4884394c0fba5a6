// SALTA sequencer reset test

`timescale 1ns/1ps

module seq_reset_tb;

    localparam int SYSTEMATIC_ROUNDS = 6 * 4 * 5;
    localparam int RANDOM_ROUNDS = 80;
    localparam int RESET_STEPS = 24;
    localparam int RUN_CYCLES = 200;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic [6:0] hold;
    logic       bias_en;
    logic       amp_reset;
    logic       ready;
    logic       filter_on;

    integer seed;
    integer samples;
    integer unknowns;
    integer round;
    integer step;
    integer cycle;
    integer bit_index;
    integer clock_mode;
    integer enable_mode;
    integer hold_mode;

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

    // pick 0, 1, x or z
    function automatic logic four_state(input integer code);
        case (code & 3)
            0: four_state = 1'b0;
            1: four_state = 1'b1;
            2: four_state = 1'bx;
            default: four_state = 1'bz;
        endcase
    endfunction

    // count outputs that are neither 0 nor 1
    task automatic sample(input string where);
        samples = samples + 1;
        if (bias_en !== 1'b0 && bias_en !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("seq_reset_tb: bias_en is %b %s at %0t", bias_en, where, $time);
        end
        if (amp_reset !== 1'b0 && amp_reset !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("seq_reset_tb: amp_reset is %b %s at %0t", amp_reset, where, $time);
        end
        if (ready !== 1'b0 && ready !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("seq_reset_tb: ready is %b %s at %0t", ready, where, $time);
        end
        if (filter_on !== 1'b0 && filter_on !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("seq_reset_tb: filter_on is %b %s at %0t", filter_on, where, $time);
        end
    endtask

    // Drive the clock for one step of a held reset. Modes 0 and 1 run it
    // between known levels or through x and z, modes 2 to 5 stop it at 0,
    // 1, x or z.
    task automatic drive_clock(input integer mode);
        case (mode)
            0: clk = (clk === 1'b0) ? 1'b1 : 1'b0;
            1: clk = four_state($random(seed));
            2: clk = 1'b0;
            3: clk = 1'b1;
            4: clk = 1'bx;
            default: clk = 1'bz;
        endcase
    endtask

    // drive hold as zeros, ones, x, z or a per-bit mixture
    task automatic drive_hold(input integer mode);
        for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1) begin
            case (mode)
                0: hold[bit_index] = 1'b0;
                1: hold[bit_index] = 1'b1;
                2: hold[bit_index] = 1'bx;
                3: hold[bit_index] = 1'bz;
                default: hold[bit_index] = four_state($random(seed));
            endcase
        end
    endtask

    // Hold rst_n low for a number of steps with the given input modes. An
    // enable or hold mode out of range picks a fresh value at every step.
    task automatic held_reset(input integer clock_kind, input integer enable_kind,
                              input integer hold_kind);
        #3 rst_n = 1'b0;
        #1 sample("as rst_n falls");
        for (step = 0; step < RESET_STEPS; step = step + 1) begin
            drive_clock(clock_kind);
            enable = four_state(enable_kind < 4 ? enable_kind : $random(seed));
            drive_hold(hold_kind < 5 ? hold_kind : ($random(seed) & 32'h7fffffff) % 5);
            #5 sample("in reset");
        end
    endtask

    // Release rst_n with known inputs and check every cycle. Enable stays
    // high for long runs, so the next reset often lands in a wake.
    task automatic release_and_run;
        clk = 1'b0;
        enable = $random(seed) & 1;
        hold = $random(seed) & 7'h7f;
        #5 rst_n = 1'b1;
        #5 sample("after release");
        for (cycle = 0; cycle < RUN_CYCLES; cycle = cycle + 1) begin
            if (($random(seed) & 63) == 0) begin
                enable = ~enable;
            end
            if (($random(seed) & 127) == 0) begin
                hold = $random(seed) & 7'h7f;
            end
            #5 clk = 1'b1;
            #1 sample("after a rising edge");
            #4 clk = 1'b0;
            #1 sample("after a falling edge");
        end
    endtask

    initial begin
        seed = 20;
        samples = 0;
        unknowns = 0;

        // power up with every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        enable = 1'bx;
        hold = 7'bx;
        #10;

        // every clock mode against every enable value and hold pattern
        for (round = 0; round < SYSTEMATIC_ROUNDS; round = round + 1) begin
            clock_mode = round % 6;
            enable_mode = (round / 6) % 4;
            hold_mode = round / 24;
            held_reset(clock_mode, enable_mode, hold_mode);
            release_and_run;
        end
        $display("seq_reset_tb: %0d systematic rounds done, %0d unknown so far",
                 SYSTEMATIC_ROUNDS, unknowns);

        // then a fresh value of every input at every step
        for (round = 0; round < RANDOM_ROUNDS; round = round + 1) begin
            held_reset(($random(seed) & 32'h7fffffff) % 6, 4, 5);
            release_and_run;
        end
        $display("seq_reset_tb: %0d random rounds done", RANDOM_ROUNDS);

        $display("seq_reset_tb: %0d samples, %0d unknown outputs", samples, unknowns);
        $finish;
    end

endmodule
