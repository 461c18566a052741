`timescale 1ns / 1ps

// guards the checker's start-up. with RST_N low from power-up and the clock running, every
// ERRORS and PASS bit must be known from the first falling edge on, whatever TEST and DATA
// do, and stay known after the release. an unknown bit here is a flop that the reset does
// not set, which comes up at a random level in silicon.
module ophfsk_check_reset_tb;

    localparam int VARIANTS = 8;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 64;
    localparam int OUTPUT_BITS = 9 * VARIANTS;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    wire [OUTPUT_BITS-1:0] outputs;
    wire [8:0] control;

    always #50 CLK = ~CLK;

    // TEST low and high, each with DATA 0, 1, x and z
    localparam logic [3:0] DATA_LEVELS = 4'bzx10;

    genvar variant;

    for (variant = 0; variant < VARIANTS; variant++) begin : variants
        ophfsk_check dut (
            .CLK(CLK), .RST_N(RST_N), .TEST(variant % 2 == 1), .DATA(DATA_LEVELS[variant / 2]),
            .ERRORS(outputs[9 * variant +: 8]), .PASS(outputs[9 * variant + 8]));
    end

    // never reset and fed unknown data: its outputs stay unknown, which shows that the count sees them
    ophfsk_check never_reset (
        .CLK(CLK), .RST_N(1'b1), .TEST(1'b1), .DATA(1'bx), .ERRORS(control[7:0]), .PASS(control[8]));

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value, input int width);
        int count = 0;
        for (int position = 0; position < width; position++)
            if (value[position] !== 1'b0 && value[position] !== 1'b1)
                count++;
        return count;
    endfunction

    int unknowns = 0;
    int checks = 0;
    int control_checks = 0;
    int self_failures = 0;

    task automatic self_check(input string what, input int expected, input int got);
        if (got != expected) begin
            self_failures++;
            $display("FAIL reset test self-check: %s expected %0d got %0d", what, expected, got);
        end
    endtask

    initial begin
        // counting
        self_check("unknowns in a known word", 0, unknown_bits('0, OUTPUT_BITS));
        self_check("unknowns in one x and one z", 2, unknown_bits({{OUTPUT_BITS-9{1'b1}}, 9'b0_0x10_z001}, OUTPUT_BITS));
        self_check("unknowns in an all-x word", OUTPUT_BITS, unknown_bits('x, OUTPUT_BITS));

        // checks at every rising edge once the first falling edge has reset the checker
        @(negedge CLK);
        repeat (RESET_CYCLES) begin
            @(posedge CLK);
            unknowns += unknown_bits(outputs, OUTPUT_BITS);
            control_checks += unknown_bits(control, 9) > 0;
            checks++;
        end

        #25;
        RST_N = 1'b1;

        repeat (RUN_CYCLES) begin
            @(posedge CLK);
            unknowns += unknown_bits(outputs, OUTPUT_BITS);
            control_checks += unknown_bits(control, 9) > 0;
            checks++;
        end

        self_check("checks made", RESET_CYCLES + RUN_CYCLES, checks);
        self_check("checks that see unknowns in the checker that was never reset", checks, control_checks);

        if (self_failures != 0)
            $fatal(1, "reset test self-check failed");
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
