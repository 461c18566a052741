`timescale 1ns / 1ps

// Real-number model of the receive chain, from the input pins to DATA. It steps on its own
// fixed time step, so a tone and its 2f products are carried as waveforms, not as envelopes.
// The input noise is an estimate: ngspice has no periodic noise analysis and its devices are
// silent in transient, so the density is taken from .noise on the transistors and added here
// as seeded normal draws, each held for noise_hold_ns.
module ophfsk_model #(
    parameter real time_step_ns = 0.25,

    // defaults: the typical corner's fit, from signoff sim signoff/ophfsk.toml model --corner typical

    // preamplifier: small-signal gain loaded by the core, and the level that the second stage's
    // pair limits to ahead of its load pole
    parameter real preamp_gain60 = 24.715,
    parameter real preamp_gain100 = 19.753,
    parameter real preamp_limit_v = 0.7482,

    // lattice after the trim, from its own input
    parameter real lattice_lag80_deg = 89.99,
    parameter real lattice_magnitude60 = 0.8571,
    parameter real lattice_magnitude100 = 0.7775,

    // multiplier: output at full switching, delay of its rf path, and each port's tanh scale
    parameter real multiplier_gain_v = 0.7753,
    parameter real multiplier_delay_ns = 0.071,
    parameter real lo_port_v = 0.1568,
    parameter real rf_port_v = 0.1662,

    // baseband poles: multiplier load and RC filter
    parameter real load_pole_mhz = 11.76,
    parameter real filter_pole_mhz = 14.52,

    // slicer
    parameter real slicer_offset_v = -15e-6,
    parameter real clk_to_data_ns = 1.373,

    // input-referred noise, differential, off unless set (10.0 nV/rtHz at the typical corner)
    parameter real input_noise_nv_per_rthz = 0.0,
    parameter real noise_hold_ns = 1.0,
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

    // discrete one-pole low-pass
    function automatic real lowpass_alpha(input real pole);
        return 1.0 - $exp(-2.0 * PI * pole * STEP);
    endfunction

    // the loaded lattice is k (1 - s a)/(1 + s b), with b > a from the gate load; a and b come from
    // the 80 MHz lag and the magnitude ratio, k from the 60 MHz magnitude
    function automatic real lattice_ratio(input real lead, input real lag);
        return (1.0 + (0.75 * lead) ** 2) * (1.0 + (1.25 * lag) ** 2)
            / ((1.0 + (0.75 * lag) ** 2) * (1.0 + (1.25 * lead) ** 2));
    endfunction

    real preamp_pole, preamp_dc_gain, preamp_alpha;
    real lag_rad, lead_low, lead_high, lead80, lag80, lattice_gain, warp, b0, b1, a1;
    real load_alpha, filter_alpha;
    real noise_rms, noise_sample;
    integer seed, hold_steps, hold_count;
    real delay_c;

    real amplified, pre, late_in, late_out, late, delayed_in, delayed_out, ap, mix, load, filtered;

    initial begin
        preamp_pole = pole_hz(preamp_gain60 / preamp_gain100);
        preamp_dc_gain = dc_gain(preamp_gain60, preamp_pole);
        preamp_alpha = lowpass_alpha(preamp_pole);

        // lattice: bisect for w80 a, with w80 b taking the rest of the lag
        lag_rad = lattice_lag80_deg * PI / 180.0;
        lead_low = (lag_rad > PI / 2.0) ? $tan(lag_rad - PI / 2.0) + 1e-9 : 1e-9;
        lead_high = $tan(lag_rad / 2.0);
        repeat (80) begin
            lead80 = 0.5 * (lead_low + lead_high);
            lag80 = $tan(lag_rad - $atan(lead80));
            if (lattice_ratio(lead80, lag80) > (lattice_magnitude60 / lattice_magnitude100) ** 2)
                lead_low = lead80;
            else
                lead_high = lead80;
        end
        lattice_gain = lattice_magnitude60 * $sqrt((1.0 + (0.75 * lag80) ** 2) / (1.0 + (0.75 * lead80) ** 2));

        // bilinear transform prewarped at 80 MHz, so the lag there is exact
        warp = $tan(PI * F80 * STEP);
        b0 = lattice_gain * (1.0 - lead80 / warp) / (1.0 + lag80 / warp);
        b1 = lattice_gain * (1.0 + lead80 / warp) / (1.0 + lag80 / warp);
        a1 = (1.0 - lag80 / warp) / (1.0 + lag80 / warp);

        // first-order Pade delay of the rf path; a negative delay is taken on the lo path instead
        delay_c = (1.0 - $abs(multiplier_delay_ns) * 1e-9 / STEP) / (1.0 + $abs(multiplier_delay_ns) * 1e-9 / STEP);

        load_alpha = lowpass_alpha(load_pole_mhz * 1e6);
        filter_alpha = lowpass_alpha(filter_pole_mhz * 1e6);

        // one draw held for hold_steps: flat to 1 dB up to 0.26 / hold, first null at 1 / hold
        hold_steps = (noise_hold_ns > time_step_ns) ? $rtoi(noise_hold_ns / time_step_ns + 0.5) : 1;
        noise_rms = input_noise_nv_per_rthz * 1e-9 * $sqrt(0.5 / (hold_steps * STEP));
        noise_sample = 0.0;
        hold_count = 0;
        seed = noise_seed;

        amplified = 0.0;
        pre = 0.0;
        delayed_in = 0.0;
        delayed_out = 0.0;
        late_in = 0.0;
        late_out = 0.0;
        load = 0.0;
        filtered = 0.0;
        baseband = 0.0;
        DATA = 1'b0;
    end

    always #(time_step_ns) begin
        real noisy;
        if (noise_rms > 0.0 && hold_count == 0)
            noise_sample = noise_rms * $dist_normal(seed, 0, 1000000) * 1e-6;
        hold_count = (hold_count + 1) % hold_steps;
        noisy = vin + noise_sample;

        // preamplifier: the second stage's pair limits, then its load pole
        amplified = preamp_limit_v * $tanh(preamp_dc_gain * noisy / preamp_limit_v);
        pre = pre + preamp_alpha * (amplified - pre);

        // lattice
        ap = b0 * pre + b1 * delayed_in - a1 * delayed_out;
        delayed_in = pre;
        delayed_out = ap;

        // multiplier: direct signal on the quad, lagged signal on the rf pair
        late = delay_c * (multiplier_delay_ns >= 0.0 ? ap : pre) + late_in - delay_c * late_out;
        late_in = multiplier_delay_ns >= 0.0 ? ap : pre;
        late_out = late;
        if (multiplier_delay_ns >= 0.0)
            mix = multiplier_gain_v * $tanh(pre / lo_port_v) * $tanh(late / rf_port_v);
        else
            mix = multiplier_gain_v * $tanh(late / lo_port_v) * $tanh(ap / rf_port_v);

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
