`timescale 1ns / 1ps

// Real-number model of the receive chain, from the input pins to DATA. It steps on its own
// fixed time step, so a tone and its 2f products are carried as waveforms, not as envelopes.
// The input noise is an estimate: ngspice has no periodic noise analysis, so its density is
// taken from .noise on the transistors and added here as a seeded white sequence.
module ophfsk_model #(
    parameter real time_step_ns = 0.25,

    // preamplifier, small-signal gain loaded by the core, and its limiting level
    parameter real preamp_gain60 = 24.7,
    parameter real preamp_gain100 = 19.8,
    parameter real preamp_limit_v = 0.60,

    // lattice all-pass after the trim, at its own input
    parameter real lattice_lag80_deg = 90.0,
    parameter real lattice_magnitude60 = 0.857,
    parameter real lattice_magnitude100 = 0.778,

    // multiplier: output step of the ports at full switching, and each port's tanh scale
    parameter real multiplier_gain_v = 0.70,
    parameter real lo_port_v = 0.10,
    parameter real rf_port_v = 0.25,

    // baseband poles: multiplier load and RC filter
    parameter real load_pole_mhz = 13.0,
    parameter real filter_pole_mhz = 16.0,

    // slicer
    parameter real slicer_offset_v = 0.0,
    parameter real clk_to_data_ns = 2.0,

    // input-referred noise, differential, from .noise
    parameter real input_noise_nv_per_rthz = 0.0,
    parameter integer noise_seed = 1
) (
    input  real  vin,
    input  logic CLK,
    output real  baseband,
    output logic DATA
);

    localparam real PI = 3.141592653589793;
    localparam real STEP = time_step_ns * 1e-9;

    // tone frequencies that the gains and magnitudes are given at
    localparam real F60 = 60e6;
    localparam real F80 = 80e6;
    localparam real F100 = 100e6;

    // one-pole fits: |H(f)| = H0 / sqrt(1 + (f/fp)^2) through the 60 and 100 MHz points
    function automatic real pole_hz(input real ratio60_to_100);
        real square;
        square = ratio60_to_100 * ratio60_to_100;
        return $sqrt((F100 * F100 - square * F60 * F60) / (square - 1.0));
    endfunction

    function automatic real dc_gain(input real gain60, input real pole);
        return gain60 * $sqrt(1.0 + (F60 / pole) * (F60 / pole));
    endfunction

    // discrete one-pole low-pass and bilinear first-order all-pass coefficients
    function automatic real lowpass_alpha(input real pole);
        return 1.0 - $exp(-2.0 * PI * pole * STEP);
    endfunction

    // all-pass (1 - s tau)/(1 + s tau) has a lag of 2 atan(w tau); prewarped so that
    // the lag at 80 MHz is exact
    function automatic real allpass_coefficient(input real lag_deg);
        real warped, tau, k;
        warped = 2.0 / STEP * $tan(PI * F80 * STEP);
        tau = $tan(lag_deg * PI / 360.0) / warped;
        k = 2.0 * tau / STEP;
        return (1.0 - k) / (1.0 + k);
    endfunction

    real preamp_pole, preamp_dc_gain, preamp_alpha;
    real lattice_pole, lattice_dc_magnitude, lattice_alpha, allpass_c;
    real load_alpha, filter_alpha;
    real noise_rms;
    integer seed;

    real amplified, pre, smoothed, delayed_in, delayed_out, ap, mix, load, filtered;

    initial begin
        preamp_pole = pole_hz(preamp_gain60 / preamp_gain100);
        preamp_dc_gain = dc_gain(preamp_gain60, preamp_pole);
        preamp_alpha = lowpass_alpha(preamp_pole);

        // the lattice's own roll-off lags too, so the all-pass takes the rest of the 80 MHz lag
        lattice_pole = pole_hz(lattice_magnitude60 / lattice_magnitude100);
        lattice_dc_magnitude = dc_gain(lattice_magnitude60, lattice_pole);
        lattice_alpha = lowpass_alpha(lattice_pole);
        allpass_c = allpass_coefficient(lattice_lag80_deg - $atan(F80 / lattice_pole) * 180.0 / PI);

        load_alpha = lowpass_alpha(load_pole_mhz * 1e6);
        filter_alpha = lowpass_alpha(filter_pole_mhz * 1e6);

        // white over the model's own bandwidth, half its sample rate
        noise_rms = input_noise_nv_per_rthz * 1e-9 * $sqrt(0.5 / STEP);
        seed = noise_seed;

        amplified = 0.0;
        smoothed = 0.0;
        delayed_in = 0.0;
        delayed_out = 0.0;
        load = 0.0;
        filtered = 0.0;
        baseband = 0.0;
        DATA = 1'b0;
    end

    always #(time_step_ns) begin
        real noisy;
        noisy = vin + noise_rms * $dist_normal(seed, 0, 1000000) * 1e-6;

        // preamplifier: one pole, then the limiting second stage
        amplified = amplified + preamp_alpha * (preamp_dc_gain * noisy - amplified);
        pre = preamp_limit_v * $tanh(amplified / preamp_limit_v);

        // lattice: its roll-off, then the all-pass
        smoothed = smoothed + lattice_alpha * (lattice_dc_magnitude * pre - smoothed);
        ap = allpass_c * smoothed + delayed_in - allpass_c * delayed_out;
        delayed_in = smoothed;
        delayed_out = ap;

        // multiplier: direct signal on the quad, lagged signal on the rf pair
        mix = multiplier_gain_v * $tanh(pre / lo_port_v) * $tanh(ap / rf_port_v);

        // two baseband poles
        load = load + load_alpha * (mix - load);
        filtered = filtered + filter_alpha * (load - filtered);
        baseband = filtered;
    end

    // slicer: the 100 MHz tone drives the baseband negative and reads as 1
    always @(posedge CLK) begin
        DATA <= #(clk_to_data_ns) (-baseband > slicer_offset_v);
    end

endmodule
