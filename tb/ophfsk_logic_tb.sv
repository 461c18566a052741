`timescale 1ns / 1ps

module ophfsk_check_tb;

    localparam int SETTLE_BITS = 8;
    localparam int STREAM_LIMIT = 512;
    localparam int CYCLE_LIMIT = 2000;

    logic symbol = 1'b0;
    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic TEST = 1'b1;
    real vin;
    real baseband;
    logic DATA;
    logic [7:0] ERRORS;
    logic PASS;

    ophfsk_source #(.amplitude_v(0.01)) source (.symbol(symbol), .vin(vin));
    ophfsk_model model (.vin(vin), .CLK(CLK), .baseband(baseband), .DATA(DATA));
    ophfsk_check dut (.CLK(CLK), .RST_N(RST_N), .TEST(TEST), .DATA(DATA), .ERRORS(ERRORS), .PASS(PASS));

    // 10 MHz, rising 70 ns after each bit boundary
    initial begin
        #70;
        forever begin
            CLK = 1'b1;
            #50;
            CLK = 1'b0;
            #50;
        end
    end

    // results
    int failures = 0;
    int checks = 0;
    string case_name = "start";

    task automatic report(input string what, input string expected, input string got);
        failures++;
        $display("FAIL %s: %s expected %s got %s", case_name, what, expected, got);
    endtask

    task automatic summary();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    // channel check
    logic deciding;
    int sampled = 0;
    int misdelivered = 0;
    int steps = 0;

    always @(posedge CLK)
        deciding = symbol;

    // an unknown DATA makes the checker's mismatch unknown, which counts no error, so a
    // dead stream raises PASS unless it is caught here
    always @(negedge CLK) begin
        sampled++;
        if (DATA !== deciding)
            misdelivered++;
    end

    // time-out
    int cycles = 0;

    always @(posedge CLK) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            report("clock cycles", $sformatf("at most %0d", CYCLE_LIMIT), "more");
            summary();
            $finish;
        end
    end

    // stream
    logic stream [0:STREAM_LIMIT-1];
    int length = 0;
    int cursor = -1;
    int released = 0;

    task automatic load_prbs(input int offset, input int count);
        logic [6:0] state;
        logic next;
        state = 7'h7f;
        for (int index = -offset; index < count; index++) begin
            next = state[6] ^ state[5];
            state = {state[5:0], next};
            if (index >= 0)
                stream[index] = next;
        end
        length = count;
        cursor = -1;
    endtask

    task automatic load_held(input logic level, input int count);
        for (int index = 0; index < count; index++)
            stream[index] = level;
        length = count;
        cursor = -1;
    endtask

    task automatic invert_stream();
        for (int index = 0; index < length; index++)
            stream[index] = ~stream[index];
    endtask

    // a flip is placed on a known bit of the sequence, so the expected count holds
    task automatic flip(input int index, input logic sent);
        checks++;
        if (stream[index] !== sent)
            report($sformatf("sent bit %0d before its flip", index), $sformatf("%b", sent),
                   $sformatf("%b", stream[index]));
        stream[index] = ~stream[index];
    endtask

    // controls change 50 ns into a bit, after the checker's falling edge at 20 ns and before
    // the slicer's rising edge at 70 ns. outputs are read at 30 ns, once the previous bit
    // has been sampled.
    task automatic drive(input logic reset_level, input logic test_level);
        #20;
        RST_N = reset_level;
        TEST = test_level;
        #1;
    endtask

    task automatic finish_bit();
        #49;
        cursor++;
        steps++;
        if (cursor > length)
            report("stream length", $sformatf("at least %0d bits", cursor), $sformatf("%0d", length));
        symbol = cursor < length ? stream[cursor] : 1'b0;
        #30;
    endtask

    task automatic step(input logic reset_level, input logic test_level);
        drive(reset_level, test_level);
        finish_bit();
    endtask

    function automatic int last_bit();
        return cursor - 1 - released;
    endfunction

    task automatic run_to(input int bit_index);
        while (last_bit() < bit_index)
            step(RST_N, TEST);
    endtask

    // checks
    task automatic check_errors(input int expected);
        checks++;
        if (ERRORS !== 8'(expected))
            report($sformatf("ERRORS after bit %0d", last_bit()), $sformatf("%0d", expected), $sformatf("%0d", ERRORS));
    endtask

    task automatic check_pass(input logic expected);
        checks++;
        if (PASS !== expected)
            report($sformatf("PASS after bit %0d", last_bit()), $sformatf("%b", expected), $sformatf("%b", PASS));
    endtask

    task automatic check_outputs(input int errors, input logic pass);
        check_errors(errors);
        check_pass(pass);
    endtask

    task automatic check_at_once(input string what, input int errors, input logic pass);
        checks++;
        if (ERRORS !== 8'(errors) || PASS !== pass)
            report($sformatf("ERRORS, PASS as %s", what), $sformatf("%0d, %b", errors, pass),
                   $sformatf("%0d, %b", ERRORS, PASS));
    endtask

    task automatic check_pass_at_once(input string what);
        checks++;
        if (PASS !== 1'b0)
            report($sformatf("PASS as %s", what), "0", $sformatf("%b", PASS));
    endtask

    // cases
    int sampled_before;
    int misdelivered_before;
    int steps_before;

    task automatic begin_case(input string name);
        case_name = name;
        sampled_before = sampled;
        misdelivered_before = misdelivered;
        steps_before = steps;
    endtask

    task automatic end_case();
        checks++;
        if (sampled - sampled_before != steps - steps_before || misdelivered != misdelivered_before)
            report("bits delivered as sent", $sformatf("%0d of %0d", steps - steps_before, steps - steps_before),
                   $sformatf("%0d of %0d", sampled - sampled_before - misdelivered + misdelivered_before,
                             steps - steps_before));
    endtask

    // the reset falls during the last bit of the previous stream
    task automatic hold_reset();
        step(1'b0, 1'b1);
        check_at_once("RST_N is low", 0, 1'b0);
        repeat (SETTLE_BITS)
            step(1'b0, 1'b1);
    endtask

    // the bit on the line when RST_N or TEST rises is the first fill bit, bit 0
    task automatic release_checker();
        released = cursor;
        step(1'b1, 1'b1);
    endtask

    task automatic restart();
        hold_reset();
        release_checker();
    endtask

    task automatic expect_after(input int bit_index, input int errors, input logic pass);
        run_to(bit_index);
        check_outputs(errors, pass);
    endtask

    initial begin
        #30;

        begin_case("clean");
        load_prbs(0, SETTLE_BITS + 71);
        restart();
        expect_after(6, 0, 1'b0);
        expect_after(53, 0, 1'b0);
        expect_after(54, 0, 1'b1);
        expect_after(70, 0, 1'b1);
        end_case();

        // errors at 27, 33, 34 and at 66, 72, 73
        begin_case("corrupted");
        load_prbs(0, SETTLE_BITS + 74);
        flip(SETTLE_BITS + 27, 1'b0);
        flip(SETTLE_BITS + 66, 1'b0);
        restart();
        expect_after(34, 3, 1'b0);
        expect_after(54, 3, 1'b0);
        expect_after(73, 6, 1'b0);
        end_case();

        // errors at 60, 66, 67, then 48 clean compares to bit 115
        begin_case("flip after PASS");
        load_prbs(0, SETTLE_BITS + 120);
        flip(SETTLE_BITS + 60, 1'b0);
        restart();
        expect_after(59, 0, 1'b1);
        expect_after(60, 1, 1'b0);
        expect_after(67, 3, 1'b0);
        expect_after(115, 3, 1'b0);
        expect_after(119, 3, 1'b0);
        end_case();

        // the register holds seven zeros at every compare
        begin_case("held low");
        load_held(1'b0, SETTLE_BITS + 71);
        restart();
        expect_after(7, 1, 1'b0);
        expect_after(70, 64, 1'b0);
        end_case();

        // every prediction is 0 and every bit is 1, and 262 compares saturate the count
        begin_case("held high");
        load_held(1'b1, SETTLE_BITS + 269);
        restart();
        expect_after(7, 1, 1'b0);
        expect_after(260, 254, 1'b0);
        expect_after(261, 255, 1'b0);
        expect_after(268, 255, 1'b0);
        end_case();

        // follows the saturated count of the previous case
        begin_case("restart after reset");
        load_prbs(0, SETTLE_BITS + 71);
        restart();
        expect_after(54, 0, 1'b1);
        expect_after(70, 0, 1'b1);
        end_case();

        // the xor of two inverted bits is the bit itself, so every compare fails
        begin_case("inverted");
        load_prbs(0, SETTLE_BITS + 71);
        invert_stream();
        restart();
        expect_after(7, 1, 1'b0);
        expect_after(70, 64, 1'b0);
        end_case();

        // bit 0 only enters the prediction at bit 7
        begin_case("first fill bit flipped");
        load_prbs(0, SETTLE_BITS + 71);
        flip(SETTLE_BITS + 0, 1'b0);
        restart();
        expect_after(7, 1, 1'b0);
        expect_after(70, 1, 1'b0);
        end_case();

        // errors at 12 and 13
        begin_case("last fill bit flipped");
        load_prbs(0, SETTLE_BITS + 71);
        flip(SETTLE_BITS + 6, 1'b0);
        restart();
        expect_after(11, 0, 1'b0);
        expect_after(13, 2, 1'b0);
        expect_after(70, 2, 1'b0);
        end_case();

        // errors at 7, 13, 14
        begin_case("first compare flipped");
        load_prbs(0, SETTLE_BITS + 71);
        flip(SETTLE_BITS + 7, 1'b0);
        restart();
        expect_after(7, 1, 1'b0);
        expect_after(14, 3, 1'b0);
        expect_after(70, 3, 1'b0);
        end_case();

        // errors at 30, 36, 37
        begin_case("one flip mid-stream");
        load_prbs(0, SETTLE_BITS + 71);
        flip(SETTLE_BITS + 30, 1'b0);
        restart();
        expect_after(29, 0, 1'b0);
        expect_after(37, 3, 1'b0);
        expect_after(70, 3, 1'b0);
        end_case();

        // bits 19 to 24 are the run of six zeros and bit 25 is the 1 after it. clearing that 1
        // empties the register for the compares at 26 to 30, and each of them counts too,
        // so this flip costs 8 errors (25 to 32) and not 3.
        begin_case("flip at the end of the zero run");
        load_prbs(100, SETTLE_BITS + 71);
        flip(SETTLE_BITS + 25, 1'b1);
        restart();
        expect_after(24, 0, 1'b0);
        expect_after(32, 8, 1'b0);
        expect_after(70, 8, 1'b0);
        end_case();

        // TEST restarts the checker at stream bits 69 and 92, errors at 10, 16, 17 of the second run
        begin_case("TEST falling");
        load_prbs(0, 150);
        flip(69 + 10, 1'b0);
        restart();
        expect_after(57, 0, 1'b1);
        drive(1'b1, 1'b0);
        check_pass_at_once("TEST falls after PASS");
        finish_bit();
        check_outputs(0, 1'b0);
        step(1'b1, 1'b0);
        step(1'b1, 1'b0);
        check_outputs(0, 1'b0);
        release_checker();
        expect_after(9, 0, 1'b0);
        expect_after(17, 3, 1'b0);
        run_to(19);
        drive(1'b1, 1'b0);
        check_pass_at_once("TEST falls after errors");
        finish_bit();
        check_outputs(0, 1'b0);
        step(1'b1, 1'b0);
        step(1'b1, 1'b0);
        release_checker();
        expect_after(53, 0, 1'b0);
        expect_after(54, 0, 1'b1);
        expect_after(56, 0, 1'b1);
        end_case();

        // the same with RST_N, which clears at once
        begin_case("RST_N falling");
        load_prbs(0, 150);
        flip(69 + 10, 1'b0);
        restart();
        expect_after(57, 0, 1'b1);
        drive(1'b0, 1'b1);
        check_at_once("RST_N falls after PASS", 0, 1'b0);
        finish_bit();
        step(1'b0, 1'b1);
        step(1'b0, 1'b1);
        check_outputs(0, 1'b0);
        release_checker();
        expect_after(9, 0, 1'b0);
        expect_after(17, 3, 1'b0);
        run_to(19);
        drive(1'b0, 1'b1);
        check_at_once("RST_N falls after errors", 0, 1'b0);
        finish_bit();
        step(1'b0, 1'b1);
        step(1'b0, 1'b1);
        release_checker();
        expect_after(53, 0, 1'b0);
        expect_after(54, 0, 1'b1);
        expect_after(56, 0, 1'b1);
        end_case();

        summary();
        $finish;
    end

endmodule
