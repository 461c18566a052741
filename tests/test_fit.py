import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import long_runs  # noqa: E402
import model_bench  # noqa: E402
from fit import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def table(rows):
    """wrdata text: the scale repeated before every column."""
    return "\n".join(" ".join(f"{x:.9e} {value:.9e}" for value in values) for x, values in rows) + "\n"


def phase_log(phase80=-90.4):
    return "\n".join([f"phase80 = {phase80}", "mag60 = 0.85", "mag100 = 0.77", "preamp_gain60 = 27.0",
                      "preamp_gain80 = 23.9", "preamp_gain100 = 21.3", ""])


def test_phase_figures_become_model_parameters():
    parameters, gain80 = fit.fit_phase(phase_log())
    assert parameters["lattice_lag80_deg"] == pytest.approx(90.4)
    assert parameters["lattice_magnitude60"] == 0.85 and parameters["lattice_magnitude100"] == 0.77
    assert parameters["preamp_gain60"] == 27.0 and gain80 == 23.9


def test_a_lead_in_place_of_a_lag_fails():
    with pytest.raises(MeasureError):
        fit.fit_phase(phase_log(phase80=90.4))


def test_phase_log_without_a_figure_fails():
    with pytest.raises(MeasureError):
        fit.fit_phase(phase_log().replace("mag100 = 0.77", "mag100 = garbled"))


def test_pole_through_two_gains():
    pole = 84e6
    gains = [30 / math.sqrt(1 + (f / pole) ** 2) for f in (60e6, 100e6)]
    assert fit.pole_hz(gains[0] / gains[1]) == pytest.approx(pole, rel=1e-9)
    assert fit.preamp_roll_off(*gains, 84e6) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_limit_of_a_tanh_amplifier():
    amplitudes = [2.5e-3, 10e-3, 20e-3, 30e-3, 40e-3]
    swings = [fit.tanh_fundamental(24 * a, 0.55) for a in amplitudes]
    limit, gain = fit.fit_limit(amplitudes, swings)
    assert limit == pytest.approx(0.55, rel=0.01)
    assert gain == pytest.approx(24, rel=0.01)


def test_limit_ahead_of_a_roll_off():
    # a pair that limits at 0.74 V into a load pole that passes 0.74 of the swing at this frequency
    amplitudes = [2.5e-3, 10e-3, 20e-3, 30e-3, 40e-3]
    swings = [0.74 * fit.tanh_fundamental(30 * a, 0.74) for a in amplitudes]
    limit, gain = fit.fit_limit(amplitudes, swings, attenuation=0.74)
    assert limit == pytest.approx(0.74, rel=0.01)
    assert gain == pytest.approx(0.74 * 30, rel=0.01)


def test_limit_fit_fails_without_compression():
    amplitudes = [1e-3, 2e-3, 3e-3]
    with pytest.raises(MeasureError):
        fit.fit_limit(amplitudes, [24 * a for a in amplitudes])


def test_fundamental_of_a_sine_with_harmonics():
    times = [k * 0.1e-9 for k in range(1001)]
    values = [0.3 + 0.2 * math.sin(2 * math.pi * 80e6 * t + 0.4) + 0.05 * math.sin(2 * math.pi * 240e6 * t) for t in times]
    assert fit.fundamental(times, values, 80e6, 0.0, 100e-9) == pytest.approx(0.2, rel=0.01)


def multiplier_table(gain, lo_port, rf_port, sign=1):
    rows = []
    for k in range(-30, 31):
        x = 0.02 * k
        rows.append((1e-5 * k, (x, sign * gain * math.tanh(x / lo_port) * math.tanh(x / rf_port))))
    return table(rows)


def test_multiplier_gain_and_ports_from_a_product():
    found = fit.fit_multiplier(multiplier_table(0.78, 0.1, 0.25))
    assert found["multiplier_gain_v"] == pytest.approx(0.78, rel=0.02)
    assert found["lo_port_v"] == pytest.approx(0.1, rel=0.05)
    assert found["rf_port_v"] == pytest.approx(0.25, rel=0.05)


def test_an_inverted_multiplier_fails():
    with pytest.raises(MeasureError):
        fit.fit_multiplier(multiplier_table(0.78, 0.1, 0.25, sign=-1))


def test_lattice_shape_returns_its_own_points():
    parameters = {"lattice_lag80_deg": 89.99, "lattice_magnitude60": 0.8571, "lattice_magnitude100": 0.7775}
    assert math.degrees(fit.lattice_response(parameters, 80e6)[1]) == pytest.approx(89.99, abs=1e-6)
    assert fit.lattice_response(parameters, 60e6)[0] == pytest.approx(0.8571, rel=1e-6)
    assert fit.lattice_response(parameters, 100e6)[0] == pytest.approx(0.7775, rel=1e-6)
    # the typical corner's phase run, which gave these points, lags 73.96 and 102.52 deg at the tones
    assert math.degrees(fit.lattice_response(parameters, 60e6)[1]) == pytest.approx(73.96, abs=0.15)
    assert math.degrees(fit.lattice_response(parameters, 100e6)[1]) == pytest.approx(102.52, abs=0.15)


def test_conversion_gain_and_delay_from_tones():
    parameters = {"lattice_lag80_deg": 90.37, "lattice_magnitude60": 0.852, "lattice_magnitude100": 0.770,
                  "lo_port_v": 0.157, "rf_port_v": 0.166}
    points = []
    for frequency, amplitude in ((60e6, 0.18), (100e6, 0.16), (60e6, 0.36), (100e6, 0.33)):
        magnitude, lag = fit.lattice_response(parameters, frequency)
        mean = 0.8 * fit.product_mean(amplitude, magnitude * amplitude, lag + 2 * math.pi * frequency * 60e-12, 0.157, 0.166)
        points.append((frequency, amplitude, mean))
    found = fit.fit_conversion(points, parameters)
    assert found["multiplier_gain_v"] == pytest.approx(0.8, rel=0.01)
    assert found["multiplier_delay_ns"] == pytest.approx(0.06, abs=0.002)


def test_pole_of_a_one_pole_table():
    frequencies = [1e6 * 10 ** (k / 20) for k in range(47)]
    rows = [(f, (2850 / math.sqrt(1 + (f / 11.8e6) ** 2), 1 / math.sqrt(1 + (f / 13.2e6) ** 2))) for f in frequencies]
    poles = fit.fit_poles(table(rows))
    assert poles["load_pole_mhz"] == pytest.approx(11.8, rel=0.005)
    assert poles["filter_pole_mhz"] == pytest.approx(13.2, rel=0.005)


def test_pole_fit_fails_on_a_rising_response():
    frequencies = [1e6 * k for k in range(1, 20)]
    with pytest.raises(MeasureError):
        fit.fit_pole(frequencies, [1 + f / 1e7 for f in frequencies])


def slicer_table(offset, delay_ns, levels, settle, toggles, vdd=1.8):
    inputs = [levels[0]] * settle + levels + [(-0.01 if k % 2 == 0 else 0.01) for k in range(toggles)]
    rows, state = [], 0.0
    for step in range(len(inputs) * 1000):
        t = step * 0.1e-9
        bit, inside = divmod(step, 1000)
        clock = vdd if 700 <= inside < 1200 or inside < 200 and bit > 0 else 0.0
        if inside >= 700 + round(delay_ns * 10):
            state = vdd if inputs[bit] > offset else 0.0
        rows.append((t, (state, clock)))
    return table(rows)


def test_slicer_offset_and_delay():
    levels = [(-0.3 + 0.03 * k) * 1e-3 for k in range(21)]
    text = slicer_table(0.1e-3, 1.5, levels, 3, 6)
    found = fit.fit_slicer(text, levels, 3, 6, 1.8)
    assert found["slicer_offset_v"] == pytest.approx(0.105e-3, abs=0.016e-3)
    assert found["clk_to_data_ns"] == pytest.approx(1.55, abs=0.1)


def test_slicer_with_its_inputs_swapped_fails():
    levels = [(-0.3 + 0.03 * k) * 1e-3 for k in range(21)]
    text = slicer_table(0.0, 1.5, [-level for level in levels], 3, 6)
    with pytest.raises(MeasureError):
        fit.fit_slicer(text, levels, 3, 6, 1.8)


def noise_log(resistor_noise):
    return "\n".join(["resistor_ohm = 2.0e+04", "corner_temp = 2.7e+01", f"resistor_noise = {resistor_noise:e}", ""])


def test_noise_density_and_integral_of_a_flat_spectrum():
    rows = [(20e6 + 2e6 * k, (5e-9,)) for k in range(81)]
    expected = math.sqrt(4 * fit.BOLTZMANN * 300.15 * 1e4)
    found = fit.fit_noise(table(rows), noise_log(expected))
    assert found["input_noise_nv_per_rthz"] == pytest.approx(5.0, rel=1e-6)
    assert found["input_noise_uv"] == pytest.approx(5e-3 * math.sqrt(60e6), rel=1e-6)
    assert found["resistor_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_silent_poly_resistors_fail():
    rows = [(20e6 + 2e6 * k, (5e-9,)) for k in range(81)]
    with pytest.raises(MeasureError):
        fit.fit_noise(table(rows), (CASES / "model_noise_silent.log").read_text())


def test_noise_run_that_misses_the_band_fails():
    rows = [(20e6 + 1e6 * k, (5e-9,)) for k in range(41)]
    with pytest.raises(MeasureError):
        fit.fit_noise(table(rows), noise_log(1e-8))


@pytest.mark.parametrize("name", ["empty.txt", "wrdata_garbled.txt", "model_core_ac_truncated.txt"])
def test_missing_or_garbled_tables_fail(name):
    text = (CASES / name).read_text()
    with pytest.raises(MeasureError):
        fit.fit_poles(text)
    with pytest.raises(MeasureError):
        fit.fit_multiplier(text)
    with pytest.raises(MeasureError):
        fit.preamp_swings(text, [0.01, 0.02], 125e-9, 75e-9)


def test_missing_phase_log_fails():
    with pytest.raises(MeasureError):
        fit.fit_phase((CASES / "empty.txt").read_text())


def test_corner_of_two_poles():
    # equal poles: f = p sqrt(sqrt(2) - 1); one pole far away leaves the other's own corner
    assert fit.two_pole_corner_hz(10e6, 10e6) == pytest.approx(6.436e6, rel=1e-3)
    assert fit.two_pole_corner_hz(10e6, 1e12) == pytest.approx(10e6, rel=1e-3)
    assert fit.two_pole_corner_hz(20e6, 10e6) == pytest.approx(fit.two_pole_corner_hz(10e6, 20e6))
    with pytest.raises(MeasureError):
        fit.two_pole_corner_hz(-10e6, 10e6)


def test_code_lags_of_the_lattice_log():
    lags = fit.fit_code_lags((CASES / "model_lattice.log").read_text())
    assert len(lags) == 16
    assert lags[0] == pytest.approx(57.5148) and lags[8] == pytest.approx(89.0783) and lags[15] == pytest.approx(107.511)
    assert all(high > low for low, high in zip(lags, lags[1:]))


def test_a_code_that_leads_fails():
    text = (CASES / "model_lattice.log").read_text().replace("phase80_code3 = -70.5769", "phase80_code3 = 70.5769")
    with pytest.raises(MeasureError):
        fit.fit_code_lags(text)


@pytest.mark.parametrize("name", ["model_lattice_truncated.log", "empty.txt"])
def test_lattice_log_without_every_code_fails(name):
    with pytest.raises(MeasureError):
        fit.fit_code_lags((CASES / name).read_text())


def test_garbled_code_lag_fails():
    text = (CASES / "model_lattice.log").read_text().replace("phase80_code12 = -100.533", "phase80_code12 = -1OO.533")
    with pytest.raises(MeasureError):
        fit.fit_code_lags(text)


def test_searches_read_in_order():
    searches = long_runs.read_searches((CASES / "cal_searches.log").read_text(), 500, 4)
    assert searches == [(8, 8, 31), (7, 8, 31), (8, 8, 31), (9, 8, 31)]


@pytest.mark.parametrize("name, first, count", [
    ("cal_searches.log", 0, 4), ("cal_searches.log", 500, 5), ("cal_searches_unknown.log", 0, 2),
    ("cal_searches_timeout.log", 0, 2), ("empty.txt", 0, 1)])
def test_searches_out_of_order_unknown_late_or_missing_fail(name, first, count):
    with pytest.raises(MeasureError):
        long_runs.read_searches((CASES / name).read_text(), first, count)


LAGS = [60.0 + 3.0 * code for code in range(16)]


def test_search_figures_against_the_nearest_and_the_clean_codes():
    # code 10 lags exactly 90; code 9 is 3 deg short and code 12 6 deg over
    searches = [(10, 10, 31), (9, 10, 31), (10, 10, 30), (12, 11, 31)]
    figures = long_runs.search_figures(searches, LAGS)
    assert figures["nearest_code"] == 10 and figures["nearest_lag_deg"] == 90.0
    assert figures["off_nearest"] == 2 and figures["off_clean"] == 2
    assert (figures["found_low"], figures["found_high"]) == (9, 12)
    assert (figures["clean_low"], figures["clean_high"]) == (10, 11)
    assert figures["found_std"] == pytest.approx(math.sqrt(1.1875))
    assert figures["worst_lag_error_deg"] == pytest.approx(6.0)
    assert figures["clocks_max"] == 31


def test_search_figures_take_the_worst_in_either_order():
    searches = [(8, 9, 29), (11, 10, 32)]
    for ordered in (searches, searches[::-1]):
        figures = long_runs.search_figures(ordered, LAGS)
        assert (figures["found_low"], figures["found_high"]) == (8, 11)
        assert (figures["clean_low"], figures["clean_high"]) == (9, 10)
        assert figures["worst_lag_error_deg"] == pytest.approx(6.0)
        assert figures["clocks_max"] == 32


def test_search_figures_need_searches_and_every_lag():
    with pytest.raises(MeasureError):
        long_runs.search_figures([], LAGS)
    with pytest.raises(MeasureError):
        long_runs.search_figures([(10, 10, 31)], LAGS[:15])


def fitted_values():
    return {name: 1.0 + index / 8 for index, name in enumerate(model_bench.PARAMETERS)}


def test_fit_file_lists_every_parameter_in_order():
    text = long_runs.fit_text("slow", fitted_values(), schematic=True)
    lines = text.splitlines()
    assert lines[0].startswith("// generated by make model-fits (model/long_runs.py)")
    assert lines[1].startswith("//") and "schematic" in lines[1]
    assignments = lines[2:]
    assert len(assignments) == len(model_bench.PARAMETERS)
    assert assignments[0] == ".preamp_gain60(1.0),"
    assert assignments[3] == ".lattice_lag80_code0_deg(1.375),"
    assert assignments[-1] == f".input_noise_nv_per_rthz({1.0 + (len(model_bench.PARAMETERS) - 1) / 8!r})"


@pytest.mark.parametrize("value", [None, float("nan"), "89.1"])
def test_fit_file_without_a_finite_value_fails(value):
    values = fitted_values()
    if value is None:
        del values["lattice_lag80_code15_deg"]
    else:
        values["lattice_lag80_code15_deg"] = value
    with pytest.raises(MeasureError):
        long_runs.fit_text("typical", values, schematic=False)
