`timescale 1ns / 1ps

module ophfsk_logic_tb #(
    // untyped, because Icarus 13 fails on a string parameter that -P overrides
    parameter corner = "typical",
    parameter real cal_tone_hz = 74e6
);

    localparam int SETTLE_BITS = 8;
    localparam int STREAM_LIMIT = 512;
    localparam int CYCLE_LIMIT = 4000;

    // the controller's step: two settling clocks, then five decisions and a majority of three
    localparam int SETTLE_CLOCKS = 2;
    localparam int DECISIONS = 5;
    localparam int STEP_CLOCKS = SETTLE_CLOCKS + DECISIONS;
    localparam int SEARCH_CLOCKS = 32;
    localparam int EDGE_LIMIT = 48;
    localparam int HOLD_CLOCKS = 16;

    // the reference's reading of each code
    localparam int SWEEP_SETTLE_CLOCKS = 6;
    localparam int SWEEP_READS = 5;

    localparam int FSK = 0;
    localparam int TONE = 1;
    localparam int OUTSIDE = 2;
    localparam real BELOW_HZ = 40e6;
    localparam real ABOVE_HZ = 160e6;

    logic symbol = 1'b0;
    logic outside_symbol = 1'b0;
    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic TEST = 1'b1;
    logic CAL = 1'b0;
    logic [2:0] TRIM;
    int source = FSK;
    real fsk_vin, tone_vin, outside_vin, vin;
    real baseband;
    logic DATA;
    logic [7:0] ERRORS;
    logic PASS;
    logic CAL_DONE;
    logic [3:0] CODE;

    ophfsk_source #(.amplitude_v(0.01)) fsk_source (.symbol(symbol), .vin(fsk_vin));
    ophfsk_source #(.amplitude_v(0.02), .zero_hz(cal_tone_hz)) tone_source (.symbol(1'b0), .vin(tone_vin));

    // far enough outside the trim range that every code reads the same at the typical fit
    ophfsk_source #(
        .amplitude_v(0.02), .zero_hz(BELOW_HZ), .one_hz(ABOVE_HZ)
    ) outside_source (.symbol(outside_symbol), .vin(outside_vin));

    always @*
        vin = source == TONE ? tone_vin : source == OUTSIDE ? outside_vin : fsk_vin;

    // the reference is a second model at the same fit whose code the bench sets
    logic [3:0] reference_code = 4'd0;
    real reference_baseband;
    logic reference_data;

    if (corner == "slow") begin : fit
        ophfsk_model #(
            `include "slow.svh"
        ) model (.vin(vin), .CLK(CLK), .CODE(CODE), .baseband(baseband), .DATA(DATA));
        ophfsk_model #(
            `include "slow.svh"
        ) reference (
            .vin(vin), .CLK(CLK), .CODE(reference_code), .baseband(reference_baseband), .DATA(reference_data));
    end else if (corner == "fast") begin : fit
        ophfsk_model #(
            `include "fast.svh"
        ) model (.vin(vin), .CLK(CLK), .CODE(CODE), .baseband(baseband), .DATA(DATA));
        ophfsk_model #(
            `include "fast.svh"
        ) reference (
            .vin(vin), .CLK(CLK), .CODE(reference_code), .baseband(reference_baseband), .DATA(reference_data));
    end else begin : fit
        ophfsk_model #(
            `include "typical.svh"
        ) model (.vin(vin), .CLK(CLK), .CODE(CODE), .baseband(baseband), .DATA(DATA));
        ophfsk_model #(
            `include "typical.svh"
        ) reference (
            .vin(vin), .CLK(CLK), .CODE(reference_code), .baseband(reference_baseband), .DATA(reference_data));
    end

    ophfsk_logic dut (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .DATA(DATA), .CAL(CAL), .TRIM(TRIM),
        .ERRORS(ERRORS), .PASS(PASS), .CAL_DONE(CAL_DONE), .CODE(CODE));

    // a second controller takes its decisions from the bench, because the model's are unanimous
    logic directed_cal = 1'b0;
    logic directed_data = 1'b0;
    logic directed_done;
    logic [3:0] directed_code;

    ophfsk_logic directed (
        .CLK(CLK), .RST_N(1'b1), .TEST(1'b0), .DATA(directed_data), .CAL(directed_cal), .TRIM(3'd0),
        .ERRORS(), .PASS(), .CAL_DONE(directed_done), .CODE(directed_code));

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
        if (source == FSK) begin
            sampled++;
            if (DATA !== deciding)
                misdelivered++;
        end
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

    task automatic checker_cases();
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
    endtask

    // fit
    real lag80 [16];
    int nearest_code;
    logic [2:0] static_trim;

    task automatic read_fit();
        lag80 = '{
            fit.model.lattice_lag80_code0_deg, fit.model.lattice_lag80_code1_deg,
            fit.model.lattice_lag80_code2_deg, fit.model.lattice_lag80_code3_deg,
            fit.model.lattice_lag80_code4_deg, fit.model.lattice_lag80_code5_deg,
            fit.model.lattice_lag80_code6_deg, fit.model.lattice_lag80_code7_deg,
            fit.model.lattice_lag80_code8_deg, fit.model.lattice_lag80_code9_deg,
            fit.model.lattice_lag80_code10_deg, fit.model.lattice_lag80_code11_deg,
            fit.model.lattice_lag80_code12_deg, fit.model.lattice_lag80_code13_deg,
            fit.model.lattice_lag80_code14_deg, fit.model.lattice_lag80_code15_deg};

        // static operation has the half bit off, so only even codes are open to TRIM
        nearest_code = 0;
        static_trim = 3'd0;
        for (int code = 1; code < 16; code++) begin
            if ($abs(lag80[code] - 90.0) < $abs(lag80[nearest_code] - 90.0))
                nearest_code = code;
            if (code % 2 == 0 && $abs(lag80[code] - 90.0) < $abs(lag80[2 * static_trim] - 90.0))
                static_trim = 3'(code / 2);
        end
    endtask

    // control times
    // controls change 30 ns after a falling edge, as in the checker's steps, and the outputs
    // are read 1 ns after a falling edge or a control change.
    task automatic to_control_time();
        @(negedge CLK);
        #30;
    endtask

    task automatic to_step_time();
        @(negedge CLK);
        #10;
    endtask

    // controller outputs
    int output_events = 0;

    always @(CODE or CAL_DONE)
        output_events++;

    task automatic check_controller(input string what, input logic [3:0] code, input logic done);
        checks++;
        if (CODE !== code || CAL_DONE !== done)
            report($sformatf("CODE, CAL_DONE %s", what), $sformatf("%0d, %b", code, done),
                   $sformatf("%0d, %b", CODE, CAL_DONE));
    endtask

    // reference
    logic [15:0] decisions;
    logic [15:0] marginal;
    int expected_code;

    // the reference reads each code at the present input, and the search must end on the
    // largest code that reads 0, or on code 0 when none does. A code whose reads differ is
    // marginal, because the 2f ripple spans the threshold there, and the search may take it
    // either way.
    task automatic sweep_reference(input string what);
        int ones;
        int unknowns;
        int rises;
        string row;

        unknowns = 0;
        row = "";
        for (int code = 0; code < 16; code++) begin
            reference_code = 4'(code);
            repeat (SWEEP_SETTLE_CLOCKS)
                @(negedge CLK);
            ones = 0;
            repeat (SWEEP_READS) begin
                @(negedge CLK);
                if (reference_data === 1'b1)
                    ones++;
                else if (reference_data !== 1'b0)
                    unknowns++;
            end
            decisions[code] = ones > SWEEP_READS / 2;
            marginal[code] = ones != 0 && ones != SWEEP_READS;
            if (marginal[code])
                row = {row, decisions[code] ? "M" : "m"};
            else
                row = {row, decisions[code] ? "1" : "0"};
        end

        expected_code = 0;
        rises = 0;
        for (int code = 0; code < 16; code++) begin
            if (!decisions[code])
                expected_code = code;
            if (code > 0 && decisions[code] != decisions[code - 1])
                rises++;
        end

        // m and M are marginal codes that read 0 and 1 by majority
        $display("reference %s %s: codes 0 to 15 read %s", corner, what, row);
        checks++;
        if (unknowns != 0)
            report($sformatf("unknown reference decisions %s", what), "0", $sformatf("%0d", unknowns));
        checks++;
        if (rises > 1 || (rises == 1 && decisions[0]))
            report($sformatf("reference decisions %s in code order", what), "0s then 1s", row);
    endtask

    // search on the model
    logic [3:0] edge_codes [EDGE_LIMIT];
    int search_clocks;
    logic [3:0] found_code;
    logic pass_seen;

    // CAL rises at a control time and every falling edge up to CAL_DONE is counted
    task automatic search_edges();
        search_clocks = 0;
        pass_seen = 1'b0;
        CAL = 1'b1;
        while (CAL_DONE !== 1'b1 && search_clocks < EDGE_LIMIT) begin
            @(negedge CLK);
            #1;
            edge_codes[search_clocks] = CODE;
            pass_seen |= PASS !== 1'b0;
            search_clocks++;
        end
        found_code = CODE;
    endtask

    // runs of CODE, as sampled and as one reading of the codes gives them
    logic [3:0] got_values [8];
    int got_lengths [8];
    int got_runs;
    logic [3:0] want_values [6];
    int want_lengths [6];
    logic want_at_least [6];
    int want_runs;
    logic [3:0] want_code;

    task automatic sampled_runs();
        int index;
        int length;

        got_runs = 0;
        index = 0;
        while (index < search_clocks && got_runs < 8) begin
            length = 1;
            while (index + length < search_clocks && edge_codes[index + length] === edge_codes[index])
                length++;
            got_values[got_runs] = edge_codes[index];
            got_lengths[got_runs] = length;
            got_runs++;
            index += length;
        end
        if (index != search_clocks)
            got_runs = 0;
    endtask

    // the start code holds over the synchroniser's two edges at least, each trial shows for
    // exactly one step, and the found code shows on the edge that raises CAL_DONE. neighbours
    // with the same code make one run.
    task automatic wanted_runs(input logic [3:0] start_code, input logic [15:0] reading);
        logic [3:0] values [6];
        int lengths [6];
        logic at_least [6];
        logic [3:0] trial;

        values[0] = start_code;
        lengths[0] = 2;
        at_least[0] = 1'b1;
        want_code = 4'd0;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            trial = want_code | (4'b1000 >> bit_index);
            values[bit_index + 1] = trial;
            lengths[bit_index + 1] = STEP_CLOCKS;
            at_least[bit_index + 1] = 1'b0;
            if (!reading[trial])
                want_code = trial;
        end
        values[5] = want_code;
        lengths[5] = 1;
        at_least[5] = 1'b0;

        want_runs = 0;
        for (int entry = 0; entry < 6; entry++) begin
            if (want_runs > 0 && values[entry] == want_values[want_runs - 1]) begin
                want_lengths[want_runs - 1] += lengths[entry];
                want_at_least[want_runs - 1] |= at_least[entry];
            end else begin
                want_values[want_runs] = values[entry];
                want_lengths[want_runs] = lengths[entry];
                want_at_least[want_runs] = at_least[entry];
                want_runs++;
            end
        end
    endtask

    function automatic logic runs_match();
        if (got_runs != want_runs)
            return 1'b0;
        for (int entry = 0; entry < want_runs; entry++)
            if (got_values[entry] !== want_values[entry]
                    || (want_at_least[entry] ? got_lengths[entry] < want_lengths[entry]
                                             : got_lengths[entry] != want_lengths[entry]))
                return 1'b0;
        return 1'b1;
    endfunction

    // a whole search from a control time, with every check on its result
    task automatic search(input string what);
        logic [3:0] start_code;
        int marginal_codes [5];
        int marginal_count;
        logic [15:0] reading;
        logic matched;
        string expected_text;
        string got_text;

        start_code = {TRIM, 1'b0};
        search_edges();

        checks++;
        if (CAL_DONE !== 1'b1)
            report("falling edges from CAL to CAL_DONE", $sformatf("at most %0d", SEARCH_CLOCKS),
                   $sformatf("more than %0d", search_clocks));
        else if (search_clocks > SEARCH_CLOCKS)
            report("falling edges from CAL to CAL_DONE", $sformatf("at most %0d", SEARCH_CLOCKS),
                   $sformatf("%0d", search_clocks));

        // every reading of the marginal codes is tried, the majority's first
        marginal_count = 0;
        for (int code = 0; code < 16; code++)
            if (marginal[code] && marginal_count < 5)
                marginal_codes[marginal_count++] = code;
        checks++;
        if (marginal_count > 4)
            report("marginal codes", "at most 4", $sformatf("%0d", marginal_count));

        sampled_runs();
        matched = 1'b0;
        for (int choice = 0; choice < 1 << marginal_count && !matched; choice++) begin
            reading = decisions;
            for (int entry = 0; entry < marginal_count; entry++)
                if (choice[entry])
                    reading[marginal_codes[entry]] = ~reading[marginal_codes[entry]];
            wanted_runs(start_code, reading);
            matched = runs_match();
        end

        checks++;
        if (!matched) begin
            wanted_runs(start_code, decisions);
            expected_text = "";
            for (int entry = 0; entry < want_runs; entry++)
                if (want_at_least[entry])
                    expected_text = {expected_text, $sformatf(" %0d for at least %0d", want_values[entry], want_lengths[entry])};
                else
                    expected_text = {expected_text, $sformatf(" %0d for %0d", want_values[entry], want_lengths[entry])};
            got_text = "";
            for (int entry = 0; entry < got_runs; entry++)
                got_text = {got_text, $sformatf(" %0d for %0d", got_values[entry], got_lengths[entry])};
            report("CODE on the falling edges from CAL to CAL_DONE", expected_text, got_text);
        end

        checks++;
        if (found_code !== want_code)
            report("found code", $sformatf("%0d", want_code), $sformatf("%0d", found_code));

        if ($isunknown(found_code))
            $display("search %s %s: found code unknown, expected %0d, nearest at 80 MHz %0d", corner, what,
                     expected_code, nearest_code);
        else
            $display("search %s %s: found code %0d (%.2f deg at 80 MHz), expected %0d, nearest at 80 MHz %0d (%.2f deg), %0d clocks from CAL to CAL_DONE",
                     corner, what, found_code, lag80[found_code], matched ? want_code : expected_code,
                     nearest_code, lag80[nearest_code], search_clocks);
    endtask

    // the found code and CAL_DONE hold while CAL stays high
    task automatic check_hold(input int clocks);
        int events;

        events = output_events;
        repeat (clocks) begin
            @(negedge CLK);
            #1;
            pass_seen |= PASS !== 1'b0;
        end
        checks++;
        if (output_events != events || CODE !== found_code || CAL_DONE !== 1'b1)
            report($sformatf("CODE, CAL_DONE held for %0d clocks", clocks),
                   $sformatf("%0d, 1 with no change", found_code),
                   $sformatf("%0d, %b after %0d changes", CODE, CAL_DONE, output_events - events));
    endtask

    task automatic drop_cal(input string what);
        CAL = 1'b0;
        #1;
        check_controller($sformatf("at once as CAL falls %s", what), {TRIM, 1'b0}, 1'b0);
    endtask

    // RST_N low for two clocks in every five and TEST flipped every third clock, at control times
    task automatic toggle_controls(input int clocks, input logic with_trim);
        for (int clock = 0; clock < clocks; clock++) begin
            to_control_time();
            RST_N = clock % 5 < 3;
            if (clock % 3 == 0)
                TEST = ~TEST;
            if (with_trim)
                TRIM = TRIM + 3'd3;
            #1;
        end
        to_control_time();
        RST_N = 1'b1;
        TEST = 1'b1;
    endtask

    // controller fed from the bench
    // seven decisions a step, from the MSB: the first two are skipped and a majority of the
    // five that follow clears the bit. each decision is driven 5 ns after a rising edge, as
    // the slicer does, starting with the rising edge after the first trial shows.
    task automatic directed_search(input string name, input logic [4 * STEP_CLOCKS - 1:0] pattern);
        logic [3:0] prefix;
        logic [3:0] trial;
        int ones;
        int clocks;
        logic decision;

        case_name = name;
        to_control_time();
        directed_cal = 1'b1;
        clocks = 0;
        while (directed_code !== 4'b1000 && clocks < SEARCH_CLOCKS) begin
            @(negedge CLK);
            #1;
            clocks++;
        end

        prefix = 4'd0;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            trial = prefix | (4'b1000 >> bit_index);
            checks++;
            if (directed_code !== trial || directed_done !== 1'b0)
                report($sformatf("CODE, CAL_DONE for bit %0d", 3 - bit_index), $sformatf("%0d, 0", trial),
                       $sformatf("%0d, %b", directed_code, directed_done));
            ones = 0;
            for (int clock = 0; clock < STEP_CLOCKS; clock++) begin
                @(posedge CLK);
                #5;
                decision = pattern[4 * STEP_CLOCKS - 1 - STEP_CLOCKS * bit_index - clock];
                directed_data = decision;
                if (clock >= SETTLE_CLOCKS && decision)
                    ones++;
            end
            if (ones <= DECISIONS / 2)
                prefix = trial;
            @(negedge CLK);
            #1;
        end

        checks++;
        if (directed_code !== prefix || directed_done !== 1'b1)
            report("CODE, CAL_DONE after the search", $sformatf("%0d, 1", prefix),
                   $sformatf("%0d, %b", directed_code, directed_done));
        to_control_time();
        directed_cal = 1'b0;
        directed_data = 1'b0;
    endtask

    // calibration at the corner
    task automatic corner_search();
        source = TONE;
        case_name = "reference at the tone";
        sweep_reference($sformatf("at %.1f MHz", cal_tone_hz / 1e6));

        case_name = "search at the tone";
        to_control_time();
        search("at the tone");
        check_hold(HOLD_CLOCKS);
        to_control_time();
        drop_cal("after the search");
        repeat (3)
            @(negedge CLK);
        #1;
        check_controller("with CAL low after the search", {TRIM, 1'b0}, 1'b0);
    endtask

    task automatic calibration_cases();
        int events;

        // the first two trials always differ, so CODE has moved by the drop
        case_name = "CAL falling mid-search";
        to_control_time();
        events = output_events;
        CAL = 1'b1;
        repeat (15)
            @(negedge CLK);
        #30;
        checks++;
        if (output_events == events || CAL_DONE !== 1'b0)
            report("CODE moved and CAL_DONE low before the drop", "1 or more changes, 0",
                   $sformatf("%0d changes, %b", output_events - events, CAL_DONE));
        drop_cal("mid-search");
        repeat (3)
            @(negedge CLK);
        #1;
        check_controller("with CAL low after the drop", {TRIM, 1'b0}, 1'b0);
        to_control_time();
        search("after CAL fell mid-search");
        to_control_time();
        drop_cal("after the second search");

        case_name = "RST_N and TEST during a search";
        to_control_time();
        fork
            search("with RST_N and TEST toggled");
            toggle_controls(SEARCH_CLOCKS - 8, 1'b0);
        join

        // TRIM moves too, and CODE only takes it once CAL falls
        case_name = "RST_N, TEST and TRIM after a search";
        events = output_events;
        toggle_controls(HOLD_CLOCKS, 1'b1);
        #1;
        checks++;
        if (output_events != events || CODE !== found_code || CAL_DONE !== 1'b1)
            report("CODE, CAL_DONE held", $sformatf("%0d, 1 with no change", found_code),
                   $sformatf("%0d, %b after %0d changes", CODE, CAL_DONE, output_events - events));
        to_control_time();
        drop_cal("after the toggles");
        TRIM = static_trim;
        #1;
        check_controller("as TRIM returns", {TRIM, 1'b0}, 1'b0);

        // a steady tone fails every compare, so PASS must stay low
        case_name = "CAL with TEST high";
        RST_N = 1'b1;
        TEST = 1'b1;
        to_control_time();
        search("with TEST high");
        check_hold(HOLD_CLOCKS);
        checks++;
        if (pass_seen)
            report("PASS during the tone", "0", "1");

        // the tester's order: CAL, then the checker's sequence on the found code with CAL high
        events = output_events;
        source = FSK;
        load_prbs(0, SETTLE_BITS + 73);
        to_step_time();
        step(1'b0, 1'b1);
        step(1'b0, 1'b1);
        begin_case("checker after a search");
        restart();
        expect_after(53, 0, 1'b0);
        expect_after(54, 0, 1'b1);
        expect_after(70, 0, 1'b1);
        end_case();
        checks++;
        if (output_events != events || CODE !== found_code || CAL_DONE !== 1'b1)
            report("CODE, CAL_DONE held through the checker's sequence", $sformatf("%0d, 1 with no change", found_code),
                   $sformatf("%0d, %b after %0d changes", CODE, CAL_DONE, output_events - events));
        to_control_time();
        drop_cal("after the checker's sequence");

        // outside the trim range every code reads the same
        for (int side = 0; side < 2; side++) begin
            case_name = side == 0 ? "tone below the trim range" : "tone above the trim range";
            source = OUTSIDE;
            outside_symbol = side == 1;
            sweep_reference($sformatf("at %.0f MHz", (side == 0 ? BELOW_HZ : ABOVE_HZ) / 1e6));
            to_control_time();
            search($sformatf("at %.0f MHz", (side == 0 ? BELOW_HZ : ABOVE_HZ) / 1e6));
            checks++;
            if (found_code !== 4'd0 && found_code !== 4'd15)
                report("found code outside the trim range", "0 or 15", $sformatf("%0d", found_code));
            to_control_time();
            drop_cal("after the search");
        end
        source = FSK;

        // each step's first two decisions oppose the vote, and the last decision tips it
        directed_search("majority, code 10", {7'b11_11000, 7'b00_00111, 7'b11_01010, 7'b00_10101});
        directed_search("majority, code 5", {7'b00_01101, 7'b11_10010, 7'b00_11001, 7'b11_00110});
    endtask

    initial begin
        if (corner != "typical" && corner != "slow" && corner != "fast")
            $fatal(1, "no fit for corner %s", corner);
        read_fit();
        TRIM = static_trim;
        $display("fit %s: TRIM %0d for static operation (code %0d, %.2f deg at 80 MHz), nearest code %0d (%.2f deg)",
                 corner, static_trim, 2 * static_trim, lag80[2 * static_trim], nearest_code, lag80[nearest_code]);

        // power-up with CAL low, before any clock edge
        case_name = "power-up with CAL low";
        #1;
        check_controller("at power-up", {TRIM, 1'b0}, 1'b0);
        TRIM = ~static_trim;
        #1;
        check_controller("after a TRIM change", {TRIM, 1'b0}, 1'b0);
        TRIM = static_trim;
        #1;
        check_controller("after TRIM returns", {TRIM, 1'b0}, 1'b0);
        #27;

        if (corner == "typical")
            checker_cases();

        corner_search();

        if (corner == "typical")
            calibration_cases();

        summary();
        $finish;
    end

endmodule
