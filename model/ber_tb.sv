`timescale 1ns / 1ps

module ber_tb #(
    parameter real time_step_ns = 0.5,
    parameter real amplitude_v = 0.01,
    parameter integer bit_count = 10000,
    parameter integer settle_bits = 20,
    parameter integer prbs_seed = 1,
    parameter integer trim_code = -1
);

    logic symbol = 1'b0;
    logic clk = 1'b0;
    logic data;
    real vin, baseband;

    ophfsk_source #(.time_step_ns(time_step_ns), .amplitude_v(amplitude_v)) source (.symbol(symbol), .vin(vin));

    // the static code with the half bit off; a code left unset reaches the model as unknown
    logic [3:0] code = (trim_code >= 0 && trim_code < 8) ? 4'(2 * trim_code) : 4'bx;

    ophfsk_model #(.time_step_ns(time_step_ns)) dut (
        .vin(vin), .CLK(clk), .CODE(code), .baseband(baseband), .DATA(data));

    // the corner's fitted values and noise, written beside the build
    `include "model_parameters.svh"

    // prbs15, x^15 + x^14 + 1, one bit each 100 ns
    logic [14:0] state = prbs_seed[14:0];
    always begin
        symbol = state[14] ^ state[13];
        state = {state[13:0], state[14] ^ state[13]};
        #100;
    end

    // clock rises 70 ns into each bit; DATA is compared on the falling edge, as the checker does
    initial begin
        #70;
        forever begin
            clk = 1'b1;
            #50 clk = 1'b0;
            #50;
        end
    end

    logic decided;
    integer decisions = 0, errors = 0, compared = 0;

    always @(posedge clk) decided <= symbol;

    always @(negedge clk) begin
        decisions = decisions + 1;
        if (decisions > settle_bits) begin
            compared = compared + 1;
            if (data !== decided)
                errors = errors + 1;
        end
        if (compared == bit_count) begin
            $display("errors = %0d", errors);
            $display("bits = %0d", compared);
            $finish;
        end
    end

endmodule
