`timescale 1ns / 1ps

module step_tb #(
    parameter real time_step_ns = 0.25,
    parameter real amplitude_v = 0.02,
    parameter real zero_hz = 60e6,
    parameter real one_hz = 100e6,
    parameter real hold_ns = 1500.0,
    parameter real window_ns = 400.0,
    parameter integer trim_code = -1
);

    logic symbol = 1'b0;
    logic clk = 1'b0;
    logic data;
    real vin, baseband;

    ophfsk_source #(
        .time_step_ns(time_step_ns), .amplitude_v(amplitude_v), .zero_hz(zero_hz), .one_hz(one_hz)
    ) source (.symbol(symbol), .vin(vin));

    // the static code with the half bit off; a code left unset reaches the model as unknown
    logic [3:0] code = (trim_code >= 0 && trim_code < 8) ? 4'(2 * trim_code) : 4'bx;

    ophfsk_model #(.time_step_ns(time_step_ns)) dut (
        .vin(vin), .CLK(clk), .CODE(code), .baseband(baseband), .DATA(data));

    // the corner's fitted values, written beside the build
    `include "model_parameters.svh"

    always #50 clk = ~clk;

    // window averages of the baseband, sampled once a model step
    real zero_sum = 0.0, one_sum = 0.0;
    integer zero_count = 0, one_count = 0;

    always #(time_step_ns) begin
        if ($realtime > hold_ns - window_ns && $realtime <= hold_ns) begin
            zero_sum = zero_sum + baseband;
            zero_count = zero_count + 1;
        end
        if ($realtime > 2.0 * hold_ns - window_ns && $realtime <= 2.0 * hold_ns) begin
            one_sum = one_sum + baseband;
            one_count = one_count + 1;
        end
    end

    initial begin
        #(hold_ns) symbol = 1'b1;
        #(hold_ns + time_step_ns);
        $display("model_zero_mv = %.4f", 1e3 * zero_sum / zero_count);
        $display("model_one_mv = %.4f", 1e3 * one_sum / one_count);
        $finish;
    end

endmodule
