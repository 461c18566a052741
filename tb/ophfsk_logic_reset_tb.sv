`timescale 1ns / 1ps

// guards the start-up of the logic. with RST_N low from power-up and the clock running,
// every output bit must be known whatever TEST and DATA do: CODE and CAL_DONE before the
// first clock edge, ERRORS and PASS from the first falling edge on, and all of them after the
// release. an unknown bit here is a flop that neither RST_N nor CAL low sets, which comes up
// at a random level in silicon.
module ophfsk_logic_reset_tb;

    localparam int CAL_MODES = 3;
    localparam int VARIANTS = 8 * CAL_MODES;
    localparam int WIDTH = 14;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 64;
    localparam int CAL_CYCLE = 10;
    localparam int OUTPUT_BITS = WIDTH * VARIANTS;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    wire [OUTPUT_BITS-1:0] outputs;
    wire [WIDTH-1:0] control;

    always #50 CLK = ~CLK;

    // CAL low throughout, high from before the first clock edge, and rising after the release.
    // every CAL is low from 0.5 to 1 ns, as the hub holds it while power comes up, because a CAL
    // that is high through power-up leaves the controller unset.
    logic [CAL_MODES-1:0] cal = 'x;

    // TEST low and high, each with DATA 0, 1, x and z
    localparam logic [3:0] DATA_LEVELS = 4'bzx10;

    genvar variant;

    for (variant = 0; variant < VARIANTS; variant++) begin : variants
        ophfsk_logic dut (
            .CLK(CLK), .RST_N(RST_N), .TEST(variant % 2 == 1), .DATA(DATA_LEVELS[(variant / 2) % 4]),
            .CAL(cal[variant / 8]), .TRIM(3'd5),
            .ERRORS(outputs[WIDTH * variant +: 8]), .PASS(outputs[WIDTH * variant + 8]),
            .CAL_DONE(outputs[WIDTH * variant + 9]), .CODE(outputs[WIDTH * variant + 10 +: 4]));
    end

    // never reset, with CAL high through power-up and unknown data: every output stays
    // unknown, which shows that the count sees them
    ophfsk_logic never_reset (
        .CLK(CLK), .RST_N(1'b1), .TEST(1'b1), .DATA(1'bx), .CAL(1'b1), .TRIM(3'd5),
        .ERRORS(control[7:0]), .PASS(control[8]), .CAL_DONE(control[9]), .CODE(control[13:10]));

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value, input int width);
        int count = 0;
        for (int position = 0; position < width; position++)
            if (value[position] !== 1'b0 && value[position] !== 1'b1)
                count++;
        return count;
    endfunction

    // CAL_DONE and CODE of every variant
    function automatic logic [OUTPUT_BITS-1:0] controller_bits(input logic [OUTPUT_BITS-1:0] value);
        logic [OUTPUT_BITS-1:0] bits = '0;
        for (int index = 0; index < VARIANTS; index++)
            bits[WIDTH * index +: 5] = value[WIDTH * index + 9 +: 5];
        return bits;
    endfunction

    int unknowns = 0;
    int checks = 0;
    int control_checks = 0;
    int finished = 0;
    int self_failures = 0;

    task automatic self_check(input string what, input int expected, input int got);
        if (got != expected) begin
            self_failures++;
            $display("FAIL reset test self-check: %s expected %0d got %0d", what, expected, got);
        end
    endtask

    task automatic check_all();
        unknowns += unknown_bits(outputs, OUTPUT_BITS);
        control_checks += unknown_bits(control, WIDTH) == WIDTH;
        checks++;
    endtask

    initial begin
        // counting
        self_check("unknowns in a known word", 0, unknown_bits('0, OUTPUT_BITS));
        self_check("unknowns in one x and one z", 2, unknown_bits({{OUTPUT_BITS-9{1'b1}}, 9'b0_0x10_z001}, OUTPUT_BITS));
        self_check("unknowns in an all-x word", OUTPUT_BITS, unknown_bits('x, OUTPUT_BITS));
        self_check("controller bits of an all-x word", 5 * VARIANTS, unknown_bits(controller_bits('x), OUTPUT_BITS));

        // power-up
        #0.5;
        cal = '0;
        #0.5;
        cal[1] = 1'b1;
        #0.5;
        unknowns += unknown_bits(controller_bits(outputs), OUTPUT_BITS);
        control_checks += unknown_bits(control, WIDTH) == WIDTH;
        checks++;

        // every rising edge once the first falling edge has reset the checker
        @(negedge CLK);
        repeat (RESET_CYCLES) begin
            @(posedge CLK);
            check_all();
        end

        #25;
        RST_N = 1'b1;

        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge CLK);
            check_all();
            if (cycle == CAL_CYCLE) begin
                #17;
                cal[2] = 1'b1;
            end
        end

        // every search ran to its end, whatever DATA did
        for (int index = 8; index < VARIANTS; index++)
            finished += outputs[WIDTH * index + 9] === 1'b1;

        self_check("checks made", 1 + RESET_CYCLES + RUN_CYCLES, checks);
        self_check("checks that see every output unknown in the logic that was never reset", checks, control_checks);
        self_check("searches finished with CAL high", VARIANTS - 8, finished);

        if (self_failures != 0)
            $fatal(1, "reset test self-check failed");
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
