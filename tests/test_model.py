# ----------------------------------------------------------------------------
# test_model.py  model bench: output reading, error and search miss
# ----------------------------------------------------------------------------
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import measure  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import search_tb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def sweep_lines(frequency=lambda code: 4.4 - 0.007 * code, codes=range(128), first="4.1"):
    lines = [f"f {code} = {frequency(code):.9f}" for code in codes]
    return lines + ([f"first 64 = {first}"] if first else [])


def search_lines(code=57, count=2001, slow=0, fast=0):
    return [f"search code = {code}", f"search count = {count}",
            f"search too_slow = {slow}", f"search too_fast = {fast}"]


# ---------------------------------------------------------------- output
def test_reads_sweep_and_search():
    text = "\n".join(sweep_lines() + search_lines() + ["end", "tb.sv:1: $finish called at 5 (1fs)"])
    found = model.parse_model_output(text, search=True)
    assert found["f"][0] == pytest.approx(4.4)
    assert found["f"][127] == pytest.approx(4.4 - 0.889)
    assert found["search"] == {"code": 57, "count": 2001, "too_slow": 0, "too_fast": 0}


def test_sweep_alone_needs_no_search():
    found = model.parse_model_output("\n".join(sweep_lines() + ["end"]), search=False)
    assert len(found["f"]) == 128


@pytest.mark.parametrize("lines", [
    sweep_lines(codes=range(127)) + ["end"],
    sweep_lines() + sweep_lines(codes=[5]) + ["end"],
    sweep_lines(),
    sweep_lines() + ["f 7 = fast", "end"],
    sweep_lines() + ["search did not finish", "end"],
    sweep_lines(lambda code: -1.0) + ["end"],
])
def test_broken_output_fails(lines):
    with pytest.raises(measure.MeasureError):
        model.parse_model_output("\n".join(lines), search=False)


def test_repeated_search_line_fails():
    lines = sweep_lines() + search_lines(code=51) + ["search code = 7", "end"]
    with pytest.raises(measure.MeasureError):
        model.parse_model_output("\n".join(lines), search=True)


def test_unparsed_number_fails_as_a_measurement():
    with pytest.raises(measure.MeasureError):
        model.parse_model_output("\n".join(sweep_lines(codes=range(127)) + ["f 127 = 1.2.3", "end"]), search=False)


def test_first_edge_is_read_and_needed():
    assert model.parse_model_output("\n".join(sweep_lines() + ["end"]), search=False)["first_us"] == 4.1
    with pytest.raises(measure.MeasureError):
        model.parse_model_output("\n".join(sweep_lines(first=None) + ["end"]), search=False)


def test_missing_search_fails():
    with pytest.raises(measure.MeasureError):
        model.parse_model_output("\n".join(sweep_lines() + search_lines()[:2] + ["end"]), search=True)


def test_recorded_log_reads():
    # benches/model_tb.sv with C0 = 4.45 pF and the other parameters at their defaults
    text = (CASES / "model_tb.log").read_text()
    found = model.parse_model_output(text, search=True)
    assert found["search"]["code"] == 41
    assert found["f"][41] == pytest.approx(3.997500155, abs=1e-9)
    assert model.search_miss(found["f"], found["search"]["code"]) == (0, 41)


# ---------------------------------------------------------------- error
def test_error_is_largest_relative_difference():
    transistors = {0: 4.40, 64: 4.00, 127: 3.60}
    model_f = {0: 4.40 * 1.004, 64: 4.00 * 0.991, 127: 3.60}
    assert model.error_pct(model_f, transistors) == pytest.approx(0.9)


def test_error_worst_found_in_either_order():
    transistors = {0: 4.0, 127: 4.0}
    assert model.error_pct({0: 4.04, 127: 4.0}, transistors) == pytest.approx(1.0)
    assert model.error_pct({0: 4.0, 127: 4.04}, transistors) == pytest.approx(1.0)


def test_error_is_referred_to_the_transistors():
    # 4.4 against 4.0 is 10% of the transistor figure, not 9.1% of the model's
    assert model.error_pct({0: 4.4}, {0: 4.0}) == pytest.approx(10.0)


def test_error_without_transistors_fails():
    with pytest.raises(measure.MeasureError):
        model.error_pct({0: 4.0}, {})


# ---------------------------------------------------------------- search
def linear(step_mhz=0.01, f0=4.3):
    return {code: f0 - step_mhz * code for code in range(128)}


def test_search_on_nearest_code_misses_nothing():
    assert model.search_miss(linear(), 30) == (0, 30)


def test_search_two_codes_off():
    assert model.search_miss(linear(), 32) == (2, 30)
    assert model.search_miss(linear(), 28) == (2, 30)


def test_tie_within_one_count_is_no_miss():
    # codes 30 and 31 at 4.0002 and 3.9998 MHz: 2000.1 and 1999.9 counts
    frequencies = {code: 4.0002 - 0.0004 * (code - 30) for code in range(128)}
    assert model.search_miss(frequencies, 31)[0] == 0
    assert model.search_miss(frequencies, 30)[0] == 0


def test_next_code_beyond_one_count_is_a_miss():
    # 4.0010 and 3.9950 MHz: the second lies 2.5 counts from the target
    frequencies = {code: 4.0010 - 0.0060 * (code - 30) for code in range(128)}
    assert model.search_miss(frequencies, 31) == (1, 30)


def test_parameters_need_every_figure():
    figures = {name: 1.0 for name in model.TB_PARAMETERS if name != "T_RUN"}
    assert model.tb_parameters(figures, 4e-6)["T_RUN"] == 4e-6
    del figures["C_B3"]
    with pytest.raises(measure.MeasureError, match="C_B3"):
        model.tb_parameters(figures, 4e-6)


def test_parameters_carry_every_drift_coefficient():
    figures = {name: 1.0 for name in model.TB_PARAMETERS if name != "T_RUN"}
    coefficients = {name: 2.0 for name in model.COEFFICIENTS}
    parameters = model.tb_parameters(figures, 4e-6, coefficients)
    assert parameters["T_REC_127_VC2"] == 2.0
    assert (parameters["T_REF"], parameters["V_REF"]) == (27.0, 1.2)
    assert len(model.COEFFICIENTS) == 4 * len(model_params.DRIFT_TERMS)
    del coefficients["G_0_TC2"]
    with pytest.raises(measure.MeasureError, match="G_0_TC2"):
        model.tb_parameters(figures, 4e-6, coefficients)


class PlainCorner:
    def __init__(self, temp, vdd):
        self.temp, self.vdd = temp, vdd


def test_block_points_at_tt_reuse_the_reference():
    points = model.block_points(PlainCorner(27.0, 1.2))
    assert points == {(27.0, 1.2): True, (-40.0, 1.2): False, (125.0, 1.2): False,
                      (27.0, 1.08): False, (27.0, 1.32): False}


def test_block_points_at_slow_add_the_own_point():
    points = model.block_points(PlainCorner(-40.0, 1.08))
    assert len(points) == 6
    assert points[(-40.0, 1.08)] and points[(27.0, 1.2)]
    assert not points[(-40.0, 1.2)]


def test_block_points_at_a_range_end_serve_both_uses():
    points = model.block_points(PlainCorner(125.0, 1.2))
    assert len(points) == 5
    assert points[(125.0, 1.2)]


# ---------------------------------------------------------------- model in Icarus
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")

BANKS_25FF = {f"C_B{bit}": 25e-15 * (1 << bit) for bit in range(7)}


def flat_parameters(**changes):
    """Flat t_d and t_rec of 5 ns, no slope error or threshold loss, C(k) =
    4.1 pF + k*25 fF."""
    parameters = {"I_RAMP": 5e-6, "I_THR": 5e-6, "R_T": 20e3, "C0": 4.1e-12, "CP": 0.0, **BANKS_25FF,
                  "S_SLOW": 0.64e6, "T_D_SLOW": 5e-9, "S_FAST": 1.16e6, "T_D_FAST": 5e-9,
                  "T_REC_0": 5e-9, "T_REC_64": 5e-9, "T_REC_127": 5e-9, "G_0": 0.0, "G_64": 0.0,
                  "G_127": 0.0, "DV_LOSS_0": 0.0, "DV_LOSS_64": 0.0, "DV_LOSS_127": 0.0, "T_RUN": 1e-6}
    parameters.update(changes)
    return parameters


@needs_icarus
def test_model_runs_its_equation(tmp_path):
    """Half period I_thr*R_t*(1 - l)*C*(1 - g)/I + 2*t_d + t_rec with flat
    t_d and t_rec, slope error g and threshold loss l: code 64 gives
    1/(2*(0.1*0.997*5.75e-12*0.98/5e-6 + 10e-9 + 5e-9)) = 3.9569 MHz."""
    parameters = flat_parameters(CP=0.05e-12, G_0=0.02, G_64=0.02, G_127=0.02,
                                 DV_LOSS_0=0.003, DV_LOSS_64=0.003, DV_LOSS_127=0.003)
    found = model.run_model(tmp_path, parameters, 27.0, 1.2, search=False)
    assert found["f"][64] == pytest.approx(1 / (2 * (0.1 * 0.997 * 5.75e-12 * 0.98 / 5e-6 + 15e-9)) / 1e6,
                                           rel=1e-6)
    assert found["f"][0] > found["f"][127]


@needs_icarus
def test_capacitance_is_the_sum_of_the_set_banks(tmp_path):
    """Banks off their binary weights: code 96 holds banks 5 and 6 alone,
    code 31 the five others; a line in k would miss both."""
    banks = {f"C_B{bit}": value for bit, value in enumerate((30e-15, 45e-15, 0.11e-12, 0.19e-12,
                                                             0.42e-12, 0.77e-12, 1.65e-12))}
    found = model.run_model(tmp_path, flat_parameters(**banks), 27.0, 1.2, search=False)
    for code, capacitance in ((96, 4.1e-12 + 0.77e-12 + 1.65e-12),
                              (31, 4.1e-12 + 30e-15 + 45e-15 + 0.11e-12 + 0.19e-12 + 0.42e-12)):
        assert found["f"][code] == pytest.approx(1 / (2 * (0.1 * capacitance / 5e-6 + 15e-9)) / 1e6, rel=1e-6)


@needs_icarus
def test_model_interpolates_delay_by_slope_and_lag_by_code(tmp_path):
    """t_d falls from 6 ns at 0.6 mV/ns to 4 ns at 1.2 mV/ns; t_rec is 8, 6
    and 3 ns at codes 0, 64 and 127.  A swapped pair moves f by over 1%."""
    parameters = flat_parameters(C0=4.1e-12, S_SLOW=0.6e6, T_D_SLOW=6e-9, S_FAST=1.2e6, T_D_FAST=4e-9,
                                 T_REC_0=8e-9, T_REC_64=6e-9, T_REC_127=3e-9)
    found = model.run_model(tmp_path, parameters, 27.0, 1.2, search=False)

    def expected(code):
        capacitance = 4.1e-12 + code * 25e-15
        slope = 5e-6 / capacitance
        t_d = 6e-9 + (slope - 0.6e6) * (4e-9 - 6e-9) / 0.6e6
        t_rec = 8e-9 + code * (6e-9 - 8e-9) / 64 if code <= 64 else 6e-9 + (code - 64) * (3e-9 - 6e-9) / 63
        return 1 / (2 * (0.1 / slope + 2 * t_d + t_rec)) / 1e6

    for code in (0, 32, 64, 100, 127):
        assert found["f"][code] == pytest.approx(expected(code), rel=1e-6)


DRIFT = {"R_T_TC1": 1e-4, "R_T_TC2": 2e-6, "I_THR_VC1": 0.1, "I_RAMP_VC1": 0.2, "C_TC1": -1e-4,
         "T_D_TC1": 2e-3, "T_REC_0_VC2": 10.0, "T_REC_127_VC2": 10.0,
         "G_0_TC1": 2e-4, "G_127_TC1": 2e-4, "DV_LOSS_0_VC1": 0.05, "DV_LOSS_127_VC1": 0.05}


def drift_parameters(**changes):
    coefficients = {name: 0.0 for name in model.COEFFICIENTS}
    coefficients.update(DRIFT, **changes)
    parameters = flat_parameters(C0=4.0e-12)
    parameters.update(coefficients, T_REF=27.0, V_REF=1.2)
    return parameters


@needs_icarus
def test_model_follows_temperature_and_supply(tmp_path):
    """At 77 C, 1.3 V: R_t +1% (0.5% first order, 0.5% second), I_thr +1%,
    I +2%, C -0.5%, t_d +10%, t_rec +10% (second order in supply), g +1%
    and l +0.5% added.  At 27 C, 1.2 V nothing moves."""
    found = model.run_model(tmp_path, drift_parameters(), 77.0, 1.3, search=False)
    capacitance = (4.0e-12 + 64 * 25e-15) * 0.995
    ramp = 0.1 * 1.01 * 1.01 * 0.995 * capacitance * 0.99 / (5e-6 * 1.02)
    assert found["f"][64] == pytest.approx(1 / (2 * (ramp + 2 * 5.5e-9 + 5.5e-9)) / 1e6, rel=1e-6)

    found = model.run_model(tmp_path, drift_parameters(), 27.0, 1.2, search=False)
    assert found["f"][64] == pytest.approx(1 / (2 * (0.1 * 5.6e-12 / 5e-6 + 15e-9)) / 1e6, rel=1e-6)


@needs_icarus
def test_drift_at_code_64_lies_between_codes_0_and_127(tmp_path):
    """Only codes 0 and 127 run at the range ends: with t_rec +20% at code
    127 and none at code 0 (at 1.3 V), code 64 takes 64/127 of it."""
    parameters = drift_parameters(T_REC_0_VC2=0.0, T_REC_127_VC2=20.0, G_0_TC1=0.0, G_127_TC1=0.0,
                                  DV_LOSS_0_VC1=0.0, DV_LOSS_127_VC1=0.0, R_T_TC1=0.0, R_T_TC2=0.0,
                                  I_THR_VC1=0.0, I_RAMP_VC1=0.0, C_TC1=0.0, T_D_TC1=0.0)
    found = model.run_model(tmp_path, parameters, 27.0, 1.3, search=False)
    for code, share in ((0, 0.0), (64, 0.2 * 64 / 127), (127, 0.2)):
        capacitance = 4.0e-12 + code * 25e-15
        expected = 1 / (2 * (0.1 * capacitance / 5e-6 + 10e-9 + 5e-9 * (1 + share))) / 1e6
        assert found["f"][code] == pytest.approx(expected, rel=1e-6), code


# ---------------------------------------------------------------- runtime trim
def edges_of(text):
    edges = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("rise", "fall"):
            edges.append((words[0], float(words[1])))
    return edges


@needs_icarus
def test_code_change_acts_at_once_on_the_rest_of_the_half_period(tmp_path):
    """tests/cases/model/trim_change_tb.sv: T/2 = 95 + 0.5*k ns, the first
    half 50 + 0.25*k ns.  Code 10 becomes 20 during the release timer, 40
    1 ns into a high phase, 5 1 ns into a low phase, and 30 while en is low.
    The rest of the half in progress is scaled by T/2(new) / T/2(old)."""
    returncode, text = search_tb.simulate(tmp_path, sources=("model/pc_model.sv", CASES / "trim_change_tb.sv"),
                                          top="trim_change_tb")
    assert returncode == 0 and "end" in text.split()
    grow = 1276.0 + 104.0 / 105.0 * 115.0                  # 20 to 40 at 1276 ns
    shrink = grow + 460.0 + 1.0 + 114.0 / 115.0 * 97.5     # 40 to 5 1 ns after a fall
    release = shrink + 487.5 + 200.0 + 1000.0              # en low, 30 set, en high again
    expected = [
        ("rise", 1065.0),   # release at 1010 ns, first half of code 20, not 10
        ("fall", 1170.0),
        ("rise", 1275.0),
        ("fall", grow),     # 104 of 105 ns left at code 20 take 113.90 ns at code 40
        ("rise", grow + 115.0),
        ("fall", grow + 230.0),
        ("rise", grow + 345.0),
        ("fall", grow + 460.0),
        ("rise", shrink),   # 114 of 115 ns left at code 40 take 96.65 ns at code 5
        ("fall", shrink + 97.5),
        ("rise", shrink + 195.0),
        ("fall", shrink + 292.5),
        ("rise", shrink + 390.0),
        ("fall", shrink + 487.5),   # en fell 1 ns into this high phase, which ends at its own time
        ("rise", release + 57.5),   # first half of code 30, set while stopped
        ("fall", release + 167.5),
        ("rise", release + 277.5),
    ]
    found = edges_of(text)
    assert [sense for sense, _ in found] == [sense for sense, _ in expected]
    assert [time for _, time in found] == pytest.approx([time for _, time in expected], abs=1e-3)


# ---------------------------------------------------------------- transistor runs
def clock_waves(periods, vdd=1.2, run_at=4.2e-6, step=1e-9):
    """Columns as oscillator.run_point returns them: a clk with the given
    periods (s) from run_at on, and run rising at run_at."""
    edges, time = [], run_at + 100e-9
    for length in periods:
        edges.append(time)
        time += length
    edges.append(time)
    ends = edges[1:] + [time + periods[-1]]
    times = [index * step for index in range(int((time + 200e-9) / step))]

    def clk(moment):
        for start, stop in zip(edges, ends):
            if start <= moment < start + (stop - start) / 2:
                return vdd
        return 0.0

    clk_values = [clk(moment) for moment in times]
    run = [vdd if moment >= run_at else 0.0 for moment in times]
    flat = [0.0] * len(times)
    return [times, clk_values, flat, flat, flat, run, [vdd] * len(times)]


def test_settled_frequency_leaves_out_the_first_period():
    waves = clock_waves([444e-9, 405e-9, 405e-9])
    assert model.settled_frequency(waves, 1.2) == pytest.approx(1 / 405e-9 / 1e6, rel=2e-3)


def test_settled_frequency_needs_its_periods():
    with pytest.raises(measure.MeasureError):
        model.settled_frequency(clock_waves([400e-9]), 1.2)


def test_release_time_counts_from_en():
    waves = clock_waves([400e-9, 400e-9], run_at=4.2e-6)
    assert model.release_time(waves, 1.2) == pytest.approx(4.2e-6 - 200e-9, abs=2e-9)


def test_release_without_run_fails():
    waves = clock_waves([400e-9, 400e-9])
    waves[5] = [0.0] * len(waves[0])
    with pytest.raises(measure.MeasureError):
        model.release_time(waves, 1.2)
