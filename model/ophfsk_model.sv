`timescale 1ns / 1ps

// Real-number model of the receive chain, from the input pins to DATA. It steps on its own
// fixed time step, so a tone and its 2f products are carried as waveforms, not as envelopes.
// The input noise is an estimate: ngspice has no periodic noise analysis and its devices are
// silent in transient, so the density is taken from .noise on the transistors and added here
// as seeded normal draws, each held for noise_hold_ns.
module ophfsk_model #(
    parameter real time_step_ns = 0.25,

    // defaults: the typical corner's fit (model/fits/typical.svh) with the noise off

    // preamplifier: small-signal gain loaded by the core, and the level that the second stage's
    // pair limits to ahead of its load pole
    parameter real preamp_gain60 = 26.886,
    parameter real preamp_gain100 = 22.861,
    parameter real preamp_limit_v = 0.66197,

    // lattice from its own input: the lag at 80 MHz of each code {TRIM2, TRIM1, TRIM0, half bit}, and
    // the magnitudes of the static code, which every code keeps
    parameter real lattice_lag80_code0_deg = 68.89,
    parameter real lattice_lag80_code1_deg = 72.862,
    parameter real lattice_lag80_code2_deg = 76.939,
    parameter real lattice_lag80_code3_deg = 80.547,
    parameter real lattice_lag80_code4_deg = 84.672,
    parameter real lattice_lag80_code5_deg = 87.909,
    parameter real lattice_lag80_code6_deg = 91.021,
    parameter real lattice_lag80_code7_deg = 93.94,
    parameter real lattice_lag80_code8_deg = 97.407,
    parameter real lattice_lag80_code9_deg = 99.955,
    parameter real lattice_lag80_code10_deg = 102.64,
    parameter real lattice_lag80_code11_deg = 104.93,
    parameter real lattice_lag80_code12_deg = 107.53,
    parameter real lattice_lag80_code13_deg = 109.58,
    parameter real lattice_lag80_code14_deg = 111.62,
    parameter real lattice_lag80_code15_deg = 113.48,
    parameter real lattice_magnitude60 = 0.85097,
    parameter real lattice_magnitude100 = 0.76648,

    // multiplier: output at full switching, delay of its rf path, and each port's tanh scale
    parameter real multiplier_gain_v = 0.77472,
    parameter real multiplier_delay_ns = 0.071,
    parameter real lo_port_v = 0.1569,
    parameter real rf_port_v = 0.16632,

    // baseband poles: multiplier load and RC filter
    parameter real load_pole_mhz = 11.952,
    parameter real filter_pole_mhz = 9.5379,

    // slicer
    parameter real slicer_offset_v = -135e-6,
    parameter real clk_to_data_ns = 1.9304,

    // input-referred noise, differential, off unless set (7.5 nV/rtHz at the typical corner)
    parameter real input_noise_nv_per_rthz = 0.0,
    parameter real noise_hold_ns = 1.0,
    parameter integer noise_seed = 1
) (
    input  real        vin,
    input  logic       CLK,
    input  logic [3:0] CODE,
    output real        baseband,
    output logic       DATA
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

    function automatic real code_lag_deg(input int code);
        case (code)
            0: return lattice_lag80_code0_deg;
            1: return lattice_lag80_code1_deg;
            2: return lattice_lag80_code2_deg;
            3: return lattice_lag80_code3_deg;
            4: return lattice_lag80_code4_deg;
            5: return lattice_lag80_code5_deg;
            6: return lattice_lag80_code6_deg;
            7: return lattice_lag80_code7_deg;
            8: return lattice_lag80_code8_deg;
            9: return lattice_lag80_code9_deg;
            10: return lattice_lag80_code10_deg;
            11: return lattice_lag80_code11_deg;
            12: return lattice_lag80_code12_deg;
            13: return lattice_lag80_code13_deg;
            14: return lattice_lag80_code14_deg;
            15: return lattice_lag80_code15_deg;
            default: return 0.0;
        endcase
    endfunction

    real preamp_pole, preamp_dc_gain, preamp_alpha;
    real lag_rad, lead_low, lead_high, lead80, lag80, lattice_gain, warp, b0, b1, a1;
    real code_b0 [0:15], code_b1 [0:15], code_a1 [0:15];
    logic [3:0] applied_code;
    logic code_seen, code_unknown;
    real load_alpha, filter_alpha;
    real noise_rms, noise_sample;
    integer seed, hold_steps, hold_count;
    real delay_c;

    real amplified, pre, late_in, late_out, late, delayed_in, delayed_out, ap, mix, load, filtered;

    initial begin
        preamp_pole = pole_hz(preamp_gain60 / preamp_gain100);
        preamp_dc_gain = dc_gain(preamp_gain60, preamp_pole);
        preamp_alpha = lowpass_alpha(preamp_pole);

        // lattice of each code: bisect for w80 a, with w80 b taking the rest of the lag
        warp = $tan(PI * F80 * STEP);
        for (int code = 0; code < 16; code++) begin
            lag_rad = code_lag_deg(code) * PI / 180.0;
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
            code_b0[code] = lattice_gain * (1.0 - lead80 / warp) / (1.0 + lag80 / warp);
            code_b1[code] = lattice_gain * (1.0 + lead80 / warp) / (1.0 + lag80 / warp);
            code_a1[code] = (1.0 - lag80 / warp) / (1.0 + lag80 / warp);
        end

        // no code yet: the lattice passes nothing until CODE is known
        b0 = 0.0;
        b1 = 0.0;
        a1 = 0.0;
        code_seen = 1'b0;
        code_unknown = 1'b1;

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

        // a new code takes effect at the next step, with the lattice's state kept
        if (!code_seen || CODE !== applied_code) begin
            applied_code = CODE;
            code_seen = 1'b1;
            code_unknown = $isunknown(CODE);
            if (code_unknown)
                $error("ophfsk_model: CODE is %b at %.2f ns; the lattice keeps its last code and DATA goes unknown", CODE, $realtime);
            else begin
                b0 = code_b0[CODE];
                b1 = code_b1[CODE];
                a1 = code_a1[CODE];
            end
        end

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
        DATA <= #(clk_to_data_ns) code_unknown ? 1'bx : (-baseband > slicer_offset_v);
    end

endmodule
