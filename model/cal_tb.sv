`timescale 1ns / 1ps

module cal_tb #(
    parameter real time_step_ns = 0.5,
    parameter real cal_tone_hz = 74e6,
    parameter real amplitude_v = 0.02,
    parameter integer trim_code = -1,
    parameter integer first_search = 0,
    parameter integer searches = 1000,
    parameter integer lead_clocks = 6,
    parameter integer done_clocks = 40
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real TURN = TWO_PI * cal_tone_hz * time_step_ns * 1e-9;

    // golden-ratio steps spread the tone's phase against CLK evenly over the searches
    localparam real PHASE_STEP = 0.6180339887498949;

    logic clk = 1'b0;
    logic cal = 1'b0;
    logic [2:0] trim = (trim_code >= 0 && trim_code < 8) ? 3'(trim_code) : 3'bx;
    real vin = 0.0;
    real phase = 0.0;

    // calibration tone, peak differential, open circuit from 200 ohms a leg as in every bench
    always #(time_step_ns) begin
        phase = phase + TURN;
        if (phase > TWO_PI)
            phase = phase - TWO_PI;
        vin = amplitude_v * $sin(phase);
    end

    always #50 clk = ~clk;

    // the same search with the noise estimate on and off
    real noisy_baseband, clean_baseband;
    logic noisy_data, clean_data, noisy_done, clean_done, noisy_pass, clean_pass;
    logic [3:0] noisy_code, clean_code;
    logic [7:0] noisy_errors, clean_errors;

    ophfsk_model #(.time_step_ns(time_step_ns)) noisy (
        .vin(vin), .CLK(clk), .CODE(noisy_code), .baseband(noisy_baseband), .DATA(noisy_data));

    ophfsk_logic noisy_logic (
        .CLK(clk), .RST_N(1'b1), .TEST(1'b0), .DATA(noisy_data), .CAL(cal), .TRIM(trim),
        .ERRORS(noisy_errors), .PASS(noisy_pass), .CAL_DONE(noisy_done), .CODE(noisy_code));

    ophfsk_model #(.time_step_ns(time_step_ns)) clean (
        .vin(vin), .CLK(clk), .CODE(clean_code), .baseband(clean_baseband), .DATA(clean_data));

    ophfsk_logic clean_logic (
        .CLK(clk), .RST_N(1'b1), .TEST(1'b0), .DATA(clean_data), .CAL(cal), .TRIM(trim),
        .ERRORS(clean_errors), .PASS(clean_pass), .CAL_DONE(clean_done), .CODE(clean_code));

    // the corner's fitted values, and the noise of the noisy chain, written beside the build
    `include "model_parameters.svh"

    integer search, clocks;

    initial begin
        $display("cal_tone_hz = %.1f", cal_tone_hz);
        for (search = first_search; search < first_search + searches; search++) begin
            // own noise seed and tone phase for each search, so that any one can be run again alone
            noisy.seed = 1 + search;
            phase = TWO_PI * (search * PHASE_STEP - $floor(search * PHASE_STEP));

            // CAL low: the static code while the jump in phase settles
            repeat (lead_clocks) @(posedge clk);
            #20 cal = 1'b1;

            // CAL_DONE and CODE change on the falling edge
            clocks = 0;
            while (!(noisy_done === 1'b1 && clean_done === 1'b1) && clocks < done_clocks) begin
                @(negedge clk);
                #1 clocks = clocks + 1;
            end
            $display("search %0d found %0d clean %0d clocks %0d", search, noisy_code, clean_code, clocks);
            @(posedge clk) cal = 1'b0;
        end
        $display("searches = %0d", searches);
        $finish;
    end

endmodule
