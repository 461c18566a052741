`timescale 1ns / 1ps

// FSK input at the pins: the 60 MHz tone for a 0, the 100 MHz tone for a 1, with continuous
// phase. Open-circuit voltage of the source, peak differential.
module ophfsk_source #(
    parameter real time_step_ns = 0.25,
    parameter real amplitude_v = 0.01,
    parameter real zero_hz = 60e6,
    parameter real one_hz = 100e6
) (
    input  logic symbol,
    output real  vin
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real ZERO_TURN = TWO_PI * zero_hz * time_step_ns * 1e-9;
    localparam real ONE_TURN = TWO_PI * one_hz * time_step_ns * 1e-9;

    real phase = 0.0;

    initial vin = 0.0;

    always #(time_step_ns) begin
        phase = phase + (symbol ? ONE_TURN : ZERO_TURN);
        if (phase > TWO_PI)
            phase = phase - TWO_PI;
        vin = amplitude_v * $sin(phase);
    end

endmodule
