"""Measurements on ngspice output for the ophfsk testbenches."""

import math
import re

BIT_NS = 100.0
CLOCK_RISE_NS = 70.0


class MeasureError(Exception):
    pass


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1), oldest bit first, as the checker predicts it."""
    if not 0 < state < 0x80:
        raise MeasureError(f"prbs7 seed {state} is not a 7-bit nonzero state")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def fsk_phase_points(bits, f0_hz, f1_hz, bit_s=BIT_NS * 1e-9):
    """Breakpoints (time, phase in radians) of continuous-phase FSK; phase is linear within each bit."""
    points, phase = [(0.0, 0.0)], 0.0
    for index, bit in enumerate(bits):
        phase += 2 * math.pi * (f1_hz if bit else f0_hz) * bit_s
        points.append(((index + 1) * bit_s, phase))
    return points


def chirp_phase_points(f_start_hz, f_stop_hz, steps, settle_s, bit_s=BIT_NS * 1e-9):
    """A settling tone at f_start, then one frequency step per bit from f_start to f_stop."""
    points, phase, time = [(0.0, 0.0)], 0.0, 0.0
    frequencies = [f_start_hz + (f_stop_hz - f_start_hz) * k / (steps - 1) for k in range(steps)]
    phase += 2 * math.pi * f_start_hz * settle_s
    time += settle_s
    points.append((time, phase))
    for frequency in frequencies:
        phase += 2 * math.pi * frequency * bit_s
        time += bit_s
        points.append((time, phase))
    return points, frequencies


def read_table(text, names):
    """Columns of an ngspice wrdata file (time and value pairs) under the given names."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"line {number} of the table is not numeric: {line[:60]!r}")
        if len(values) != 2 * len(names):
            raise MeasureError(f"line {number} has {len(values)} columns, {2 * len(names)} expected")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError("the table holds fewer than two rows")
    table = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        table[name] = [row[2 * index + 1] for row in rows]
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the table's time column goes backwards")
    return table


def value_at(times, values, at):
    """Linear interpolation of a sampled waveform."""
    if not times or at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at:g} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def average(times, values, start, stop):
    """Time average by the trapezoid rule between start and stop."""
    if not stop > start:
        raise MeasureError("an average needs stop after start")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    points = [(start, value_at(times, values, start)), *inside, (stop, value_at(times, values, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def peak_from_rms(times, values, start, stop):
    """Peak amplitude of a sine from its RMS over a window, less its mean."""
    mean = average(times, values, start, stop)
    power = average(times, [(v - mean) ** 2 for v in values], start, stop)
    return math.sqrt(2 * power)


def sample_bits(times, values, threshold, first_bit, count, offset_ns):
    """Logic levels of a waveform sampled once per bit, offset_ns after each bit boundary."""
    bits = []
    for index in range(first_bit, first_bit + count):
        level = value_at(times, values, (index * BIT_NS + offset_ns) * 1e-9)
        bits.append(1 if level > threshold else 0)
    return bits


def rising_edge(times, values, threshold, after):
    """First time after a given instant at which a waveform rises through the threshold, or None."""
    previous = None
    for time, value in zip(times, values):
        if time <= after:
            previous = value
            continue
        if previous is not None and previous <= threshold < value:
            return time
        previous = value
    return None


def clock_edges_between(start, stop, bit_ns=BIT_NS, offset_ns=CLOCK_RISE_NS):
    """Rising clock edges (offset_ns into each bit) after start and up to stop, in seconds."""
    if stop < start:
        raise MeasureError(f"the span from {start:g} s to {stop:g} s runs backwards")
    first = math.floor((start * 1e9 - offset_ns) / bit_ns) + 1
    last = math.floor((stop * 1e9 - offset_ns) / bit_ns)
    return max(0, last - first + 1)


def code_at(table, names, threshold, at):
    """Binary code read from logic waveforms at one instant, the first name the most significant."""
    code = 0
    for name in names:
        code = 2 * code + (1 if value_at(table["time"], table[name], at) > threshold else 0)
    return code


def count_errors(sent, received):
    """Bits that differ between what was sent and what came back, position by position."""
    if len(sent) != len(received):
        raise MeasureError(f"{len(sent)} bits sent and {len(received)} received")
    if not sent:
        raise MeasureError("no bits to compare")
    return sum(1 for a, b in zip(sent, received) if a != b)


def lag_degrees(phase_degrees):
    """The lag of a phase in degrees, folded into 0 to 360 (a lattice all-pass lags by 0 to 360)."""
    return (-phase_degrees) % 360.0


def choose_trim(lags, target=90.0):
    """The trim code whose lag is nearest the target; the lower code wins an exact tie."""
    if not lags:
        raise MeasureError("no trim code was simulated")
    for code, lag in lags.items():
        if lag is None or math.isnan(lag):
            raise MeasureError(f"trim code {code} has no lag")
    return min(sorted(lags), key=lambda code: abs(lags[code] - target))


def flip_point(frequencies, decisions):
    """Point of a rising sweep (a frequency or an input level) at which the decisions change from 0 to 1.

    The sweep is uniform, starts on the 0 side and ends on the 1 side. Near the threshold the ripple can
    toggle a few decisions, so the change is placed by the count of zeros: with k zeros it lies midway
    between step k - 1 and step k, as a clean sweep would have it.
    """
    if len(frequencies) != len(decisions) or len(decisions) < 4:
        raise MeasureError("the sweep and its decisions differ in length or are too short")
    if any(bit not in (0, 1) for bit in decisions):
        raise MeasureError("a decision is neither 0 nor 1")
    if decisions[:2] != [0, 0] or decisions[-2:] != [1, 1]:
        raise MeasureError("the sweep does not run from two 0 decisions to two 1 decisions: inverted, stuck or out of range")
    step = (frequencies[-1] - frequencies[0]) / (len(frequencies) - 1)
    if step <= 0 or any(abs(b - a - step) > 1e-6 * abs(step) for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("the sweep's frequencies are not uniform and rising")
    zeros = decisions.count(0)
    return frequencies[0] + step * (zeros - 0.5)


def slope_per_hz(frequencies, levels):
    """Least-squares slope of a level against frequency."""
    if len(frequencies) != len(levels) or len(levels) < 2:
        raise MeasureError("a slope needs at least two points of each")
    mean_f = sum(frequencies) / len(frequencies)
    mean_v = sum(levels) / len(levels)
    spread = sum((f - mean_f) ** 2 for f in frequencies)
    if spread == 0:
        raise MeasureError("a slope needs more than one frequency")
    return sum((f - mean_f) * (v - mean_v) for f, v in zip(frequencies, levels)) / spread


def spread_percent(first, second):
    """Difference of two levels of the same sign as a share of the larger; a level of the wrong sign is an error."""
    if first <= 0 or second <= 0:
        raise MeasureError(f"levels {first} and {second} are not both on their own side of the threshold")
    return 100.0 * abs(first - second) / max(first, second)


def bit_margins(times, values, sent, first_bit, offset_ns):
    """Slicer input at each decision instant, signed so that a right decision is positive."""
    if any(bit not in (0, 1) for bit in sent):
        raise MeasureError("a sent bit is neither 0 nor 1")
    margins = []
    for index, bit in enumerate(sent, first_bit):
        level = value_at(times, values, (index * BIT_NS + offset_ns) * 1e-9)
        margins.append(level if bit else -level)
    return margins


def eye_margin(times, values, sent, first_bit, offset_ns):
    """Smallest slicer input at the decision instants, signed so that a right decision is positive."""
    if not sent:
        raise MeasureError("no bits to measure the eye on")
    return min(bit_margins(times, values, sent, first_bit, offset_ns))


LOG_FAULTS = re.compile(
    r"(?im)^.*(\berror\b|timestep too small|simulation\(s\) aborted|failed!|no such vector|redefinition of \.subckt).*$")


def log_faults(text):
    """Lines of an ngspice log that void its run; a redefined subcircuit means a stale copy was simulated."""
    return [match.group(0).strip() for match in LOG_FAULTS.finditer(text)]


OP_FAULTS = re.compile(
    r"(?im)^.*(source stepping failed|transient op started|transient op failed|operating point could not be simulated).*$")


def op_failures(text):
    """Lines of an ngspice log that show its operating point failed.

    Once gmin and source stepping have failed, ngspice falls back to a transient op (a ramp of the sources)
    and carries on with exit code 0. A failed gmin stepping alone is no failure, because source stepping
    follows it and may complete.
    """
    return [match.group(0).strip() for match in OP_FAULTS.finditer(text)]


def first_run(flags, length):
    """Index of the first of `length` true flags in a row, or None."""
    if length < 1:
        raise MeasureError("a run needs at least one bit")
    run = 0
    for index, flag in enumerate(flags):
        run = run + 1 if flag else 0
        if run == length:
            return index - length + 1
    return None


def first_clean_run(sent, received, length):
    """Index of the first of `length` bits in a row that came back right, or None."""
    if len(sent) != len(received):
        raise MeasureError(f"{len(sent)} bits sent and {len(received)} received")
    return first_run([a == b for a, b in zip(sent, received)], length)


def held_level(times, values, threshold, start, stop):
    """The logic level that a waveform keeps from start to stop, or None if it crosses the threshold."""
    if not stop > start:
        raise MeasureError("a held level needs stop after start")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    levels = [value_at(times, values, start), value_at(times, values, stop)]
    levels += [v for t, v in zip(times, values) if start < t < stop]
    high = [level > threshold for level in levels]
    if all(high):
        return 1
    if not any(high):
        return 0
    return None


def settling_time(times, values, start, band):
    """Time after start at which a waveform last leaves a band about its final value, or 0 if it never does."""
    if start < times[0] or start >= times[-1]:
        raise MeasureError(f"time {start:g} s lies outside the waveform")
    final = values[-1]
    last = start
    for time, value in zip(times, values):
        if time > start and abs(value - final) > band:
            last = time
    return last - start


def parse_figures(text):
    """Lines 'name = number' from an ngspice log, the last value of each name."""
    figures = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", text):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value} is not a number")
    return figures
