# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurement code
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def square(frequency_hz, duty=0.5, cycles=6, points=400, high=1.2, delay=0.0):
    """A clean square wave sampled on a uniform grid, with finite edges."""
    period = 1.0 / frequency_hz
    times, values = [], []
    total = cycles * period
    for index in range(cycles * points + 1):
        time = index * total / (cycles * points)
        phase = ((time - delay) % period) / period
        values.append(high if phase < duty else 0.0)
        times.append(time)
    return times, values


def sine(frequency_hz, cycles=5, points=200):
    period = 1.0 / frequency_hz
    times = [index * period / points for index in range(cycles * points + 1)]
    return times, [0.6 + 0.5 * math.sin(2 * math.pi * frequency_hz * time) for time in times]


# ---------------------------------------------------------------- edges
def test_crossing_interpolates_exactly_on_a_ramp():
    times = [0.0, 1.0, 2.0]
    assert measure.crossings(times, [0.0, 1.0, 2.0], 0.25, "rise") == [0.25]
    assert measure.crossings(times, [2.0, 1.0, 0.0], 1.5, "fall") == [0.5]


def test_rise_and_fall_are_not_swapped():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert measure.crossings(times, values, 0.5, "rise") == [0.5]
    assert measure.crossings(times, values, 0.5, "fall") == [2.5]


def test_unknown_direction_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# ---------------------------------------------------------------- frequency
def test_frequency_of_a_4mhz_sine():
    times, values = sine(4.0e6)
    assert measure.frequency_mhz(times, values, 0.6, 3) == pytest.approx(4.0, rel=1e-4)


def test_frequency_tells_4_from_2_and_8_mhz():
    for frequency in (2.0e6, 8.0e6):
        times, values = sine(frequency, cycles=6)
        assert measure.frequency_mhz(times, values, 0.6, 3) == pytest.approx(frequency / 1e6, rel=1e-4)


def test_period_uses_like_edges_even_with_uneven_duty():
    times, values = square(4.0e6, duty=0.3, cycles=6, points=1000)
    assert measure.period(times, values, 0.6, 4, "rise") == pytest.approx(250e-9, rel=1e-3)
    assert measure.period(times, values, 0.6, 4, "fall") == pytest.approx(250e-9, rel=1e-3)
    halves = measure.half_periods(times, values, 0.6)
    assert halves[0] == pytest.approx(0.7 * 250e-9, rel=1e-2)
    assert halves[1] == pytest.approx(0.3 * 250e-9, rel=1e-2)


def test_too_few_edges_fails():
    times, values = sine(4.0e6, cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.period(times, values, 0.6, 4)


def test_flat_line_has_no_frequency():
    with pytest.raises(measure.MeasureError):
        measure.frequency_mhz([0, 1, 2, 3], [0.1, 0.1, 0.1, 0.1], 0.6, 3)


# ---------------------------------------------------------------- figures
def test_error_sign_follows_frequency():
    assert measure.error_pct(4.04) == pytest.approx(1.0)
    assert measure.error_pct(3.96) == pytest.approx(-1.0)


def test_drift_takes_the_largest_magnitude_in_either_order():
    assert measure.drift_pct([4.02, 3.94, 4.0], 4.0) == pytest.approx(1.5)
    assert measure.drift_pct([3.94, 4.02, 4.0], 4.0) == pytest.approx(1.5)
    assert measure.drift_pct([4.06, 3.98], 4.0) == pytest.approx(1.5)
    assert measure.drift_pct([3.98, 4.06], 4.0) == pytest.approx(1.5)


def test_drift_is_relative_to_the_trimmed_frequency_not_the_target():
    assert measure.drift_pct([4.1], 4.1) == pytest.approx(0.0)
    assert measure.accuracy_pct([4.1]) == pytest.approx(2.5)


def test_accuracy_in_either_order():
    assert measure.accuracy_pct([4.02, 3.90]) == pytest.approx(2.5)
    assert measure.accuracy_pct([3.90, 4.02]) == pytest.approx(2.5)


def test_worst_change_keeps_its_point_and_sign_in_either_order():
    cold, hot = (-40.0, 1.08), (125.0, 1.32)
    assert measure.worst_change({cold: 3.94, hot: 4.02}, 4.0) == (cold, pytest.approx(-1.5))
    assert measure.worst_change({hot: 4.02, cold: 3.94}, 4.0) == (cold, pytest.approx(-1.5))
    assert measure.worst_change({cold: 3.98, hot: 4.06}, 4.0) == (hot, pytest.approx(1.5))
    assert measure.worst_change({hot: 4.06, cold: 3.98}, 4.0) == (hot, pytest.approx(1.5))
    assert measure.worst_change({hot: 4.12}, 4.1)[1] == pytest.approx(0.4878, abs=1e-4)


def test_shift_is_a_magnitude_of_the_trimmed_frequency():
    assert measure.shift_pct(4.05, 4.0, 4.1) == pytest.approx(1.2195, abs=1e-4)
    assert measure.shift_pct(4.0, 4.05, 4.1) == pytest.approx(1.2195, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.shift_pct(4.0, 4.05, 0.0)


def test_empty_lists_fail():
    with pytest.raises(measure.MeasureError):
        measure.drift_pct([], 4.0)
    with pytest.raises(measure.MeasureError):
        measure.accuracy_pct([])
    with pytest.raises(measure.MeasureError):
        measure.worst_change({}, 4.0)


def test_steps_are_decreases_with_sign():
    steps = measure.steps_pct({0: 5.0, 1: 4.97, 3: 4.9, 4: 4.91}, [(0, 1), (3, 4)])
    assert steps[0] == pytest.approx(0.6)
    assert steps[1] == pytest.approx(-0.2040816, rel=1e-5)


def test_step_with_missing_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.steps_pct({0: 5.0}, [(0, 1)])


# ---------------------------------------------------------------- trim
def test_code_for_period_is_linear_and_clamped():
    assert measure.code_for_period(200e-9, 327e-9, 250e-9) == 50
    assert measure.code_for_period(200e-9, 327e-9, 100e-9) == 0
    assert measure.code_for_period(200e-9, 327e-9, 400e-9) == 127


def test_code_for_period_refuses_a_falling_period():
    with pytest.raises(measure.MeasureError):
        measure.code_for_period(327e-9, 200e-9, 250e-9)


def test_nearest_code_in_either_order():
    assert measure.nearest({10: 4.03, 11: 3.995}) == 11
    assert measure.nearest({11: 3.995, 10: 4.03}) == 11
    assert measure.nearest({10: 4.004, 11: 3.97}) == 10


def test_least_margin_in_either_order():
    assert measure.least_margin({"a": 80.0, "b": 30.0}) == ("b", 30.0)
    assert measure.least_margin({"b": 30.0, "a": 80.0}) == ("b", 30.0)
    with pytest.raises(measure.MeasureError):
        measure.least_margin({})


# ---------------------------------------------------------------- files
def test_waveform_file_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    times, values = sine(4.0e6)
    path.write_text("".join(f" {t:.9e} {v:.6e}\n" for t, v in zip(times, values)))
    read_times, read_values = measure.read_columns(path, 1)
    assert measure.frequency_mhz(read_times, read_values, 0.6, 3) == pytest.approx(4.0, rel=1e-4)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_columns(tmp_path / "none.txt", 1)


def test_garbled_waveform_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / "garbled_wave.txt", 1)


def test_truncated_row_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_columns(CASES / "short_row_wave.txt", 1)


# ---------------------------------------------------------------- reversals
def triangle_with_step(jump, slope=1e6, edge=100e-9, points=2001, total=200e-9):
    """A ramp rising at slope up to edge, then falling at slope, with a jump at the edge."""
    times = [index * total / (points - 1) for index in range(points)]
    values = []
    for time in times:
        if time < edge:
            values.append(0.6 + slope * (time - edge))
        else:
            values.append(0.6 + jump - slope * (time - edge))
    return times, values


def test_reversal_step_finds_a_known_jump_with_sign():
    for jump in (0.004, -0.004, 0.0):
        times, values = triangle_with_step(jump)
        steps = measure.reversal_steps(times, values, [100e-9], gap=3e-9, span=20e-9)
        assert steps[0] == pytest.approx(jump, abs=2e-5)


def test_reversal_step_tells_1_from_2_mv():
    times, values = triangle_with_step(0.002)
    step = measure.reversal_steps(times, values, [100e-9], gap=3e-9, span=20e-9)[0]
    assert 0.0015 < step < 0.0025


def test_reversal_without_room_fails():
    times, values = triangle_with_step(0.001)
    with pytest.raises(measure.MeasureError):
        measure.reversal_steps(times, values, [5e-9], gap=3e-9, span=20e-9)


def test_decision_delay_known_answer():
    times = [index * 0.1e-9 for index in range(2001)]
    ramp = [0.55 + 1e6 * time for time in times]           # 1 mV/ns from 0.55 V
    threshold = [0.65] * len(times)                         # crossed at 100 ns
    delays = measure.decision_delays(times, ramp, threshold, [102e-9], "rise", lookback=20e-9)
    assert delays[0] == pytest.approx(2e-9, abs=1e-11)


def test_decision_delay_wrong_direction_fails():
    times = [index * 0.1e-9 for index in range(2001)]
    ramp = [0.55 + 1e6 * time for time in times]
    threshold = [0.65] * len(times)
    with pytest.raises(measure.MeasureError):
        measure.decision_delays(times, ramp, threshold, [102e-9], "fall", lookback=20e-9)


# ---------------------------------------------------------------- loop gain
def two_pole(a0, p1, p2, frequencies):
    return [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in frequencies]


def logspace(low, high, count):
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def test_phase_margin_of_a_known_two_pole_loop():
    frequencies = logspace(1.0, 1e10, 2001)
    # A0 = 1000, poles at 10 kHz and 10 MHz: crossover near 7.86 MHz, PM 51.8 deg
    crossover, margin = measure.phase_margin(frequencies, two_pole(1000.0, 1e4, 1e7, frequencies))
    expected_f = 1e7 * math.sqrt((-1 + math.sqrt(1 + 4 * (1000.0 * 1e4 / 1e7) ** 2)) / 2)
    expected_pm = 180 - math.degrees(math.atan(expected_f / 1e4) + math.atan(expected_f / 1e7))
    assert crossover == pytest.approx(expected_f, rel=0.01)
    assert margin == pytest.approx(expected_pm, abs=0.3)


def test_phase_margin_tells_a_far_second_pole():
    frequencies = logspace(1.0, 1e10, 2001)
    _, near = measure.phase_margin(frequencies, two_pole(1000.0, 1e4, 1e7, frequencies))
    _, far = measure.phase_margin(frequencies, two_pole(1000.0, 1e4, 1e8, frequencies))
    assert far > near + 20


def test_phase_margin_of_an_integrating_loop_through_the_wrap():
    frequencies = logspace(1.0, 1e9, 1501)
    # integrator of unity gain at 1 MHz with poles at 1.5 and 3 MHz
    loop = [1e6 / (1j * f) / ((1 + 1j * f / 1.5e6) * (1 + 1j * f / 3e6)) for f in frequencies]
    _, margin = measure.phase_margin(frequencies, loop)
    crossover = 1e6
    for _ in range(50):
        crossover = 1e6 / math.sqrt((1 + (crossover / 1.5e6) ** 2) * (1 + (crossover / 3e6) ** 2))
    expected = 90 - math.degrees(math.atan(crossover / 1.5e6) + math.atan(crossover / 3e6))
    assert margin == pytest.approx(expected, abs=0.5)


def test_positive_feedback_fails():
    frequencies = logspace(1.0, 1e10, 2001)
    flipped = [-value for value in two_pole(1000.0, 1e4, 1e7, frequencies)]
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.phase_margin(frequencies, flipped)


def test_loop_below_unity_fails():
    frequencies = logspace(1.0, 1e6, 10)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, [0.5 + 0j] * 10)


def test_pole_of_a_known_rc():
    frequencies = logspace(1e3, 1e9, 3001)
    response = [1 / (1 + 1j * f / 2e6) for f in frequencies]
    assert measure.pole_hz(frequencies, response) == pytest.approx(2e6, rel=0.01)


def test_lag_of_a_known_rc_at_its_pole_and_a_decade_above():
    frequencies = logspace(1e3, 1e9, 3001)
    response = [1 / (1 + 1j * f / 2e6) for f in frequencies]
    assert measure.lag_degrees(frequencies, response, 2e6) == pytest.approx(45.0, abs=0.2)
    assert measure.lag_degrees(frequencies, response, 2e7) == pytest.approx(84.29, abs=0.2)


def test_lead_reads_as_a_negative_lag():
    frequencies = logspace(1e3, 1e9, 3001)
    response = [1 + 1j * f / 2e6 for f in frequencies]
    assert measure.lag_degrees(frequencies, response, 2e6) == pytest.approx(-45.0, abs=0.2)


def test_lag_outside_the_record_fails():
    frequencies = logspace(1e3, 1e6, 31)
    with pytest.raises(measure.MeasureError):
        measure.lag_degrees(frequencies, [1 + 0j] * 31, 2e6)


def test_equivalent_pole_tells_a_factor_of_two():
    assert measure.equivalent_pole_hz(1e6, 45.0) == pytest.approx(1e6, rel=1e-6)
    assert measure.equivalent_pole_hz(1e6, math.degrees(math.atan(0.5))) == pytest.approx(2e6, rel=1e-6)


def test_equivalent_pole_of_a_lead_fails():
    with pytest.raises(measure.MeasureError):
        measure.equivalent_pole_hz(1e6, -5.0)


# ---------------------------------------------------------------- decision path
def test_slope_before_a_known_corner_in_either_sense():
    times = [index * 1e-9 for index in range(101)]
    corner = [0.55 + 1.16e6 * min(time, 50e-9) - 0.64e6 * max(time - 50e-9, 0) for time in times]
    assert measure.slope_before(times, corner, 50e-9, 20e-9) == pytest.approx(1.16e6, rel=1e-9)
    assert measure.slope_before(times, corner, 90e-9, 20e-9) == pytest.approx(-0.64e6, rel=1e-9)


def test_slope_before_the_record_fails():
    times = [index * 1e-9 for index in range(101)]
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.slope_before(times, [0.0] * 101, 10e-9, 20e-9)


def test_largest_spread_picks_the_widest_group_in_either_order():
    groups = {"fast rise": [1.2, 1.5, 1.3], "slow fall": [2.0, 2.1]}
    assert measure.largest_spread(groups) == pytest.approx(0.3)
    assert measure.largest_spread(dict(reversed(list(groups.items())))) == pytest.approx(0.3)
    assert measure.largest_spread({"a": [1.5, 1.2]}) == pytest.approx(0.3)


def test_spread_of_one_value_or_none_fails():
    with pytest.raises(measure.MeasureError, match="two"):
        measure.largest_spread({"a": [1.0], "b": [1.0, 2.0]})
    with pytest.raises(measure.MeasureError):
        measure.largest_spread({})


# ---------------------------------------------------------------- headroom and switches
def test_devices_without_current_drop_out_of_the_margins():
    margins = {"power_down": -370.0, "sink": 30.0, "cascode": 120.0}
    currents = {"power_down": 1e-12, "sink": -16e-6, "cascode": 16e-6}
    kept = measure.conducting_margins(margins, currents, 50e-9)
    assert kept == {"sink": 30.0, "cascode": 120.0}
    assert measure.least_margin(kept) == ("sink", 30.0)
    assert measure.conducting_margins(margins, {**currents, "power_down": 60e-9}, 50e-9)["power_down"] == -370.0


def test_margins_without_a_current_or_with_none_conducting_fail():
    with pytest.raises(measure.MeasureError, match="sink"):
        measure.conducting_margins({"sink": 30.0}, {}, 50e-9)
    with pytest.raises(measure.MeasureError, match="no device"):
        measure.conducting_margins({"sink": 30.0}, {"sink": 1e-9}, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.conducting_margins({"sink": 30.0}, {"sink": 1e-6}, 0.0)


def test_on_resistance_of_two_halves_and_the_worst_state_in_either_order():
    assert measure.on_resistance([1e-4, 1e-4]) == pytest.approx(5e3)
    assert measure.on_resistance([2e-4]) == pytest.approx(5e3)
    states = [[1e-4, 1e-4], [2e-5, 3e-5]]
    assert measure.worst_on_resistance(states) == pytest.approx(2e4)
    assert measure.worst_on_resistance(list(reversed(states))) == pytest.approx(2e4)


def test_switch_with_no_or_garbled_conductance_fails():
    with pytest.raises(measure.MeasureError):
        measure.on_resistance([])
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.on_resistance([1e-4, -2e-4])
    with pytest.raises(measure.MeasureError):
        measure.on_resistance([float("nan")])
    with pytest.raises(measure.MeasureError, match="conduct"):
        measure.on_resistance([0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.worst_on_resistance([])


def settling_record(taus, levels, half_period=100e-9, step=0.1e-9):
    """Steps between levels at 0, 100, 200 ns..., each settling with its own tau."""
    times = [index * step for index in range(int(len(taus) * half_period / step) + 1)]
    values = []
    for time in times:
        index = min(int(time / half_period), len(taus) - 1)
        start, final = levels[index], levels[index + 1]
        values.append(final + (start - final) * math.exp(-(time - index * half_period) / taus[index]))
    edges = [index * half_period for index in range(len(taus) + 1)]
    return times, values, edges


def test_settling_of_known_exponentials_in_either_order():
    # 100 mV steps up and down: 1 mV is reached after tau * ln(100)
    times, values, edges = settling_record([2e-9, 5e-9], [0.55, 0.65, 0.55])
    settle = measure.settling_times(times, values, edges[:-1] + [edges[-1] - 0.05e-9], 1e-3, 10e-9)
    assert settle[0] == pytest.approx(2e-9 * math.log(100), rel=0.01)
    assert settle[1] == pytest.approx(5e-9 * math.log(100), rel=0.01)
    times, values, edges = settling_record([5e-9, 2e-9], [0.65, 0.55, 0.65])
    settle = measure.settling_times(times, values, edges[:-1] + [edges[-1] - 0.05e-9], 1e-3, 10e-9)
    assert settle[0] == pytest.approx(5e-9 * math.log(100), rel=0.01)
    assert settle[1] == pytest.approx(2e-9 * math.log(100), rel=0.01)
    assert max(settle) == pytest.approx(5e-9 * math.log(100), rel=0.01)


def test_settling_tells_a_factor_of_two_in_tolerance():
    times, values, edges = settling_record([4e-9], [0.55, 0.65])
    tight = measure.settling_times(times, values, [0.0, 99.9e-9], 1e-3, 10e-9)[0]
    loose = measure.settling_times(times, values, [0.0, 99.9e-9], 2e-3, 10e-9)[0]
    assert tight - loose == pytest.approx(4e-9 * math.log(2), rel=0.02)


def test_settling_with_too_few_or_unordered_edges_fails():
    times, values, _ = settling_record([4e-9, 4e-9], [0.55, 0.65, 0.55])
    with pytest.raises(measure.MeasureError, match="two"):
        measure.settling_times(times, values, [0.0], 1e-3, 10e-9)
    with pytest.raises(measure.MeasureError, match="order"):
        measure.settling_times(times, values, [100e-9, 0.0], 1e-3, 10e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.settling_times(times, values, [0.0, 300e-9], 1e-3, 10e-9)

def rc_lead(frequency, resistance, capacitance, parasitic):
    """Junction of R (to a held node) and C (to a moving node), with C_p to ground."""
    s = 2j * math.pi * frequency
    return s * resistance * capacitance / (1 + s * resistance * (capacitance + parasitic))


def test_lead_time_constant_of_a_known_rc_ignores_the_parasitic():
    assert measure.lead_time_constant(10e6, rc_lead(10e6, 5e3, 31e-15, 15e-15)) == pytest.approx(
        0.155e-9, rel=1e-3)
    assert measure.lead_time_constant(10e6, rc_lead(10e6, 10e3, 31e-15, 15e-15)) == pytest.approx(
        0.31e-9, rel=1e-3)


def test_lead_time_constant_of_a_lag_or_a_large_response_fails():
    with pytest.raises(measure.MeasureError, match="lead"):
        measure.lead_time_constant(10e6, rc_lead(10e6, 5e3, 31e-15, 0.0).conjugate())
    with pytest.raises(measure.MeasureError, match="small"):
        measure.lead_time_constant(10e9, rc_lead(10e9, 5e3, 31e-15, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.lead_time_constant(0.0, 1e-3j)
    with pytest.raises(measure.MeasureError):
        measure.lead_time_constant(10e6, complex(float("nan"), float("nan")))


# ---------------------------------------------------------------- double injection
def probed_loop(gain, source, load):
    """Both injections of a loop whose driven side has a source impedance
    and whose entry side a load: returns driven, entry, through and the true T."""
    entry = 1 / (1 + gain + source / load)
    driven = entry - 1
    node = load / (1 + (1 + gain) * load / source)
    through = (1 + gain) * node / source
    return driven, entry, through, gain * load / (source + load)


def test_double_injection_recovers_a_loaded_loop():
    driven, entry, through, expected = probed_loop(100.0, 1e3, 1e3)
    # the voltage ratio alone reads 101, twice the true 50
    assert -driven / entry == pytest.approx(101.0)
    assert measure.double_injection([driven], [entry], [through]) == [pytest.approx(expected)]
    assert expected == pytest.approx(50.0)


def test_double_injection_keeps_a_complex_phase():
    driven, entry, through, expected = probed_loop(20.0 * (1 - 1j), 2e3 + 5e2j, 1e4 / (1 + 2j))
    (gain,) = measure.double_injection([driven], [entry], [through])
    assert gain == pytest.approx(expected, rel=1e-9)
    (flipped,) = measure.double_injection([driven], [entry], [-through])
    assert abs(flipped - expected) > 0.1 * abs(expected)


def test_double_injection_of_two_antisymmetric_sides():
    driven, entry, through, expected = probed_loop(300.0, 5e2, 2e3)
    # each side excited with +1 and -1: the differences, twice the injection
    assert measure.double_injection([2 * driven], [2 * entry], [2 * through], 2) == [
        pytest.approx(expected)]


def test_double_injection_garbled_input_fails():
    with pytest.raises(measure.MeasureError, match="length"):
        measure.double_injection([1.0, 2.0], [1.0], [0.1])
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.double_injection([1.0], [0.0], [0.1])


def test_operating_point_row(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 1.2 0.5 1.2 -3e-6 1.2 7\n")
    assert measure.read_point(path, 3) == [0.5, -3e-6, 7.0]
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_point(path, 2)
    path.write_text(" 1.2 0.5\n 1.2 0.6\n")
    with pytest.raises(measure.MeasureError, match="one row"):
        measure.read_point(path, 1)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_point(tmp_path / "none.txt", 1)



# ---------------------------------------------------------------- averages
def test_mean_of_a_ramp_is_its_midpoint():
    times = [0.0, 1e-6, 2e-6]
    values = [0.0, 1.0, 2.0]
    assert measure.mean_between(times, values, 0.5e-6, 1.5e-6) == pytest.approx(1.0)


def test_mean_weights_time_not_samples():
    # 1 for 3 us, then 3 for 1 us, on uneven samples: mean 1.5, not the sample mean
    times = [0.0, 0.1e-6, 3e-6, 3.0001e-6, 4e-6]
    values = [1.0, 1.0, 1.0, 3.0, 3.0]
    assert measure.mean_between(times, values, 0.0, 4e-6) == pytest.approx(1.5, rel=1e-3)


def test_mean_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_between([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_between([0.0, 1.0], [1.0, 1.0], 0.6, 0.6)


# ---------------------------------------------------------------- half-period split
def pwl_at(points, time):
    """Value of a list of (time, value) corners at one time, held past its ends."""
    if time <= points[0][0]:
        return points[0][1]
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if time <= time_b:
            share = 0.0 if time_b == time_a else (time - time_a) / (time_b - time_a)
            return value_a + (value_b - value_a) * share
    return points[-1][1]


def relaxation(slope_rise=0.9e6, slope_fall=0.9e6, over_high=5e-3, over_low=5e-3, rec_rise=8e-9, rec_fall=8e-9,
               cycles=4, delay=2e-9, late=None, glitch=None, tap_hi=0.65, tap_lo=0.55, vdd=1.2, step=0.5e-9,
               offset=0.0):
    """times, outp, vth, q and clk of an ideal oscillator: outp holds flat
    for t_rec after each reversal, then ramps toward the threshold to a
    known signed overshoot past it, where it reverses.  It starts at a
    minimum with q high.  q switches `delay` after each crossing of the
    threshold plus offset (plus late[k] at decision k), vth 0.2 ns after q.
    glitch = k flips q back 3 ns after decision k and again 3 ns later."""
    late = late or {}
    outp = [(0.0, tap_lo - over_low)]
    decisions, time = [], 0.0
    for _ in range(cycles):
        for slope, over_start, over_stop, rec, level, sense in (
                (slope_rise, over_low, over_high, rec_rise, tap_hi, 1.0),
                (slope_fall, over_high, over_low, rec_fall, tap_lo, -1.0)):
            time += rec
            outp.append((time, outp[-1][1]))
            crossing = time + (tap_hi - tap_lo + over_start + sense * offset) / slope
            time += (tap_hi - tap_lo + over_start + over_stop) / slope
            outp.append((time, level + (over_stop if level == tap_hi else -over_stop)))
            decisions.append(crossing + delay + late.get(len(decisions), 0.0))
    outp.append((time + rec_rise, outp[-1][1]))

    q, vth = [(0.0, vdd)], [(0.0, tap_hi)]
    flips = []
    for index, edge in enumerate(decisions):
        flips.append(edge)
        if index == glitch:
            flips += [edge + 3e-9, edge + 6e-9]
    for edge in flips:
        high = q[-1][1] < vdd / 2
        q += [(edge - 0.05e-9, q[-1][1]), (edge + 0.05e-9, vdd if high else 0.0)]
        vth += [(edge + 0.1e-9, vth[-1][1]), (edge + 0.3e-9, tap_hi if high else tap_lo)]

    corners = {point for trace in (outp, q, vth) for point, _ in trace}
    grid = {index * step for index in range(int(outp[-1][0] / step) + 1)}
    times = sorted(corners | grid)
    q_values = [pwl_at(q, t) for t in times]
    return (times, [pwl_at(outp, t) for t in times], [pwl_at(vth, t) for t in times], q_values,
            [vdd - value for value in q_values])


def expected_split(slope_rise, slope_fall, over_high, over_low, rec_rise, rec_fall, dv=0.1):
    dv_s = (dv / slope_rise + dv / slope_fall) / 2
    t_over = ((over_high + over_low) / slope_rise + (over_high + over_low) / slope_fall) / 2
    t_rec = (rec_rise + rec_fall) / 2
    return dv_s, t_over, t_rec, dv_s + t_over + t_rec


UNEQUAL = [dict(slope_rise=0.8e6, slope_fall=1.2e6, over_high=6e-3, over_low=3e-3, rec_rise=9e-9, rec_fall=5e-9),
           dict(slope_rise=1.2e6, slope_fall=0.8e6, over_high=3e-3, over_low=6e-3, rec_rise=5e-9, rec_fall=9e-9)]


def assert_split(split, shape):
    """The split against the known answer of relaxation() with shape."""
    dv_s, t_over, t_rec, half_period = expected_split(**shape)
    assert split.dv == pytest.approx(0.1, rel=1e-9)
    assert split.slope == pytest.approx(1.0e6, rel=1e-9)
    assert split.dv_s == pytest.approx(dv_s, rel=1e-9)
    assert split.t_over == pytest.approx(t_over, rel=1e-9)
    assert split.t_rec == pytest.approx(t_rec, rel=1e-6)
    assert split.half_period == pytest.approx(half_period, rel=1e-9)
    assert split.overshoot_high == pytest.approx(shape["over_high"], rel=1e-9)
    assert split.overshoot_low == pytest.approx(shape["over_low"], rel=1e-9)
    assert split.t_over_pct == pytest.approx(t_over / half_period * 100, rel=1e-9)
    assert split.dv_s_pct + split.t_over_pct + split.t_rec_pct == pytest.approx(100.0, rel=1e-12)
    assert split.half_periods == 6


@pytest.mark.parametrize("shape", UNEQUAL)
def test_split_of_a_known_oscillator_in_either_order(shape):
    times, outp, vth, q, _ = relaxation(**shape)
    assert_split(measure.half_period_split(times, outp, vth, q, 1.2), shape)


def test_split_near_the_first_cut_at_typical():
    # 100 mV at 0.933 mV/ns, 4.8 mV past each tap and 7.8 ns of lag: 107.2 + 10.3 + 7.8 ns
    shape = dict(slope_rise=0.933e6, slope_fall=0.933e6, over_high=4.8e-3, over_low=4.8e-3,
                 rec_rise=7.79e-9, rec_fall=7.79e-9)
    split = measure.half_period_split(*relaxation(**shape)[:4], 1.2)
    assert split.dv_s * 1e9 == pytest.approx(107.18, abs=0.01)
    assert split.t_over * 1e9 == pytest.approx(10.29, abs=0.01)
    assert split.t_rec * 1e9 == pytest.approx(7.79, abs=0.01)
    assert split.half_period * 1e9 == pytest.approx(125.26, abs=0.01)


def test_split_tells_a_factor_of_two_in_slope():
    slow = measure.half_period_split(*relaxation()[:4], 1.2)
    fast = measure.half_period_split(*relaxation(slope_rise=1.8e6, slope_fall=1.8e6)[:4], 1.2)
    assert fast.slope == pytest.approx(2 * slow.slope, rel=1e-9)
    assert fast.dv_s == pytest.approx(slow.dv_s / 2, rel=1e-9)
    assert fast.t_over == pytest.approx(slow.t_over / 2, rel=1e-9)
    assert fast.t_rec == pytest.approx(slow.t_rec, rel=1e-6)


def test_split_does_not_depend_on_the_decision_delay():
    early = measure.half_period_split(*relaxation(delay=1e-9)[:4], 1.2)
    late = measure.half_period_split(*relaxation(delay=4e-9)[:4], 1.2)
    assert late.t_over == pytest.approx(early.t_over, rel=1e-9)
    assert late.t_rec == pytest.approx(early.t_rec, rel=1e-6)


# a comparator offset of 6 mV and 4 mV of delay overshoot: outp turns 2 mV short of one tap
OFFSET = [dict(offset=6e-3, over_high=10e-3, over_low=-2e-3),
          dict(offset=-6e-3, over_high=-2e-3, over_low=10e-3)]


@pytest.mark.parametrize("order", [dict(slope_rise=0.8e6, slope_fall=1.2e6, rec_rise=9e-9, rec_fall=5e-9),
                                   dict(slope_rise=1.2e6, slope_fall=0.8e6, rec_rise=5e-9, rec_fall=9e-9)])
@pytest.mark.parametrize("die", OFFSET)
def test_split_of_a_die_with_an_offset_in_either_sign(die, order):
    shape = dict(order, over_high=die["over_high"], over_low=die["over_low"])
    times, outp, vth, q, _ = relaxation(offset=die["offset"], **shape)
    assert_split(measure.half_period_split(times, outp, vth, q, 1.2), shape)


def test_split_of_a_die_near_the_first_cut_at_slow():
    # 100 mV at 0.93 mV/ns, +10.3 and -1.1 mV past the taps, 5.6 ns of lag: 107.53 + 9.89 + 5.6 ns
    shape = dict(slope_rise=0.93e6, slope_fall=0.93e6, over_high=10.3e-3, over_low=-1.1e-3,
                 rec_rise=5.6e-9, rec_fall=5.6e-9)
    split = measure.half_period_split(*relaxation(offset=5.7e-3, **shape)[:4], 1.2)
    assert split.dv_s * 1e9 == pytest.approx(107.53, abs=0.01)
    assert split.t_over * 1e9 == pytest.approx(9.89, abs=0.01)
    assert split.t_rec * 1e9 == pytest.approx(5.60, abs=0.01)
    assert split.overshoot_low * 1e3 == pytest.approx(-1.1, abs=1e-6)


def test_split_does_not_depend_on_the_offset():
    centred = measure.half_period_split(*relaxation(over_high=4e-3, over_low=4e-3)[:4], 1.2)
    for offset in (-6e-3, 6e-3):
        die = measure.half_period_split(*relaxation(offset=offset, over_high=4e-3 + offset,
                                                    over_low=4e-3 - offset)[:4], 1.2)
        assert die.t_over == pytest.approx(centred.t_over, rel=1e-9)
        assert die.t_rec == pytest.approx(centred.t_rec, rel=1e-6)
        assert die.overshoot_high - die.overshoot_low == pytest.approx(2 * offset, rel=1e-9)


def test_split_where_outp_turns_short_of_both_thresholds_fails():
    # decisions 3 ns ahead of the crossings: the ramps never reach either tap
    times, outp, vth, q, _ = relaxation(delay=-3e-9, over_high=-2e-3, over_low=-2e-3)
    with pytest.raises(measure.MeasureError, match="both thresholds"):
        measure.half_period_split(times, outp, vth, q, 1.2)


def test_split_with_q_inverted_fails():
    times, outp, vth, q, _ = relaxation()
    with pytest.raises(measure.MeasureError, match="disagree|against"):
        measure.half_period_split(times, outp, vth, [1.2 - value for value in q], 1.2)


def test_split_with_outp_mirrored_fails():
    times, outp, vth, q, _ = relaxation()
    with pytest.raises(measure.MeasureError):
        measure.half_period_split(times, [1.2 - value for value in outp], vth, q, 1.2)


def test_split_with_the_taps_swapped_fails():
    times, outp, vth, q, _ = relaxation()
    with pytest.raises(measure.MeasureError, match="vth steps against q"):
        measure.half_period_split(times, outp, [1.2 - value for value in vth], q, 1.2)


def test_split_with_a_decision_after_the_reversal_fails():
    times, outp, vth, q, _ = relaxation(late={3: 10e-9})
    with pytest.raises(measure.MeasureError):
        measure.half_period_split(times, outp, vth, q, 1.2)


def test_split_whose_terms_do_not_add_up_fails():
    # a late first decision moves the half period between decisions by 2 ns, not between extremes
    times, outp, vth, q, _ = relaxation(cycles=2, over_high=8e-3, late={0: 4e-9})
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.half_period_split(times, outp, vth, q, 1.2)


def test_split_of_a_missing_short_or_garbled_record_fails():
    times, outp, vth, q, _ = relaxation()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.half_period_split(times, outp, None, q, 1.2)
    with pytest.raises(measure.MeasureError, match="length"):
        measure.half_period_split(times, outp, vth[:-1], q, 1.2)
    with pytest.raises(measure.MeasureError, match="nan"):
        measure.half_period_split(times, outp[:9] + [float("nan")] + outp[10:], vth, q, 1.2)
    with pytest.raises(measure.MeasureError, match="runs back"):
        measure.half_period_split(list(reversed(times)), outp, vth, q, 1.2)
    with pytest.raises(measure.MeasureError, match="points"):
        measure.half_period_split([], [], [], [], 1.2)
    with pytest.raises(measure.MeasureError, match="decisions"):
        measure.half_period_split(*relaxation(cycles=1)[:4], 1.2)
    with pytest.raises(measure.MeasureError, match="decisions"):
        measure.half_period_split(times, outp, vth, [1.2] * len(times), 1.2)


# ---------------------------------------------------------------- decisions per period
def test_two_decisions_in_every_period():
    times, outp, _, q, _ = relaxation(cycles=5)
    counts = measure.decisions_per_period(times, outp, 0.6, q, 0.6)
    assert counts == [2, 2, 2, 2]
    assert measure.extra_decisions(counts) == 0


def test_a_second_decision_in_one_half_period_is_counted():
    times, outp, _, q, clk = relaxation(cycles=5, glitch=4)
    counts = measure.decisions_per_period(times, outp, 0.6, q, 0.6)
    assert sorted(counts) == [2, 2, 2, 4]
    assert measure.extra_decisions(counts) == 2
    # clk follows q and splits its own period at the glitch: counted by clk, it hides
    assert measure.extra_decisions(measure.decisions_per_period(times, clk, 0.6, q, 0.6)) == 0


def test_decision_count_without_periods_or_with_too_few_decisions_fails():
    times, outp, _, q, _ = relaxation(cycles=5)
    with pytest.raises(measure.MeasureError, match="rising edges"):
        measure.decisions_per_period(times, [0.6] * len(times), 0.6, q, 0.6)
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.decisions_per_period(times, outp, 0.6, [1.2] * len(times), 0.6)
    with pytest.raises(measure.MeasureError):
        measure.decisions_per_period(times, outp[:-1], 0.6, q, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.extra_decisions([])


# ---------------------------------------------------------------- changes and delay parts
def test_largest_change_keeps_its_sign_in_either_order():
    assert measure.largest_change([101.0, 97.0, 100.5], 100.0, 100.0) == pytest.approx(-3.0)
    assert measure.largest_change([97.0, 101.0], 100.0, 100.0) == pytest.approx(-3.0)
    assert measure.largest_change([99.0, 103.0], 100.0, 100.0) == pytest.approx(3.0)
    assert measure.largest_change([103.0, 99.0], 100.0, 50.0) == pytest.approx(6.0)


def test_largest_change_of_nothing_or_on_no_scale_fails():
    with pytest.raises(measure.MeasureError):
        measure.largest_change([], 1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_change([1.0], 1.0, 0.0)


def inner_node(rise_at, fall_at=None):
    times = [index * 0.05e-9 for index in range(401)]
    values = [1.2 if rise_at <= time and (fall_at is None or time < fall_at) else 0.0 for time in times]
    return times, values


def test_delay_parts_split_at_the_inner_node():
    times, node = inner_node(7.0e-9)
    analog, cmos = measure.delay_parts(times, node, 0.6, 1e-9, 5e-9, 8e-9)
    assert analog == pytest.approx(1.975e-9, abs=1e-12)
    assert cmos == pytest.approx(1.025e-9, abs=1e-12)
    times, node = inner_node(1.0e-9, 6.0e-9)
    analog, cmos = measure.delay_parts(times, node, 0.6, 2e-9, 5e-9, 8e-9)
    assert analog == pytest.approx(0.975e-9, abs=1e-12)
    assert cmos == pytest.approx(2.025e-9, abs=1e-12)


def test_delay_parts_without_an_inner_edge_fail():
    times, node = inner_node(9.0e-9)
    with pytest.raises(measure.MeasureError, match="inner node"):
        measure.delay_parts(times, node, 0.6, 1e-9, 5e-9, 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.delay_parts(times, node, 0.6, 1e-9, 9e-9, 8e-9)


def test_edges_between_counts_either_sense():
    times, node = inner_node(3.0e-9, 6.0e-9)
    assert [sense for _, sense in measure.edges_between(times, node, 0.6, 0.0, 20e-9)] == ["rise", "fall"]
    assert measure.edges_between(times, node, 0.6, 4e-9, 5e-9) == []


# ---------------------------------------------------------------- events while running
def edge_train(edges, high=1.2, rise=0.5e-9, start_high=False):
    """A clock with linear edges of `rise` seconds centred on the given times."""
    times, values = [0.0], [high if start_high else 0.0]
    level = start_high
    for edge in edges:
        times += [edge - rise / 2, edge + rise / 2]
        values += [high if level else 0.0, 0.0 if level else high]
        level = not level
    times.append(edges[-1] + 10e-9)
    values.append(values[-1])
    return times, values


def halves_to_edges(halves, first=20e-9):
    edges = [first]
    for half in halves:
        edges.append(edges[-1] + half)
    return edges


def test_phases_after_start_with_the_phase_in_progress():
    edges = halves_to_edges([100e-9, 100e-9, 60e-9, 150e-9, 150e-9])
    times, clk = edge_train(edges)
    phases = measure.phases_after(times, clk, 0.6, edges[2] + 30e-9)
    lengths = [end - begin for begin, end in phases]
    assert lengths == pytest.approx([60e-9, 150e-9, 150e-9], abs=1e-12)
    assert phases[0][0] == pytest.approx(edges[2], abs=1e-12)


def test_phases_after_needs_an_edge_on_each_side():
    times, clk = edge_train(halves_to_edges([100e-9, 100e-9]))
    with pytest.raises(measure.MeasureError):
        measure.phases_after(times, clk, 0.6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phases_after(times, clk, 0.6, 1e-6)


def test_mean_half_before_reads_only_whole_phases_before_the_event():
    edges = halves_to_edges([120e-9, 130e-9, 80e-9])
    times, clk = edge_train(edges)
    assert measure.mean_half_before(times, clk, 0.6, edges[2] + 1e-9, 2) == pytest.approx(125e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.mean_half_before(times, clk, 0.6, edges[2] + 1e-9, 3)


def test_settle_time_is_the_end_of_the_last_period_out_of_band():
    # 250 ns periods, one disturbed period of 260 ns, then 200 ns periods with one at 200.4 ns
    halves = [125e-9] * 6 + [130e-9, 130e-9] + [100e-9] * 4 + [100.2e-9, 100.2e-9] + [100e-9] * 12
    edges = halves_to_edges(halves)
    times, clk = edge_train(edges)
    start = edges[6] - 20e-9
    settled, final = measure.settle_time(times, clk, 0.6, start, 1e-3, 3)
    assert final == pytest.approx(5e6, rel=1e-9)
    # the 200.4 ns period (0.2% slow) ends at edges[14]
    assert settled == pytest.approx(edges[14] - start, abs=1e-12)
    settled, _ = measure.settle_time(times, clk, 0.6, start, 3e-3, 3)
    assert settled == pytest.approx(edges[8] - start, abs=1e-12)


def test_settle_time_fails_while_the_final_periods_still_move():
    halves = [125e-9] * 6 + [100e-9] * 6 + [110e-9, 110e-9]
    times, clk = edge_train(halves_to_edges(halves))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, clk, 0.6, 700e-9, 1e-3, 2)
    with pytest.raises(measure.NotSettled):
        measure.settle_time(times, clk, 0.6, 700e-9, 1e-3, 2)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, clk, 0.6, 700e-9, 1e-3, 20)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, clk, 0.6, 700e-9, 0.0, 2)
    # too short or garbled is a failure, never a step that has not settled
    for periods, tolerance in ((20, 1e-3), (2, 0.0)):
        try:
            measure.settle_time(times, clk, 0.6, 700e-9, tolerance, periods)
        except measure.NotSettled:
            pytest.fail("a short or garbled trace read as not settled")
        except measure.MeasureError:
            pass
