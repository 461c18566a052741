"""Fits of the ophfsk real-number model to block simulations."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

F60, F80, F100 = 60e6, 80e6, 100e6
BOLTZMANN = 1.380649e-23


def _figure(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is missing from the simulation output")
    return value


def fit_phase(text):
    """Preamplifier gains and the trimmed lattice from the log of the phase deck."""
    figures = measure.parse_figures(text)
    names = ("preamp_gain60", "preamp_gain80", "preamp_gain100", "mag60", "mag100")
    values = {name: _figure(figures, name) for name in names}
    if any(values[name] <= 0 for name in names):
        raise MeasureError("a gain or magnitude of the phase run is not positive")
    lag = measure.lag_degrees(_figure(figures, "phase80"))
    if not 30 < lag < 150:
        raise MeasureError(f"the lattice lags {lag:.1f} deg at 80 MHz, not an all-pass near a quarter period")
    return {
        "preamp_gain60": values["preamp_gain60"],
        "preamp_gain100": values["preamp_gain100"],
        "lattice_lag80_deg": lag,
        "lattice_magnitude60": values["mag60"],
        "lattice_magnitude100": values["mag100"],
    }, values["preamp_gain80"]


def fit_code_lags(text, codes=16, prefix="phase80"):
    """Lattice lag of every code, in order, from the phase80_codeN figures of the lattice deck (or those
    of another frequency, under their own prefix)."""
    figures = measure.parse_figures(text)
    lags = []
    for code in range(codes):
        lag = measure.lag_degrees(_figure(figures, f"{prefix}_code{code}"))
        if not 30 < lag < 150:
            raise MeasureError(f"code {code} lags {lag:.1f} deg in {prefix}, not an all-pass near a quarter period")
        lags.append(lag)
    return lags


def pole_hz(ratio60_to_100):
    """Pole of |H| = H0 / sqrt(1 + (f/fp)^2) through the points at 60 and 100 MHz, as the model takes it."""
    square = ratio60_to_100 ** 2
    if not 1 < square < (F100 / F60) ** 2:
        raise MeasureError(f"a ratio of {ratio60_to_100:.4f} from 60 to 100 MHz fits no single pole")
    return math.sqrt((F100 ** 2 - square * F60 ** 2) / (square - 1))


def preamp_roll_off(gain60, gain100, frequency):
    """|H(f)| / |H(0)| of the model's preamplifier pole."""
    return 1 / math.sqrt(1 + (frequency / pole_hz(gain60 / gain100)) ** 2)


def fundamental(times, values, frequency, start, stop):
    """Amplitude of the component at one frequency over a window of whole periods."""
    inside = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(inside) < 16:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds too few samples")
    cosine = sine = 0.0
    for (t0, v0), (t1, v1) in zip(inside, inside[1:]):
        width = t1 - t0
        cosine += width * (v0 * math.cos(2 * math.pi * frequency * t0) + v1 * math.cos(2 * math.pi * frequency * t1)) / 2
        sine += width * (v0 * math.sin(2 * math.pi * frequency * t0) + v1 * math.sin(2 * math.pi * frequency * t1)) / 2
    span = inside[-1][0] - inside[0][0]
    return 2 * math.hypot(cosine, sine) / span


def tanh_fundamental(linear, limit, points=256):
    """Fundamental amplitude of limit * tanh(linear * sin(x) / limit)."""
    total = sum(math.tanh(linear * math.sin(2 * math.pi * (k + 0.5) / points) / limit)
                * math.sin(2 * math.pi * (k + 0.5) / points) for k in range(points))
    return 2 * limit * total / points


def _golden(cost, low, high, steps=80):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(steps):
        if cost(math.exp(c)) < cost(math.exp(d)):
            b = d
        else:
            a = c
        c, d = b - ratio * (b - a), a + ratio * (b - a)
    return math.exp((a + b) / 2)


def fit_limit(amplitudes, swings, attenuation=1.0):
    """Limiting level of an amplifier that limits as a tanh and then rolls off by attenuation at the
    frequency of the swings, from the fundamental of its output at rising input amplitudes.

    The smallest amplitude sets the small-signal gain; the limit is the tanh scale, before the roll-off,
    that fits the compression of the others.
    """
    if len(amplitudes) != len(swings) or len(amplitudes) < 3:
        raise MeasureError("the limit fit needs at least three amplitudes and as many swings")
    if any(a <= 0 for a in amplitudes) or any(s <= 0 for s in swings) or not 0 < attenuation <= 1:
        raise MeasureError("an amplitude, swing or attenuation of the limit fit is out of range")
    order = sorted(range(len(amplitudes)), key=lambda k: amplitudes[k])
    gain = swings[order[0]] / amplitudes[order[0]]
    if swings[order[-1]] / amplitudes[order[-1]] > 0.98 * gain:
        raise MeasureError("the swing does not compress over the amplitudes given")

    def cost(limit):
        return sum((attenuation * tanh_fundamental(gain * amplitudes[k] / attenuation, limit) / swings[k] - 1) ** 2
                   for k in order[1:])

    limit = _golden(cost, 0.01, 10.0)
    if not 0.011 < limit < 9.9:
        raise MeasureError(f"the limit fit ran to the end of its range ({limit:.3g} V)")
    return limit, gain


def preamp_swings(text, levels, hold_s, window_s, frequency=F80):
    """Fundamental of pre over the last window of each held input level of the preamplifier deck."""
    table = measure.read_table(text, ["pre"])
    swings = []
    for index in range(len(levels)):
        stop = (index + 1) * hold_s
        swings.append(fundamental(table["time"], table["pre"], frequency, stop - window_s, stop))
    return swings


def product_mean(lo_amplitude, rf_amplitude, lag_rad, lo_port, rf_port, points=256):
    """Mean of tanh(lo sin x / lo_port) tanh(rf sin(x - lag) / rf_port) over a period."""
    total = 0.0
    for k in range(points):
        x = 2 * math.pi * (k + 0.5) / points
        total += math.tanh(lo_amplitude * math.sin(x) / lo_port) * math.tanh(rf_amplitude * math.sin(x - lag_rad) / rf_port)
    return total / points


def fit_multiplier(text, smallest_v=0.02):
    """Gain and port scales of gain * tanh(x / lo_port) * tanh(x / rf_port) from the DC sweep of the core.

    At DC the lattice passes the drive unchanged, so both ports see the same x. The even part of the
    sweep is fitted, because the odd part holds only the mismatch of the two sides.
    """
    table = measure.read_table(text, ["drive", "mix"])
    drive, mix = table["drive"], table["mix"]
    if len(drive) < 9:
        raise MeasureError("the multiplier sweep holds fewer than nine points")
    points = []
    for x, y in zip(drive, mix):
        if abs(x) >= smallest_v:
            mirror = min(range(len(drive)), key=lambda k: abs(drive[k] + x))
            points.append((abs(x), (y + mix[mirror]) / 2))
    if len(points) < 6:
        raise MeasureError("the multiplier sweep has too few points away from balance")
    widest = max(x for x, _ in points)
    top = max(y for _, y in points)
    bottom = min(y for _, y in points)
    if top <= 0 or abs(bottom) > 0.5 * top:
        raise MeasureError("the multiplier output is not an even, positive product of its drive")

    def residual(gain, lo_port, rf_port):
        return sum((gain * math.tanh(x / lo_port) * math.tanh(x / rf_port) - y) ** 2 for x, y in points)

    # the gain is linear: solve it in closed form for each pair of scales
    def best_gain(lo_port, rf_port):
        shape = [math.tanh(x / lo_port) * math.tanh(x / rf_port) for x, _ in points]
        return sum(s * y for s, (_, y) in zip(shape, points)) / sum(s * s for s in shape)

    best = None
    scales = [widest * 0.01 * 1.06 ** k for k in range(80)]
    for lo_port in scales:
        for rf_port in scales:
            if rf_port < lo_port:
                continue
            gain = best_gain(lo_port, rf_port)
            error = residual(gain, lo_port, rf_port)
            if best is None or error < best[0]:
                best = (error, gain, lo_port, rf_port)
    _, gain, lo_port, rf_port = best
    return {"multiplier_gain_v": gain, "lo_port_v": lo_port, "rf_port_v": rf_port}


def lattice_shape(lag80_deg, magnitude60, magnitude100):
    """Gain k and the normalised time constants w80 a, w80 b of the lattice k (1 - s a)/(1 + s b).

    The lag at 80 MHz and the magnitude ratio from 60 to 100 MHz fix a and b, the 60 MHz magnitude
    fixes k. The model solves the same equations at its start.
    """
    lag = math.radians(lag80_deg)
    target = (magnitude60 / magnitude100) ** 2

    def ratio(lead, trail):
        return (1 + (0.75 * lead) ** 2) * (1 + (1.25 * trail) ** 2) / ((1 + (0.75 * trail) ** 2) * (1 + (1.25 * lead) ** 2))

    if not 0 < lag < math.pi or target <= 1:
        raise MeasureError("the lattice lag or magnitudes fit no loaded all-pass")
    low = math.tan(lag - math.pi / 2) + 1e-9 if lag > math.pi / 2 else 1e-9
    high = math.tan(lag / 2)
    for _ in range(80):
        lead = (low + high) / 2
        trail = math.tan(lag - math.atan(lead))
        if ratio(lead, trail) > target:
            low = lead
        else:
            high = lead
    gain = magnitude60 * math.sqrt((1 + (0.75 * trail) ** 2) / (1 + (0.75 * lead) ** 2))
    return gain, lead, trail


def lattice_response(parameters, frequency):
    """Magnitude and lag (rad) of the model's lattice at one frequency."""
    gain, lead, trail = lattice_shape(parameters["lattice_lag80_deg"], parameters["lattice_magnitude60"],
                                      parameters["lattice_magnitude100"])
    scale = frequency / F80
    magnitude = gain * math.sqrt((1 + (scale * lead) ** 2) / (1 + (scale * trail) ** 2))
    return magnitude, math.atan(scale * lead) + math.atan(scale * trail)


def tone_points(text, segments, window_s):
    """Drive amplitude and mean output over the last window of each tone segment of the core transient.

    segments lists (frequency, stop time) in order.
    """
    table = measure.read_table(text, ["drive", "mix"])
    points = []
    for frequency, stop in segments:
        amplitude = fundamental(table["time"], table["drive"], frequency, stop - window_s, stop)
        points.append((frequency, amplitude, measure.average(table["time"], table["mix"], stop - window_s, stop)))
    return points


def fit_conversion(points, parameters):
    """Multiplier gain and the delay of its RF path from the mean output at tones of known drive.

    The port scales come from the DC sweep and the lattice from the AC run; the gain is solved in
    closed form for each delay on a grid of 1 ps.
    """
    if len(points) < 2 or len({frequency for frequency, _, _ in points}) < 2:
        raise MeasureError("the conversion fit needs tones at two frequencies at least")
    best = None
    for step in range(-300, 301):
        delay = step * 1e-12
        shapes = []
        for frequency, amplitude, _ in points:
            magnitude, lag = lattice_response(parameters, frequency)
            shapes.append(product_mean(amplitude, magnitude * amplitude, lag + 2 * math.pi * frequency * delay,
                                       parameters["lo_port_v"], parameters["rf_port_v"], points=128))
        power = sum(shape * shape for shape in shapes)
        if power == 0:
            continue
        gain = sum(shape * mean for shape, (_, _, mean) in zip(shapes, points)) / power
        error = sum((gain * shape - mean) ** 2 for shape, (_, _, mean) in zip(shapes, points))
        if best is None or error < best[0]:
            best = (error, gain, delay)
    _, gain, delay = best
    if gain <= 0 or abs(delay) >= 0.299e-9:
        raise MeasureError(f"the conversion fit ran out of range (gain {gain:.3g} V, delay {delay * 1e9:.3f} ns)")
    return {"multiplier_gain_v": gain, "multiplier_delay_ns": delay * 1e9}


def fit_pole(frequencies, magnitudes, highest_ratio=2.0):
    """One pole from an AC magnitude: 1/|H|^2 is linear in f^2 below highest_ratio times the pole."""
    if len(frequencies) != len(magnitudes) or len(frequencies) < 4:
        raise MeasureError("a pole fit needs at least four points of each")
    if any(m <= 0 or not math.isfinite(m) for m in magnitudes):
        raise MeasureError("a magnitude of the pole fit is not positive")
    start = magnitudes[0]
    if magnitudes[-1] > start / math.sqrt(2):
        raise MeasureError("the response does not fall 3 dB over the frequencies given")
    corner = next(f for f, m in zip(frequencies, magnitudes) if m <= start / math.sqrt(2))
    chosen = [(f * f, 1 / (m * m)) for f, m in zip(frequencies, magnitudes) if f <= highest_ratio * corner]
    if len(chosen) < 3:
        raise MeasureError("too few points below the pole")
    count = len(chosen)
    mean_x = sum(x for x, _ in chosen) / count
    mean_y = sum(y for _, y in chosen) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in chosen) / sum((x - mean_x) ** 2 for x, _ in chosen)
    intercept = mean_y - slope * mean_x
    if slope <= 0 or intercept <= 0:
        raise MeasureError("the response is no low-pass")
    return math.sqrt(intercept / slope)


def fit_poles(text):
    """Multiplier load pole from the output impedance, filter pole from the filter's own transfer."""
    table = measure.read_table(text, ["load", "filter"])
    return {
        "load_pole_mhz": fit_pole(table["time"], table["load"]) / 1e6,
        "filter_pole_mhz": fit_pole(table["time"], table["filter"]) / 1e6,
    }


def two_pole_corner_hz(first_hz, second_hz):
    """-3 dB frequency of two real poles in cascade, from (1 + (f/p1)^2)(1 + (f/p2)^2) = 2."""
    if not (first_hz > 0 and second_hz > 0):
        raise MeasureError("both poles must be positive")
    a, b = 1 / first_hz ** 2, 1 / second_hz ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b)) / (2 * a * b)
    return math.sqrt(square)


def crossings(times, values, threshold, rising):
    """Times at which a waveform crosses a threshold in one direction, interpolated."""
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - threshold, values[k] - threshold
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b))
    return found


def fit_slicer(text, levels, first_bit, toggle_bits, vdd):
    """Offset from a rising staircase of levels and clock-to-DATA delay from the toggling bits after it.

    levels are the differential inputs of the staircase bits, which start at first_bit; each later
    bit of toggle_bits flips DATA once.
    """
    table = measure.read_table(text, ["data", "clock"])
    times, data, clock = table["time"], table["data"], table["clock"]
    decisions = measure.sample_bits(times, data, vdd / 2, first_bit, len(levels), 120.0)
    offset = measure.flip_point(levels, decisions)
    edges = crossings(times, clock, vdd / 2, rising=True)
    changes = sorted(crossings(times, data, vdd / 2, True) + crossings(times, data, vdd / 2, False))
    start = (first_bit + len(levels)) * measure.BIT_NS * 1e-9
    delays = []
    for bit in range(toggle_bits):
        bit_start = start + bit * measure.BIT_NS * 1e-9
        edge = next((t for t in edges if bit_start < t < bit_start + measure.BIT_NS * 1e-9), None)
        if edge is None:
            raise MeasureError(f"no clock edge in toggle bit {bit}")
        change = next((t for t in changes if edge < t < edge + 50e-9), None)
        if change is None:
            raise MeasureError(f"DATA did not change within 50 ns of the clock edge in toggle bit {bit}")
        delays.append(change - edge)
    return {"slicer_offset_v": offset, "clk_to_data_ns": sum(delays) / len(delays) * 1e9}


def fit_noise(table_text, log_text, band=(60e6, 100e6), integrated=(50e6, 110e6)):
    """Input-referred density over a band (rms mean) and its integral over a wider band, from .noise.

    The log must also show that the kit's poly resistors make the thermal noise 4kTR/2 of a divider.
    """
    table = measure.read_table(table_text, ["density"])
    frequency, density = table["time"], table["density"]
    if any(d <= 0 or not math.isfinite(d) for d in density):
        raise MeasureError("the noise density is not positive")
    for low, high in (band, integrated):
        if low < frequency[0] or high > frequency[-1]:
            raise MeasureError(f"the noise run does not span {low / 1e6:g} to {high / 1e6:g} MHz")
    power = [d * d for d in density]
    mean_square = measure.average(frequency, power, *band)
    total = measure.average(frequency, power, *integrated) * (integrated[1] - integrated[0])

    figures = measure.parse_figures(log_text)
    ohms = _figure(figures, "resistor_ohm")
    kelvin = _figure(figures, "corner_temp") + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * ohms / 2)
    ratio = _figure(figures, "resistor_noise") / expected
    if not 0.8 < ratio < 1.25:
        raise MeasureError(f"the poly resistor divider makes {ratio:.2f} of its thermal noise")
    return {
        "input_noise_nv_per_rthz": math.sqrt(mean_square) * 1e9,
        "input_noise_uv": math.sqrt(total) * 1e6,
        "resistor_noise_ratio": ratio,
    }
