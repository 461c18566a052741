import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_prbs7_obeys_its_recurrence_and_period():
    bits = measure.prbs7(254)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254))
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_prbs7_rejects_a_zero_seed():
    with pytest.raises(measure.MeasureError):
        measure.prbs7(10, state=0)


def test_fsk_phase_is_continuous_with_the_right_slope():
    points = measure.fsk_phase_points([0, 1], 60e6, 100e6)
    assert points[1][1] == pytest.approx(2 * math.pi * 6)
    assert points[2][1] - points[1][1] == pytest.approx(2 * math.pi * 10)


def test_chirp_steps_span_the_sweep():
    points, frequencies = measure.chirp_phase_points(72e6, 88e6, 41, 1e-6)
    assert frequencies[0] == 72e6 and frequencies[-1] == pytest.approx(88e6)
    assert frequencies[1] - frequencies[0] == pytest.approx(0.4e6)
    assert points[1][1] == pytest.approx(2 * math.pi * 72)


def test_average_of_a_known_ramp():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 4.0]
    assert measure.average(times, values, 0.0, 2.0) == pytest.approx(2.0)
    assert measure.average(times, values, 1.0, 2.0) == pytest.approx(3.0)
    assert measure.average(times, [-v for v in values], 1.0, 2.0) == pytest.approx(-3.0)


def test_average_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)


def test_peak_from_rms_of_a_sine():
    times = [k * 1e-10 for k in range(2001)]
    values = [0.3 + 0.25 * math.sin(2 * math.pi * 100e6 * t) for t in times]
    assert measure.peak_from_rms(times, values, 0.0, 200e-9) == pytest.approx(0.25, rel=0.01)


def test_sample_bits_reads_each_bit_after_its_boundary():
    # a level that changes at 150 ns: the sample 120 ns after bit 0 reads 0, after bit 1 reads 1
    times = [0.0, 150e-9, 150.1e-9, 400e-9]
    values = [0.0, 0.0, 1.8, 1.8]
    assert measure.sample_bits(times, values, 0.9, 0, 3, 120.0) == [0, 1, 1]


def test_count_errors_counts_differences():
    assert measure.count_errors([0, 1, 1, 0], [0, 1, 1, 0]) == 0
    assert measure.count_errors([0, 1, 1, 0], [1, 1, 0, 0]) == 2
    assert measure.count_errors([1, 1, 1, 1], [0, 0, 0, 0]) == 4


def test_count_errors_refuses_unequal_or_empty_streams():
    with pytest.raises(measure.MeasureError):
        measure.count_errors([0, 1], [0])
    with pytest.raises(measure.MeasureError):
        measure.count_errors([], [])


def test_lag_folds_phase_into_a_lag():
    assert measure.lag_degrees(-90.0) == pytest.approx(90.0)
    assert measure.lag_degrees(-350.0) == pytest.approx(350.0)
    assert measure.lag_degrees(90.0) == pytest.approx(270.0)


def test_choose_trim_takes_the_nearest_in_either_order():
    assert measure.choose_trim({0: 80.0, 1: 88.0, 2: 95.0}) == 1
    assert measure.choose_trim({0: 95.0, 1: 88.0, 2: 80.0}) == 1
    assert measure.choose_trim({0: 91.0, 1: 86.0}) == 0
    assert measure.choose_trim({0: 86.0, 1: 91.0}) == 1


def test_choose_trim_breaks_a_tie_to_the_lower_code():
    assert measure.choose_trim({2: 92.0, 1: 88.0}) == 1


def test_choose_trim_fails_without_a_lag():
    with pytest.raises(measure.MeasureError):
        measure.choose_trim({})
    with pytest.raises(measure.MeasureError):
        measure.choose_trim({0: 90.0, 1: float("nan")})


def test_flip_point_is_midway_between_the_steps():
    frequencies = [76e6, 78e6, 80e6, 82e6, 84e6]
    assert measure.flip_point(frequencies, [0, 0, 1, 1, 1]) == pytest.approx(79e6)
    assert measure.flip_point(frequencies, [0, 0, 0, 1, 1]) == pytest.approx(81e6)


def test_flip_point_places_a_toggled_change_by_its_zeros():
    frequencies = [76e6, 78e6, 80e6, 82e6, 84e6, 86e6]
    assert measure.flip_point(frequencies, [0, 0, 1, 0, 1, 1]) == pytest.approx(81e6)


def test_flip_point_refuses_inverted_stuck_or_uneven_sweeps():
    frequencies = [76e6, 78e6, 80e6, 82e6, 84e6]
    with pytest.raises(measure.MeasureError):
        measure.flip_point(frequencies, [1, 1, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.flip_point(frequencies, [0, 0, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.flip_point([76e6, 78e6, 81e6, 82e6, 84e6], [0, 0, 1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.flip_point(frequencies, [0, 0, 1, 1])


def test_flip_point_of_an_input_level_sweep():
    levels = [-0.5e-3, -0.25e-3, 0.0, 0.25e-3, 0.5e-3]
    assert measure.flip_point(levels, [0, 0, 0, 1, 1]) == pytest.approx(0.125e-3)
    assert measure.flip_point(levels, [0, 0, 1, 1, 1]) == pytest.approx(-0.125e-3)


def test_slope_of_a_known_line_and_its_sign():
    frequencies = [70e6, 80e6, 90e6]
    assert measure.slope_per_hz(frequencies, [0.12, 0.06, 0.0]) == pytest.approx(-6e-9)
    assert measure.slope_per_hz(frequencies, [0.0, 0.06, 0.12]) == pytest.approx(6e-9)
    with pytest.raises(measure.MeasureError):
        measure.slope_per_hz([80e6, 80e6], [0.0, 1.0])


def test_spread_is_a_share_of_the_larger_level_in_either_order():
    assert measure.spread_percent(90.0, 65.0) == pytest.approx(100 * 25 / 90)
    assert measure.spread_percent(65.0, 90.0) == pytest.approx(100 * 25 / 90)
    assert measure.spread_percent(40.0, 40.0) == 0.0


def test_spread_refuses_a_level_on_the_wrong_side():
    with pytest.raises(measure.MeasureError):
        measure.spread_percent(90.0, -65.0)
    with pytest.raises(measure.MeasureError):
        measure.spread_percent(0.0, 65.0)


def test_read_table_reads_wrdata_pairs():
    table = measure.read_table((CASES / "wrdata_two.txt").read_text(), ["data", "pass"])
    assert table["time"] == [0.0, 1e-9, 2e-9]
    assert table["data"] == [0.0, 0.9, 1.8]
    assert table["pass"] == [0.0, 0.0, 1.8]


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_short.txt", "wrdata_columns.txt", "empty.txt"])
def test_read_table_refuses_bad_files(case):
    with pytest.raises(measure.MeasureError):
        measure.read_table((CASES / case).read_text(), ["data", "pass"])


def test_parse_figures_takes_the_last_value():
    text = "phase_code0 = -72.1\nnoise\nphase_code0 = -73.5\nmag80 = 0.83\n"
    assert measure.parse_figures(text) == {"phase_code0": -73.5, "mag80": 0.83}


def eye_waveform(levels):
    """A slicer input that holds each bit's level from 50 ns to 90 ns of that bit, and 0 elsewhere."""
    times, values = [0.0], [0.0]
    for index, level in enumerate(levels):
        start = index * 100e-9
        times += [start + 50e-9, start + 50.1e-9, start + 90e-9, start + 90.1e-9]
        values += [0.0, level, level, 0.0]
    times.append(len(levels) * 100e-9)
    values.append(0.0)
    return times, values


def test_eye_margin_is_the_smallest_signed_input():
    times, values = eye_waveform([0.08, -0.03, 0.05, -0.12])
    assert measure.eye_margin(times, values, [1, 0, 1, 0], 0, 70.0) == pytest.approx(0.03)
    times, values = eye_waveform([-0.5, -0.03, 0.05, -0.12])
    assert measure.eye_margin(times, values, [0, 1, 0], 1, 70.0) == pytest.approx(0.03)
    times, values = eye_waveform([0.03, -0.08, 0.12, -0.05])
    assert measure.eye_margin(times, values, [1, 0, 1, 0], 0, 70.0) == pytest.approx(0.03)
    times, values = eye_waveform([0.12, -0.05, 0.03, -0.08])
    assert measure.eye_margin(times, values, [1, 0, 1, 0], 0, 70.0) == pytest.approx(0.03)


def test_eye_margin_is_negative_for_a_wrong_decision():
    times, values = eye_waveform([0.08, 0.02, 0.05])
    assert measure.eye_margin(times, values, [1, 0, 1], 0, 70.0) == pytest.approx(-0.02)
    times, values = eye_waveform([-0.08, -0.02, -0.05])
    assert measure.eye_margin(times, values, [1, 0, 1], 0, 70.0) == pytest.approx(-0.08)


def test_eye_margin_refuses_empty_or_garbled_bits():
    times, values = eye_waveform([0.08, -0.03])
    with pytest.raises(measure.MeasureError):
        measure.eye_margin(times, values, [], 0, 70.0)
    with pytest.raises(measure.MeasureError):
        measure.eye_margin(times, values, [1, 2], 0, 70.0)
    with pytest.raises(measure.MeasureError):
        measure.eye_margin(times, values, [1, 0, 1], 0, 70.0)


def test_log_faults_catches_a_redefined_subcircuit():
    faults = measure.log_faults((CASES / "ngspice_redefinition.log").read_text())
    assert faults == ["Warning: redefinition of .subckt disc_core, ignored"]


def test_log_faults_passes_a_clean_log_and_catches_errors():
    assert measure.log_faults((CASES / "ngspice_clean.log").read_text()) == []
    assert measure.log_faults("Error: no such vector v(xdut.xcore.app)\n") != []
    assert measure.log_faults("doAnalyses: TRAN:  Timestep too small\n") != []


def test_rising_edge_finds_the_first_rise_after_the_instant():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.8, 0.0, 0.0, 1.8, 1.8]
    assert measure.rising_edge(times, values, 0.9, 1.5) == 4.0
    assert measure.rising_edge(times, values, 0.9, -1.0) == 1.0


def test_rising_edge_ignores_a_fall_and_reports_none():
    times = [0.0, 1.0, 2.0]
    assert measure.rising_edge(times, [1.8, 0.0, 0.0], 0.9, -1.0) is None
    assert measure.rising_edge(times, [0.0, 0.0, 0.0], 0.9, -1.0) is None


def test_clock_edges_count_each_rise_once():
    # rises at 70, 170, 270 ns ...
    assert measure.clock_edges_between(1030e-9, 4130e-9) == 31
    assert measure.clock_edges_between(1030e-9, 1069e-9) == 0
    assert measure.clock_edges_between(1030e-9, 1070e-9) == 1
    assert measure.clock_edges_between(1070e-9, 1270e-9) == 2


def test_clock_edges_refuse_a_backward_span():
    with pytest.raises(measure.MeasureError):
        measure.clock_edges_between(2e-6, 1e-6)


def test_code_at_reads_the_first_name_as_most_significant():
    table = {"time": [0.0, 1.0], "a": [1.8, 1.8], "b": [0.0, 0.0], "c": [0.0, 1.8]}
    assert measure.code_at(table, ["a", "b", "c"], 0.9, 0.0) == 4
    assert measure.code_at(table, ["c", "b", "a"], 0.9, 1.0) == 5
    assert measure.code_at(table, ["a", "c"], 0.9, 1.0) == 3


def test_code_at_outside_the_waveform_fails():
    table = {"time": [0.0, 1.0], "a": [1.8, 1.8]}
    with pytest.raises(measure.MeasureError):
        measure.code_at(table, ["a"], 0.9, 2.0)


def test_op_failures_catch_a_fallback_to_a_transient_op():
    failures = measure.op_failures((CASES / "ngspice_op_fallback.log").read_text())
    assert failures == ["Warning: source stepping failed", "Note: Transient op started"]


def test_op_failures_pass_a_point_that_source_stepping_completes():
    assert measure.op_failures((CASES / "ngspice_op_stepping.log").read_text()) == []
    assert measure.op_failures((CASES / "ngspice_clean.log").read_text()) == []


def test_op_failures_catch_a_transient_op_that_fails():
    text = "Error: Transient op failed, timestep too small\nError: The operating point could not be simulated successfully.\n"
    assert len(measure.op_failures(text)) == 2


def test_first_run_finds_the_first_long_enough_run():
    assert measure.first_run([False, True, True, False, True, True, True, True], 3) == 4
    assert measure.first_run([True, True, True, True, False, True, True], 3) == 0
    assert measure.first_run([False, True, True, False, True, True], 3) is None
    assert measure.first_run([False, False, True], 1) == 2


def test_first_run_refuses_a_run_of_nothing():
    with pytest.raises(measure.MeasureError):
        measure.first_run([True], 0)


def test_first_clean_run_compares_bit_by_bit():
    sent = [0, 1, 1, 0, 1, 0, 0, 1]
    assert measure.first_clean_run(sent, [1, 0, 1, 0, 1, 0, 0, 1], 4) == 2
    assert measure.first_clean_run(sent, [0, 1, 1, 1, 1, 0, 0, 0], 4) is None
    assert measure.first_clean_run(sent, sent, 8) == 0
    with pytest.raises(measure.MeasureError):
        measure.first_clean_run(sent, sent[1:], 4)


def test_held_level_of_a_steady_and_a_crossing_waveform():
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.held_level(times, [1.8, 1.7, 1.8, 1.8], 0.9, 0.5, 3.0) == 1
    assert measure.held_level(times, [0.0, 0.1, 0.0, 0.0], 0.9, 0.5, 3.0) == 0
    # a glitch inside the window, and a change just before its end
    assert measure.held_level(times, [1.8, 0.2, 1.8, 1.8], 0.9, 0.5, 3.0) is None
    assert measure.held_level(times, [0.0, 0.0, 0.0, 1.8], 0.9, 0.5, 2.9) is None
    assert measure.held_level(times, [0.0, 0.0, 0.0, 1.8], 0.9, 0.5, 2.4) == 0


def test_held_level_refuses_a_window_outside_the_waveform():
    with pytest.raises(measure.MeasureError):
        measure.held_level([0.0, 1.0], [0.0, 0.0], 0.9, 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.held_level([0.0, 1.0], [0.0, 0.0], 0.9, 0.8, 0.2)


def test_settling_time_of_an_exponential():
    # 1 - exp(-t / tau) from 0.2 us with tau = 0.1 us enters a 1% band after tau ln(100)
    times = [k * 1e-9 for k in range(2001)]
    values = [0.0 if t < 0.2e-6 else 1.0 - math.exp(-(t - 0.2e-6) / 0.1e-6) for t in times]
    settle = measure.settling_time(times, values, 0.2e-6, 0.01 * values[-1])
    assert settle == pytest.approx(0.1e-6 * math.log(100), abs=2e-9)
    falling = [1.0 - value for value in values]
    assert measure.settling_time(times, falling, 0.2e-6, 0.01) == pytest.approx(0.1e-6 * math.log(100), abs=2e-9)


def test_settling_time_of_a_settled_waveform_and_outside_it():
    times = [0.0, 1.0, 2.0]
    assert measure.settling_time(times, [0.5, 0.5, 0.5], 0.5, 0.01) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, [0.5, 0.5, 0.5], 2.5, 0.01)


def test_bit_margins_are_signed_by_the_bit_sent():
    times, values = eye_waveform([0.08, -0.03, 0.05, -0.12])
    margins = measure.bit_margins(times, values, [1, 0, 0, 1], 0, 70.0)
    assert margins == pytest.approx([0.08, 0.03, -0.05, -0.12])
    with pytest.raises(measure.MeasureError):
        measure.bit_margins(times, values, [1, 3], 0, 70.0)
