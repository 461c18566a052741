#!/usr/bin/env python3
"""Fits the real-number model to block simulations at the corner that signoff gives, runs it on the
step stimulus in Icarus, and compares its step with the transistors' own in the same command."""

import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import run_bench  # noqa: E402

STEP_HOLD_S, STEP_WINDOW_S = 1.0e-6, 0.4e-6
PREAMP_LEVELS = (2.5e-3, 10e-3, 20e-3, 30e-3, 40e-3)
PREAMP_HOLD_S, PREAMP_WINDOW_S = 125e-9, 75e-9
CORE_TONES = ((60e6, 95e-6), (100e6, 95e-6), (60e6, 190e-6), (100e6, 190e-6))
CORE_HOLD_S, CORE_WINDOW_S = 200e-9, 100e-9
SLICER_LEVELS = [(-0.3 + 0.03 * k) * 1e-3 for k in range(21)]
SLICER_SETTLE_BITS, SLICER_TOGGLE_BITS, SLICER_TOGGLE_V = 3, 6, 10e-3
CODES = 16
LAG_NAMES = tuple(f"lattice_lag80_code{code}_deg" for code in range(CODES))
PARAMETERS = (
    "preamp_gain60", "preamp_gain100", "preamp_limit_v", *LAG_NAMES, "lattice_magnitude60",
    "lattice_magnitude100", "multiplier_gain_v", "multiplier_delay_ns", "lo_port_v", "rf_port_v",
    "load_pole_mhz", "filter_pole_mhz", "slicer_offset_v", "clk_to_data_ns", "input_noise_nv_per_rthz")

# the lattice deck and the phase deck run the same AC analysis at the static code
SAME_LAG_DEG = 0.05


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def staircase(levels, hold_s, edge_s=1e-9):
    """Held levels, each reached within edge_s after its boundary."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        points += [(index * hold_s, levels[index - 1]), (index * hold_s + edge_s, level)]
    points.append((len(levels) * hold_s, levels[-1]))
    return points


def transistor_step(env, code):
    points = [(0.0, 0.0), (STEP_HOLD_S, 2 * math.pi * run_bench.F0 * STEP_HOLD_S),
              (2 * STEP_HOLD_S, 2 * math.pi * (run_bench.F0 + run_bench.F1) * STEP_HOLD_S)]
    extra = "\n".join([f".param trim={code}", ".param amplitude=20m", f".param tstop={2 * STEP_HOLD_S:.4e}",
                       run_bench.phase_source(points)])
    run_bench.simulate(env, "step", "ophfsk step", run_bench.deck_body("step"), extra=extra)
    table = measure.read_table((Path(env["SIGNOFF_DIR"]) / "step.txt").read_text(), ["mix", "bb", "pre"])
    low = measure.average(table["time"], table["mix"], STEP_HOLD_S - STEP_WINDOW_S, STEP_HOLD_S)
    high = measure.average(table["time"], table["mix"], 2 * STEP_HOLD_S - STEP_WINDOW_S, 2 * STEP_HOLD_S)
    return low, high


def block_runs(env, code):
    folder = Path(env["SIGNOFF_DIR"])
    trim = f".param trim={code}"

    # gains of the preamplifier and the trimmed lattice
    text = run_bench.simulate(env, "model_phase", "ophfsk model phase", run_bench.deck_body("phase"), extra=trim)
    parameters, gain80 = fit.fit_phase(text)

    # lag of every code with the half bit, at the corner's own supply and temperature
    text = run_bench.simulate(env, "model_lattice", "ophfsk model lattice", run_bench.deck_body("model_lattice"),
                              extra=".param trim=0")
    lags = fit.fit_code_lags(text, CODES)
    static = lags[2 * code]
    if abs(static - parameters["lattice_lag80_deg"]) > SAME_LAG_DEG:
        raise measure.MeasureError(f"code {2 * code} lags {static:.3f} deg in the lattice deck and "
                                   f"{parameters['lattice_lag80_deg']:.3f} deg in the phase deck")
    parameters.update(zip(LAG_NAMES, lags))
    for each, lag in enumerate(lags):
        print(f"lag80_code{each}_deg = {lag:.3f}")
    steps = [high - low for low, high in zip(lags, lags[1:])]
    print(f"lag_step_min_deg = {min(steps):.3f}")
    print(f"lag_step_max_deg = {max(steps):.3f}")
    print(f"nearest_code = {measure.choose_trim(dict(enumerate(lags)))}")

    # limiting of the preamplifier at 80 MHz, where the discriminator output is near zero
    stop = len(PREAMP_LEVELS) * PREAMP_HOLD_S
    extra = "\n".join([trim, f".param tstop={stop:.4e}", f"vlevel level 0 pwl({pwl(staircase(PREAMP_LEVELS, PREAMP_HOLD_S))})"])
    run_bench.simulate(env, "model_preamp", "ophfsk model preamplifier", run_bench.deck_body("model_preamp"), extra=extra)
    swings = fit.preamp_swings((folder / "model_preamp.txt").read_text(), PREAMP_LEVELS, PREAMP_HOLD_S, PREAMP_WINDOW_S)
    roll_off = fit.preamp_roll_off(parameters["preamp_gain60"], parameters["preamp_gain100"], fit.F80)
    limit, small_gain80 = fit.fit_limit(PREAMP_LEVELS, swings, roll_off)
    parameters["preamp_limit_v"] = limit
    print(f"fit_preamp_gain80_ac = {gain80:.4f}")
    print(f"fit_preamp_gain80_tran = {small_gain80:.4f}")

    # multiplier port scales from a DC sweep of the core, its conversion from tones at its input, and
    # the baseband poles from its output impedance
    phase, points, segments = 0.0, [(0.0, 0.0)], []
    levels = [(0.0, 0.0), (2e-9, CORE_TONES[0][1])]
    for index, (frequency, level) in enumerate(CORE_TONES):
        phase += 2 * math.pi * frequency * CORE_HOLD_S
        stop = (index + 1) * CORE_HOLD_S
        points.append((stop, phase))
        segments.append((frequency, stop))
        levels += [(stop, level)] + ([(stop + 2e-9, CORE_TONES[index + 1][1])] if index + 1 < len(CORE_TONES) else [])
    extra = "\n".join([trim, f".param tstop={segments[-1][1]:.4e}", f"vlevel level 0 pwl({pwl(levels)})",
                       run_bench.phase_source(points)])
    run_bench.simulate(env, "model_core", "ophfsk model core", run_bench.deck_body("model_core"), extra=extra, levels=())
    parameters.update(fit.fit_multiplier((folder / "model_core_dc.txt").read_text()))
    tones = fit.tone_points((folder / "model_core_tran.txt").read_text(), segments, CORE_WINDOW_S)
    for (frequency, amplitude, mean), size in zip(tones, ("small", "small", "large", "large")):
        print(f"core_lo{frequency / 1e6:.0f}_{size}_mv = {amplitude * 1e3:.1f}")
        print(f"core_mix{frequency / 1e6:.0f}_{size}_mv = {mean * 1e3:.2f}")
    parameters.update(fit.fit_conversion(tones, parameters))
    parameters.update(fit.fit_poles((folder / "model_core_ac.txt").read_text()))

    # slicer offset without mismatch and clock to DATA
    toggles = [SLICER_TOGGLE_V * (-1 if k % 2 == 0 else 1) for k in range(SLICER_TOGGLE_BITS)]
    levels = [SLICER_LEVELS[0]] * SLICER_SETTLE_BITS + SLICER_LEVELS + toggles
    bit_s = measure.BIT_NS * 1e-9
    extra = "\n".join([f".param tstop={len(levels) * bit_s:.4e}",
                       f"vhalf half 0 pwl({pwl(staircase([level / 2 for level in levels], bit_s))})"])
    run_bench.simulate(env, "model_slicer", "ophfsk model slicer", run_bench.deck_body("model_slicer"), extra=extra, levels=())
    parameters.update(fit.fit_slicer((folder / "model_slicer.txt").read_text(), SLICER_LEVELS, SLICER_SETTLE_BITS,
                                     SLICER_TOGGLE_BITS, float(env["SIGNOFF_VDD"])))

    # input-referred noise of bias and preamplifier loaded by the core
    log = run_bench.simulate(env, "model_noise", "ophfsk model noise", run_bench.deck_body("model_noise"), extra=trim)
    noise = fit.fit_noise((folder / "model_noise.txt").read_text(), log)
    parameters["input_noise_nv_per_rthz"] = noise["input_noise_nv_per_rthz"]
    print(f"input_noise_nv_per_rthz = {noise['input_noise_nv_per_rthz']:.4f}")
    print(f"input_noise_50_110mhz_uv = {noise['input_noise_uv']:.4f}")
    print(f"resistor_noise_ratio = {noise['resistor_noise_ratio']:.4f}")
    return parameters


def build_model(top, testbench, image, instances, settings, sources=()):
    """Compiles a testbench of the model. instances maps each model instance of the testbench to its
    fitted values, which reach it by defparam from an include beside the image, so the testbenches
    keep no copy of the model's defaults. sources are further files from the project's root."""
    include = image.with_suffix("")
    include.mkdir(parents=True, exist_ok=True)
    lines = [f"defparam {top}.{instance}.{name} = {value!r};"
             for instance, fitted in instances.items() for name, value in fitted.items()]
    (include / "model_parameters.svh").write_text("\n".join(lines) + "\n")
    command = ["iverilog", "-g2012", "-I", str(include), "-o", str(image)]
    command += [f"-P{top}.{name}={value!r}" for name, value in settings.items()]
    command += [str(ROOT / "model" / source) for source in (testbench, "ophfsk_model.sv", "ophfsk_source.sv")]
    command += [str(ROOT / source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or built.stderr.strip():
        raise measure.MeasureError(f"iverilog failed: {(built.stderr or built.stdout).strip()[:300]}")


def model_step(parameters, code, folder, time_step_ns=0.25, tones=None):
    """Baseband of the model with the static code, averaged over the last window of each tone, in volts,
    noise off."""
    fitted = {name: parameters[name] for name in PARAMETERS if name != "input_noise_nv_per_rthz"}
    settings = {"time_step_ns": time_step_ns, "hold_ns": STEP_HOLD_S * 1e9, "window_ns": STEP_WINDOW_S * 1e9,
                "trim_code": code}
    if tones:
        settings.update(zero_hz=tones[0], one_hz=tones[1])
    image = folder / f"model_step_{time_step_ns:g}ns.vvp"
    build_model("step_tb", "step_tb.sv", image, {"dut": fitted}, settings)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    image.with_suffix(".log").write_text(run.stdout + run.stderr)
    figures = measure.parse_figures(run.stdout)
    if run.returncode != 0 or "ERROR" in run.stdout or "model_zero_mv" not in figures or "model_one_mv" not in figures:
        raise measure.MeasureError(f"the model run failed: {(run.stderr or run.stdout).strip()[:300]}")
    return figures["model_zero_mv"] * 1e-3, figures["model_one_mv"] * 1e-3


def main():
    try:
        env = run_bench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        code = run_bench.trim_search(env)

        # the transistor step runs beside the block runs; the two share no results
        with ThreadPoolExecutor(max_workers=1) as pool:
            step = pool.submit(transistor_step, env, code)
            parameters = block_runs(env, code)
            low, high = step.result()

        (folder / "model_params.json").write_text(json.dumps({name: parameters[name] for name in PARAMETERS}, indent=2) + "\n")
        (folder / "model_trim.json").write_text(json.dumps({"trim_code": code}) + "\n")
        for name in PARAMETERS:
            print(f"fit_{name} = {parameters[name]:.6g}")
        corner = fit.two_pole_corner_hz(parameters["load_pole_mhz"] * 1e6, parameters["filter_pole_mhz"] * 1e6)
        print(f"baseband_3db_mhz = {corner / 1e6:.3f}")

        model_low, model_high = model_step(parameters, code, folder)
        model_mv, step_mv = (model_low - model_high) * 1e3, (low - high) * 1e3
        if step_mv <= 0:
            raise measure.MeasureError(f"the transistor step is {step_mv:.2f} mV, not positive")
        print(f"mix60_mv = {low * 1e3:.2f}")
        print(f"mix100_mv = {high * 1e3:.2f}")
        print(f"model_mix60_mv = {model_low * 1e3:.2f}")
        print(f"model_mix100_mv = {model_high * 1e3:.2f}")
        print(f"model_step_mv = {model_mv:.2f}")
        print(f"step_mv = {step_mv:.2f}")
        print(f"step_error_pct = {100 * abs(model_mv - step_mv) / step_mv:.2f}")

        # the long runs take the model at twice the step
        coarse_low, coarse_high = model_step(parameters, code, folder, time_step_ns=0.5)
        coarse_mv = (coarse_low - coarse_high) * 1e3
        print(f"model_step_coarse_mv = {coarse_mv:.2f}")
        print(f"step_error_coarse_pct = {100 * abs(coarse_mv - step_mv) / step_mv:.2f}")
    except measure.MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
