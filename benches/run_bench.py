"""Runs one ophfsk testbench at the corner that signoff gives, and prints its figures as 'name = number'.

Every bench first chooses the all-pass trim code at 1.8 V and 27 C with mismatch off, on the corner's own
process, resistor and capacitor models, then simulates at the corner's supply and temperature with that code.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F0, F1 = 60e6, 100e6
SETTLE_BITS = 8
FILL_BITS = 7
COMPARED_BITS = 64
PASS_COMPARES = 48
CHECKER_SAMPLE_NS = 120.0  # falling clock edge, one bit after the slicer decision edge at 70 ns

# calibration: one tone for every corner, CAL raised 30 ns into a bit, just after a falling edge,
# so that the synchroniser waits longest; the prbs starts once CAL_DONE must have risen
CAL_TONE_HZ = 74e6
CAL_RISE_BITS = 10
CAL_CLOCK_LIMIT = 32
CAL_PRBS_BITS = CAL_RISE_BITS + CAL_CLOCK_LIMIT + 2

# the largest wake time of bench wake's corners in whole bits (0.7 us at the slow corner on the
# extracted chain); CAL after a wake rises this long after the bias step, 30 ns into a bit as above,
# earlier than the datasheet's rule allows
CAL_WAKE_BITS = 7
CAL_LOW_BITS = 3
CAL_WAKE_STEP = "300p"

# standby
STANDBY_BITS = 8
STANDBY_JUDGED_BITS = 4
# NBIAS decays as C nVT / t, so at 10 us the mirrors still carry about 0.25 uA
STANDBY_READ_US = 10.0
STANDBY_RUN_US = 20.0
STANDBY_WINDOW_NS = 200.0
STANDBY_TRACE_US = (2.0, 5.0, 20.0)
STANDBY_REST_US = 1.0
# the step is left to the truncation error under a 10 ns cap; on the extracted chain at the typical
# corner the decisions and every current agree with a 400 ps cap within 0.03%
STANDBY_STEP = "10n"

# wake, with clock and prbs on the dead chain for two bits, and room for a wake at the row's
# 2.5 us followed by the clean bits
WAKE_LEAD_BITS = 2
WAKE_LIMIT_BITS = 25
WAKE_CLEAN_BITS = 32
WAKE_SETTLE_SHARE = 0.01
WAKE_STEP = "300p"
# the simulated slicer has neither offset nor noise and decides microvolts right, so a second
# figure also asks for about three sigma of its offset behind the filter (1.8 mV)
WAKE_MARGIN_MV = 6.0


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"run under signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def header(env, search):
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    if search:
        text, mismatch = re.subn(r"(?m)^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", text)
        text, temps = re.subn(r"(?m)^\.temp .*$", ".temp 27", text)
        text, supplies = re.subn(r"(?m)^\.param vdd=.*$", ".param vdd=1.8", text)
        if temps != 1 or supplies != 1:
            raise measure.MeasureError("the corner header has no single .temp and .param vdd line")
    return text


def deck_body(name):
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return "\n".join(lines[1:]).replace("$ROOT", str(ROOT))


def simulate(env, tag, title, body, search=False, extra="", levels=("ophfsk",)):
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / f"{tag}.sp"
    deck.write_text("\n".join([
        title, header(env, search), extra, f".include {env['SIGNOFF_NETLIST']}",
        *(f".include {ROOT / 'spice' / f'{level}.spice'}" for level in levels), body, ".end", ""]))
    log = folder / f"{tag}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # a failed operating point falls back to a transient one with exit code 0
    bad = measure.log_faults(text) + measure.op_failures(text)
    if done.returncode != 0 or bad:
        raise measure.MeasureError(f"ngspice failed in {log}: {bad[:2] or done.returncode}")
    return text


def together(*runs):
    """Results of independent runs, each a call, made in ngspice processes side by side."""
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = [pool.submit(run) for run in runs]
        return [future.result() for future in futures]


def trim_search(env):
    text = simulate(env, "trim", "ophfsk trim search", deck_body("trim"), search=True, extra=".param trim=0")
    figures = measure.parse_figures(text)
    lags = {code: measure.lag_degrees(figures.get(f"phase_code{code}", float("nan"))) for code in range(8)}
    code = measure.choose_trim(lags)
    print(f"trim_code = {code}")
    print(f"trim_lag_deg = {lags[code]:.3f}")
    return code


def link_checker(env):
    built = ROOT / "build" / "rtl" / "ophfsk_logic.vvp"
    if not built.exists():
        raise measure.MeasureError(f"{built} is missing: run make rtl")
    place = Path(env["SIGNOFF_DIR"]) / "ophfsk_logic.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(built)


def phase_source(points):
    pairs = " ".join(f"{time:.6e} {phase:.9e}" for time, phase in points)
    return f"vphase phase 0 pwl({pairs})"


def bench_phase(env):
    code = trim_search(env)
    text = simulate(env, "phase", "ophfsk phase", deck_body("phase"), extra=f".param trim={code}")
    figures = measure.parse_figures(text)
    for name in ("phase60", "phase80", "phase100"):
        if name not in figures:
            raise measure.MeasureError(f"{name} missing from the phase run")
    print(f"lag_deg = {measure.lag_degrees(figures['phase80']):.3f}")
    print(f"lag60_deg = {measure.lag_degrees(figures['phase60']):.3f}")
    print(f"lag100_deg = {measure.lag_degrees(figures['phase100']):.3f}")
    for name in ("mag60", "mag80", "mag100", "preamp_gain60", "preamp_gain80", "preamp_gain100"):
        if name not in figures:
            raise measure.MeasureError(f"{name} missing from the phase run")
        print(f"{name} = {figures[name]:.4f}")


def bench_step(env):
    code = trim_search(env)
    folder = Path(env["SIGNOFF_DIR"])
    # the lo swing at 10 mV is bench tones' (design-time), which holds each tone longer
    hold, window = 1.0e-6, 0.4e-6
    points = [(0.0, 0.0), (hold, 2 * math.pi * F0 * hold), (2 * hold, 2 * math.pi * (F0 + F1) * hold)]
    extra = "\n".join([f".param trim={code}", ".param amplitude=20m", f".param tstop={2 * hold:.4e}",
                       phase_source(points)])
    simulate(env, "step", "ophfsk step", deck_body("step"), extra=extra)
    table = measure.read_table((folder / "step.txt").read_text(), ["mix", "bb", "pre"])
    swings = [measure.peak_from_rms(table["time"], table["pre"], stop - window, stop) for stop in (hold, 2 * hold)]
    low = measure.average(table["time"], table["mix"], hold - window, hold)
    high = measure.average(table["time"], table["mix"], 2 * hold - window, 2 * hold)
    print(f"mix60_mv = {low * 1e3:.2f}")
    print(f"mix100_mv = {high * 1e3:.2f}")
    print(f"step_mv = {(low - high) * 1e3:.2f}")
    print(f"lo60_mv = {swings[0] * 1e3:.1f}")
    print(f"lo100_mv = {swings[1] * 1e3:.1f}")

    # 2f ripple at the slicer against half the step there
    settled = [measure.average(table["time"], table["bb"], stop - window, stop) for stop in (hold, 2 * hold)]
    ripples = [measure.peak_from_rms(table["time"], table["bb"], stop - window, stop) for stop in (hold, 2 * hold)]
    print(f"bb_step_mv = {(settled[0] - settled[1]) * 1e3:.2f}")
    print(f"ripple_pct = {100 * max(ripples) / (abs(settled[0] - settled[1]) / 2):.2f}")


def bench_tones(env):
    """Design-time: settled slicer input for each tone at 10 mV, and their spread."""
    code = trim_search(env)
    folder = Path(env["SIGNOFF_DIR"])
    hold, window = 1.2e-6, 0.4e-6
    points = [(0.0, 0.0), (hold, 2 * math.pi * F0 * hold), (2 * hold, 2 * math.pi * (F0 + F1) * hold)]
    extra = "\n".join([f".param trim={code}", ".param amplitude=10m", f".param tstop={2 * hold:.4e}",
                       phase_source(points)])
    simulate(env, "tones", "ophfsk tones", deck_body("step").replace("step.txt", "tones.txt"), extra=extra)
    table = measure.read_table((folder / "tones.txt").read_text(), ["mix", "bb", "pre"])
    levels = [measure.average(table["time"], table["bb"], stop - window, stop) for stop in (hold, 2 * hold)]
    swings = [measure.peak_from_rms(table["time"], table["pre"], stop - window, stop) for stop in (hold, 2 * hold)]
    print(f"bb60_10mv_mv = {levels[0] * 1e3:.2f}")
    print(f"bb100_10mv_mv = {levels[1] * 1e3:.2f}")
    print(f"lo60_10mv_mv = {swings[0] * 1e3:.1f}")
    print(f"lo100_10mv_mv = {swings[1] * 1e3:.1f}")
    print(f"tone_spread_pct = {measure.spread_percent(levels[0], -levels[1]):.2f}")


def stream(corrupt):
    """The bits sent, and two more of the same sequence so that the input runs on past the last decision."""
    bits = measure.prbs7(SETTLE_BITS + FILL_BITS + COMPARED_BITS + 2)
    if corrupt:
        first = SETTLE_BITS + FILL_BITS
        # one flip in the first compares, one after the 48 clean compares that raise PASS
        for index in (first + 20, first + 58):
            bits[index] ^= 1
    return bits


def stream_source(bits, code, amplitude, held=None):
    """Stimulus lines: the phase of the FSK input (or of one held tone), the trim code and the reset release."""
    stop = (len(bits) - 1) * measure.BIT_NS * 1e-9
    if held is None:
        points = measure.fsk_phase_points(bits, F0, F1)
    else:
        end = len(bits) * measure.BIT_NS * 1e-9
        points = [(0.0, 0.0), (end, 2 * math.pi * held * end)]
    # the checker's first sample after the release is the first fill bit
    release = (SETTLE_BITS * measure.BIT_NS + 50.0) * 1e-9
    return "\n".join([
        f".param trim={code}", f".param amplitude={amplitude}", f".param tstop={stop:.4e}",
        f".param release={release:.4e}", phase_source(points)])


def bench_prbs(env, amplitude, corrupt=False):
    code = trim_search(env)
    link_checker(env)
    bits = stream(corrupt)
    sent = measure.prbs7(len(bits))
    runs = [("prbs", None)] + ([("held", F0)] if corrupt else [])
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"])
    first, count = SETTLE_BITS, FILL_BITS + COMPARED_BITS
    for tag, held in runs:
        body = deck_body("prbs").replace("prbs.txt", f"{tag}.txt")
        # the held tone runs a few bits past the compare at which a clean stream raises PASS
        sent_bits = bits if held is None else bits[:SETTLE_BITS + FILL_BITS + PASS_COMPARES + 3]
        simulate(env, tag, f"ophfsk {tag}", body, extra=stream_source(sent_bits, code, amplitude, held))
        table = measure.read_table((folder / f"{tag}.txt").read_text(), ["data", "pass", "supply", "bb"])
        flag = 1 if table["pass"][-1] > vdd / 2 else 0
        if tag == "held":
            print(f"flag_held = {flag}")
            continue
        received = measure.sample_bits(table["time"], table["data"], vdd / 2, first, count, CHECKER_SAMPLE_NS)
        eye = measure.eye_margin(table["time"], table["bb"], sent[first:first + count], first, measure.CLOCK_RISE_NS)
        start, stop = first * measure.BIT_NS * 1e-9, (first + count) * measure.BIT_NS * 1e-9
        supply = -measure.average(table["time"], table["supply"], start, stop)
        print(f"errors = {measure.count_errors(sent[first:first + count], received)}")
        print(f"supply_ma = {supply * 1e3:.4f}")
        print(f"eye_mv = {eye * 1e3:.2f}")
        print(f"flag = {flag}")


def code_lags(env, megahertz=80):
    """Lattice lag of each of the sixteen codes of the search at one frequency, at the corner."""
    body = deck_body("model_lattice").replace("80meg", f"{megahertz}meg").replace("phase80_", f"phase{megahertz}_")
    text = simulate(env, f"codes{megahertz}", "ophfsk lag of every code", body, extra=".param trim=0")
    return dict(enumerate(fit.fit_code_lags(text, prefix=f"phase{megahertz}")))


def bench_codes(env):
    """Design-time: each code's lag at 80 MHz and below it, where the calibration tone lies."""
    for megahertz in (72, 74, 76, 78, 80):
        lags = code_lags(env, megahertz)
        for code in range(16):
            print(f"lag{megahertz}_code{code}_deg = {lags[code]:.3f}")


def bench_cal(env):
    # the tone, then the prbs at 10 mV with the found code, beside the ac run of every code's lag
    link_checker(env)
    bit_s = measure.BIT_NS * 1e-9
    start = CAL_PRBS_BITS * bit_s
    bits = stream(False)
    sent = measure.prbs7(len(bits))
    tone = 2 * math.pi * CAL_TONE_HZ * start
    points = [(0.0, 0.0), (start, tone)]
    points += [(start + time, tone + phase) for time, phase in measure.fsk_phase_points(bits, F0, F1)[1:]]
    stop = start + (len(bits) - 1) * bit_s
    cal_rise = (CAL_RISE_BITS * measure.BIT_NS + 30.0) * 1e-9
    extra = "\n".join([
        ".param trim=3", f".param cal_rise={cal_rise:.4e}", f".param test_rise={start:.4e}",
        f".param release={start + (SETTLE_BITS * measure.BIT_NS + 50.0) * 1e-9:.4e}", f".param tstop={stop:.4e}",
        f"vamplitude amplitude 0 pwl(0 20m {start:.4e} 20m {start + 1e-9:.4e} 10m)", phase_source(points)])
    lags, _ = together(lambda: code_lags(env),
                       lambda: simulate(env, "cal", "ophfsk calibration", deck_body("cal"), extra=extra))
    for code in range(16):
        print(f"lag80_code{code}_deg = {lags[code]:.3f}")
    nearest = measure.choose_trim(lags)
    static = 2 * measure.choose_trim({code: lags[2 * code] for code in range(8)})
    print(f"nearest_code = {nearest}")
    print(f"nearest_lag_deg = {lags[nearest]:.3f}")
    print(f"static_code = {static // 2}")
    print(f"static_lag_deg = {lags[static]:.3f}")

    folder, vdd = Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"])
    names = ["data", "pass", "done", "code3", "code2", "code1", "code0", "bb"]
    trace = measure.read_table((folder / "cal.txt").read_text(), names)
    done_at = measure.rising_edge(trace["time"], trace["done"], vdd / 2, cal_rise)
    if done_at is None or done_at > start:
        raise measure.MeasureError("CAL_DONE did not rise before the prbs")
    clocks = measure.clock_edges_between(cal_rise, done_at)
    found = measure.code_at(trace, ["code3", "code2", "code1", "code0"], vdd / 2, done_at + 20e-9)
    last = measure.code_at(trace, ["code3", "code2", "code1", "code0"], vdd / 2, stop - 10e-9)
    first, count = CAL_PRBS_BITS + SETTLE_BITS, FILL_BITS + COMPARED_BITS
    received = measure.sample_bits(trace["time"], trace["data"], vdd / 2, first, count, CHECKER_SAMPLE_NS)
    expected = sent[SETTLE_BITS:SETTLE_BITS + count]
    eye = measure.eye_margin(trace["time"], trace["bb"], expected, first, measure.CLOCK_RISE_NS)
    print(f"code = {found}")
    print(f"code_end = {last}")
    print(f"lag_deg = {lags[found]:.3f}")
    print(f"lag_from_nearest_deg = {lags[found] - lags[nearest]:.3f}")
    print(f"clocks = {clocks}")
    print(f"errors = {measure.count_errors(expected, received)}")
    print(f"eye_mv = {eye * 1e3:.2f}")
    print(f"flag = {1 if trace['pass'][-1] > vdd / 2 else 0}")


def bench_offset(env):
    code = trim_search(env)
    # the centre sits near 78.2 MHz and the samples within 1.6 MHz of it, so the chirp covers
    # 75.2 to 81.2 MHz; a flip outside that window fails the sample in flip_point
    steps, settle = 16, 0.5e-6
    points, frequencies = measure.chirp_phase_points(75.2e6, 81.2e6, steps, settle)
    # the run ends just after the last step's decision has reached DATA
    tstop = points[-1][0] + (CHECKER_SAMPLE_NS - measure.BIT_NS + 10.0) * 1e-9
    extra = "\n".join([f".param trim={code}", ".param amplitude=20m", f".param tstop={tstop:.4e}", phase_source(points)])
    folder = Path(env["SIGNOFF_DIR"])
    centre_header = folder / "centre_header.spice"
    centre_header.write_text(re.sub(r"(?m)^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", Path(env["SIGNOFF_HEADER"]).read_text()))
    runs = {"centre": dict(env, SIGNOFF_HEADER=str(centre_header)), "sample": env}
    vdd = float(env["SIGNOFF_VDD"])
    start_bit = round(settle / (measure.BIT_NS * 1e-9))
    flips = {}
    for tag, run_env in runs.items():
        simulate(run_env, tag, f"ophfsk offset {tag}", deck_body("offset").replace("offset.txt", f"{tag}.txt"), extra=extra)
        table = measure.read_table((folder / f"{tag}.txt").read_text(), ["data", "bb"])
        decisions = measure.sample_bits(table["time"], table["data"], vdd / 2, start_bit, steps, CHECKER_SAMPLE_NS)
        flips[tag] = measure.flip_point(frequencies, decisions)
        levels = [measure.value_at(table["time"], table["bb"], ((start_bit + k) * measure.BIT_NS + measure.CLOCK_RISE_NS) * 1e-9)
                  for k in range(steps)]
        slope = measure.slope_per_hz(frequencies, levels)
        print(f"flip_{tag}_mhz = {flips[tag] / 1e6:.3f}")
        print(f"slope_{tag}_mv_per_mhz = {slope * 1e9:.3f}")
    print(f"offset_mhz = {(flips['sample'] - flips['centre']) / 1e6:.3f}")


def bench_rx(env):
    """The drawn receive chain alone: decisions on each tone held at 10 mV, after the trim."""
    code = trim_search(env)
    hold_bits, judged_bits = 6, 3
    # one more bit of the 100 MHz tone, so that the input runs on past the last decision
    bits = [0] * hold_bits + [1] * (hold_bits + 1)
    points = measure.fsk_phase_points(bits, F0, F1)
    stop = (2 * hold_bits * measure.BIT_NS + CHECKER_SAMPLE_NS + 10.0) * 1e-9
    extra = "\n".join([f".param trim={code}", ".param amplitude=10m", f".param tstop={stop:.4e}", phase_source(points)])
    simulate(env, "rx", "ophfsk_rx tones", deck_body("offset").replace("offset.txt", "rx.txt"), extra=extra)
    table = measure.read_table((Path(env["SIGNOFF_DIR"]) / "rx.txt").read_text(), ["data", "bb"])
    vdd = float(env["SIGNOFF_VDD"])
    wrong = 0
    for tone, first in ((0, hold_bits - judged_bits), (1, 2 * hold_bits - judged_bits)):
        decisions = measure.sample_bits(table["time"], table["data"], vdd / 2, first, judged_bits, CHECKER_SAMPLE_NS)
        wrong += sum(1 for decision in decisions if decision != tone)
        level = measure.value_at(table["time"], table["bb"], ((first + judged_bits - 1) * measure.BIT_NS + measure.CLOCK_RISE_NS) * 1e-9)
        print(f"bb{60 if tone == 0 else 100}_mv = {level * 1e3:.2f}")
    print(f"wrong_decisions = {wrong}")


def bench_quadvos(env):
    """Output shift for 1 mV of threshold on one quad device, against I_T R_L / (pi A_LO) per volt."""
    code = trim_search(env)
    settle, window = 2.0e-6, 0.5e-6
    points = [(0.0, 0.0), (settle, 2 * math.pi * 80e6 * settle)]
    extra = "\n".join([f".param trim={code}", ".param amplitude=20m", f".param tstop={settle:.4e}", phase_source(points)])
    text = simulate(env, "quadvos", "ophfsk quad offset", deck_body("quadvos"), extra=extra)
    figures = measure.parse_figures(text)
    if "tail_a" not in figures or "load_drop_v" not in figures:
        raise measure.MeasureError("the operating point of the quad offset run is missing")
    folder = Path(env["SIGNOFF_DIR"])
    shifts, swing = [], None
    for tag in ("nominal", "shifted"):
        table = measure.read_table((folder / f"{tag}.txt").read_text(), ["mix", "pre"])
        shifts.append(measure.average(table["time"], table["mix"], settle - window, settle))
        swing = measure.peak_from_rms(table["time"], table["pre"], settle - window, settle)
    # each load carries half the tail current at balance
    tail, load = figures["tail_a"], figures["load_drop_v"] / (figures["tail_a"] / 2)
    expected = tail * load * 1e-3 / (math.pi * swing)
    shift = abs(shifts[1] - shifts[0])
    print(f"lo_mv = {swing * 1e3:.1f}")
    print(f"quad_shift_mv = {shift * 1e3:.4f}")
    print(f"quad_expected_mv = {expected * 1e3:.4f}")
    print(f"quad_ratio = {shift / expected:.3f}")


def bench_slicer_offset(env):
    """Input offset of the slicer behind the filter, from a staircase of 0.25 mV a bit."""
    settle_bits, steps, start, step = 3, 81, -10e-3, 0.25e-3
    levels = [start + step * k for k in range(steps)]
    stop = (settle_bits + steps + 1) * measure.BIT_NS * 1e-9
    extra = "\n".join([f".param start={start:.4e}", f".param step={step:.4e}",
                       f".param settle={settle_bits * measure.BIT_NS * 1e-9:.4e}", f".param tstop={stop:.4e}"])
    simulate(env, "slicer_offset", "ophfsk slicer offset", deck_body("slicer_offset"), extra=extra, levels=())
    table = measure.read_table((Path(env["SIGNOFF_DIR"]) / "slicer_offset.txt").read_text(), ["data"])
    vdd = float(env["SIGNOFF_VDD"])
    decisions = measure.sample_bits(table["time"], table["data"], vdd / 2, settle_bits, steps, CHECKER_SAMPLE_NS)
    print(f"offset_mv = {measure.flip_point(levels, decisions) * 1e3:.3f}")


def bench_headroom(env):
    """Design-time, with --schematic: operating point of the chain's stacked nodes with the corner's code."""
    code = trim_search(env)
    text = simulate(env, "headroom", "ophfsk headroom", deck_body("headroom"), extra=f".param trim={code}")
    figures = measure.parse_figures(text)
    for name in ("pre_v", "rf_port_v", "quad_source_v", "tail_v", "mix_v", "vcmi_v", "rf_vdsat_v", "tail_vdsat_v"):
        if name not in figures:
            raise measure.MeasureError(f"{name} missing from the operating point")
        print(f"{name} = {figures[name]:.4f}")
    print(f"rf_margin_v = {figures['quad_source_v'] - figures['tail_v'] - figures['rf_vdsat_v']:.4f}")
    print(f"tail_margin_v = {figures['tail_v'] - figures['tail_vdsat_v']:.4f}")


def bench_lag_sweep(env):
    """Design-time: the lattice lag from 40 to 120 MHz for every code, at the corner's supply and temperature."""
    code = trim_search(env)
    simulate(env, "lag_sweep", "ophfsk lag sweep", deck_body("lag_sweep"), extra=f".param trim={code}")
    folder = Path(env["SIGNOFF_DIR"])
    for each in range(8):
        table = measure.read_table((folder / f"lag_code{each}").read_text(), ["lag"])
        if len(table["time"]) != 33:
            raise measure.MeasureError(f"lag_code{each} does not hold 33 frequencies")
        lags = [measure.lag_degrees(-value) for value in table["lag"]]
        print(f"lag80_code{each}_deg = {lags[16]:.3f}")


def bench_supply_sweep(env):
    """Design-time: average supply current over 16 bits of alternating tones at 10 mV."""
    code = trim_search(env)
    bits = [0, 1] * 8
    stop = len(bits) * measure.BIT_NS * 1e-9
    points = measure.fsk_phase_points(bits, F0, F1)
    extra = "\n".join([f".param trim={code}", ".param amplitude=10m", f".param tstop={stop:.4e}", phase_source(points)])
    simulate(env, "supply_sweep", "ophfsk supply current", deck_body("supply_sweep"), extra=extra)
    table = measure.read_table((Path(env["SIGNOFF_DIR"]) / "supply.txt").read_text(), ["supply"])
    supply = -measure.average(table["time"], table["supply"], 4 * measure.BIT_NS * 1e-9, (len(bits) - 1) * measure.BIT_NS * 1e-9)
    print(f"supply_ma = {supply * 1e3:.4f}")


def bench_standby(env):
    code = trim_search(env)
    # the stop lies 10 ns after the last falling clock edge, 40 ns before the next rise would be.
    # a slicer that never decided resolves high at the fast corner and towards the input's tone at
    # the others, so the held decision is the 60 MHz tone's 0 and the input turns to 100 MHz at the
    # stop, for the first microsecond while the mirrors still carry current
    stop = ((STANDBY_BITS - 1) * measure.BIT_NS + CHECKER_SAMPLE_NS + 10.0) * 1e-9
    read, end = stop + STANDBY_READ_US * 1e-6, stop + STANDBY_RUN_US * 1e-6
    tstop = end + 10e-9
    points = [(0.0, 0.0), (stop, 2 * math.pi * F0 * stop), (tstop, 2 * math.pi * (F0 * stop + F1 * (tstop - stop)))]
    extra = "\n".join([
        f".param trim={code}", ".param amplitude=10m", f".param pulses={STANDBY_BITS}", f".param stop={stop:.4e}",
        ".param ramp=10n", f".param rest={stop + STANDBY_REST_US * 1e-6:.4e}", f".param tstop={tstop:.4e}",
        f".param step={STANDBY_STEP}", phase_source(points)])
    simulate(env, "standby", "ophfsk standby", deck_body("standby"), extra=extra, levels=())

    table = measure.read_table((Path(env["SIGNOFF_DIR"]) / "standby.txt").read_text(),
                               ["data", "supply", "nbias", "vcmi", "bb"])
    vdd = float(env["SIGNOFF_VDD"])
    first = STANDBY_BITS - STANDBY_JUDGED_BITS
    decisions = measure.sample_bits(table["time"], table["data"], vdd / 2, first, STANDBY_JUDGED_BITS, CHECKER_SAMPLE_NS)
    last_sample = ((STANDBY_BITS - 1) * measure.BIT_NS + CHECKER_SAMPLE_NS) * 1e-9
    before = decisions[-1]
    after = 1 if measure.value_at(table["time"], table["data"], end) > vdd / 2 else 0
    held = measure.held_level(table["time"], table["data"], vdd / 2, last_sample, end)
    right = decisions.count(0)
    window = STANDBY_WINDOW_NS * 1e-9

    def current(at):
        return -measure.average(table["time"], table["supply"], at - window, at)

    print(f"right_decisions = {right}")
    print(f"data_before = {before}")
    print(f"data_after = {after}")
    print(f"data_held = {1 if right == STANDBY_JUDGED_BITS and held == before == after else 0}")
    print(f"active_ua = {current(stop - 10e-9) * 1e6:.2f}")
    print(f"standby_time_us = {STANDBY_READ_US:.1f}")
    print(f"standby_ua = {current(read) * 1e6:.4f}")
    for after_us in STANDBY_TRACE_US:
        print(f"standby_{after_us:.0f}us_ua = {current(stop + after_us * 1e-6) * 1e6:.4f}")
    for name in ("nbias", "vcmi"):
        print(f"{name}_standby_v = {measure.value_at(table['time'], table[name], read):.4f}")


def bench_wake(env):
    code = trim_search(env)
    bit_s = measure.BIT_NS * 1e-9
    wake = WAKE_LEAD_BITS * bit_s
    bits = measure.prbs7(WAKE_LEAD_BITS + WAKE_LIMIT_BITS + WAKE_CLEAN_BITS + 2)
    stop = (len(bits) - 1) * bit_s
    extra = "\n".join([
        f".param trim={code}", ".param amplitude=10m", f".param wake={wake:.4e}", ".param ramp=10n",
        f".param tstop={stop:.4e}", f".param step={WAKE_STEP}", phase_source(measure.fsk_phase_points(bits, F0, F1))])
    simulate(env, "wake", "ophfsk wake", deck_body("wake"), extra=extra, levels=())

    table = measure.read_table((Path(env["SIGNOFF_DIR"]) / "wake.txt").read_text(),
                               ["data", "supply", "nbias", "vcmi", "bb"])
    vdd = float(env["SIGNOFF_VDD"])
    count = WAKE_LIMIT_BITS + WAKE_CLEAN_BITS
    received = measure.sample_bits(table["time"], table["data"], vdd / 2, WAKE_LEAD_BITS, count, CHECKER_SAMPLE_NS)
    sent = bits[WAKE_LEAD_BITS:WAKE_LEAD_BITS + count]
    first = measure.first_clean_run(sent, received, WAKE_CLEAN_BITS)
    if first is None:
        raise measure.MeasureError(f"no {WAKE_CLEAN_BITS} error-free bits within {count} bits of the bias step")
    margins = measure.bit_margins(table["time"], table["bb"], sent, WAKE_LEAD_BITS, measure.CLOCK_RISE_NS)
    steady = [a == b and margin >= WAKE_MARGIN_MV * 1e-3 for a, b, margin in zip(sent, received, margins)]
    settled = measure.first_run(steady, WAKE_CLEAN_BITS)
    if settled is None:
        raise measure.MeasureError(f"no {WAKE_CLEAN_BITS} bits with {WAKE_MARGIN_MV} mV at the slicer after the bias step")
    print(f"wake_us = {first * bit_s * 1e6:.2f}")
    print(f"wake_bits = {first}")
    print(f"wake_margin_us = {settled * bit_s * 1e6:.2f}")
    print(f"eye_mv = {min(margins[settled:]) * 1e3:.2f}")
    print(f"errors_after_wake = {measure.count_errors(sent[first:], received[first:])}")
    for name in ("nbias", "vcmi"):
        settle = measure.settling_time(table["time"], table[name], wake, WAKE_SETTLE_SHARE * table[name][-1])
        print(f"{name}_standby_v = {table[name][0]:.4f}")
        print(f"{name}_final_v = {table[name][-1]:.4f}")
        print(f"{name}_settle_us = {settle * 1e6:.3f}")
    start = (WAKE_LEAD_BITS + first) * bit_s
    print(f"supply_ma = {-measure.average(table['time'], table['supply'], start, table['time'][-1]) * 1e3:.4f}")


def bench_cal_wake(env):
    lags = code_lags(env)
    link_checker(env)
    bit_s = measure.BIT_NS * 1e-9
    wake = WAKE_LEAD_BITS * bit_s
    cal_rise = wake + (CAL_WAKE_BITS * measure.BIT_NS + 30.0) * 1e-9
    cal_fall = cal_rise + (CAL_CLOCK_LIMIT + 2) * bit_s
    cal_again = cal_fall + CAL_LOW_BITS * bit_s
    stop = cal_again + (CAL_CLOCK_LIMIT + 2) * bit_s
    points = [(0.0, 0.0), (stop, 2 * math.pi * CAL_TONE_HZ * stop)]
    extra = "\n".join([
        ".param trim=3", ".param amplitude=20m", f".param wake={wake:.4e}", ".param ramp=10n",
        f".param cal_rise={cal_rise:.4e}", f".param cal_fall={cal_fall:.4e}", f".param cal_again={cal_again:.4e}",
        f".param tstop={stop:.4e}", f".param step={CAL_WAKE_STEP}", phase_source(points)])
    simulate(env, "cal_wake", "ophfsk calibration after a wake", deck_body("cal_wake"), extra=extra)

    vdd = float(env["SIGNOFF_VDD"])
    names = ["done", "code3", "code2", "code1", "code0", "nbias", "vcmi"]
    trace = measure.read_table((Path(env["SIGNOFF_DIR"]) / "cal_wake.txt").read_text(), names)
    found = []
    for start, end in ((cal_rise, cal_fall), (cal_again, stop)):
        done_at = measure.rising_edge(trace["time"], trace["done"], vdd / 2, start)
        if done_at is None or done_at > end:
            raise measure.MeasureError(f"CAL_DONE did not rise within the search that CAL started at {start:.4e} s")
        code = measure.code_at(trace, ["code3", "code2", "code1", "code0"], vdd / 2, done_at + 20e-9)
        found.append((code, measure.clock_edges_between(start, done_at)))
    (code, clocks), (settled, settled_clocks) = found
    print(f"cal_after_wake_us = {(cal_rise - wake) * 1e6:.3f}")
    print(f"vcmi_at_cal_v = {measure.value_at(trace['time'], trace['vcmi'], cal_rise):.4f}")
    print(f"vcmi_final_v = {trace['vcmi'][-1]:.4f}")
    print(f"code = {code}")
    print(f"code_settled = {settled}")
    print(f"code_shift = {abs(code - settled)}")
    print(f"clocks = {clocks}")
    print(f"clocks_settled = {settled_clocks}")
    print(f"lag_deg = {lags[code]:.3f}")
    print(f"lag_settled_deg = {lags[settled]:.3f}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: run_bench.py phase|step|prbs|prbs_5mv|corrupt|offset|cal|rx|codes|quadvos|slicer_offset|lag_sweep|supply_sweep|tones|headroom|standby|wake|cal_wake")
    env = environment()
    benches = {
        "phase": lambda: bench_phase(env),
        "step": lambda: bench_step(env),
        "prbs": lambda: bench_prbs(env, "10m"),
        "prbs_5mv": lambda: bench_prbs(env, "5m"),
        "corrupt": lambda: bench_prbs(env, "10m", corrupt=True),
        "offset": lambda: bench_offset(env),
        "cal": lambda: bench_cal(env),
        "rx": lambda: bench_rx(env),
        "codes": lambda: bench_codes(env),
        "quadvos": lambda: bench_quadvos(env),
        "slicer_offset": lambda: bench_slicer_offset(env),
        "lag_sweep": lambda: bench_lag_sweep(env),
        "supply_sweep": lambda: bench_supply_sweep(env),
        "tones": lambda: bench_tones(env),
        "headroom": lambda: bench_headroom(env),
        "standby": lambda: bench_standby(env),
        "wake": lambda: bench_wake(env),
        "cal_wake": lambda: bench_cal_wake(env),
    }
    if argv[1] not in benches:
        raise SystemExit(f"unknown bench {argv[1]}")
    try:
        benches[argv[1]]()
    except measure.MeasureError as error:
        print(f"run_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
