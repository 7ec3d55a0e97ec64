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
    del figures["CU"]
    with pytest.raises(measure.MeasureError):
        model.tb_parameters(figures, 4e-6)


# ---------------------------------------------------------------- model in Icarus
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_model_runs_its_equation(tmp_path):
    """Half period I_thr*R_t*C*(1 - g)/I + 2*t_d + t_rec with flat t_d,
    t_rec and slope error g: code 64 gives 1/(2*(0.1*5.75e-12*0.98/5e-6 + 10e-9 +
    5e-9)) = 3.9473 MHz."""
    parameters = {"I_RAMP": 5e-6, "I_THR": 5e-6, "R_T": 20e3, "C0": 4.1e-12, "CU": 25e-15,
                  "CP": 0.05e-12, "S_SLOW": 0.64e6, "T_D_SLOW": 5e-9, "S_FAST": 1.16e6,
                  "T_D_FAST": 5e-9, "T_REC_0": 5e-9, "T_REC_64": 5e-9, "T_REC_127": 5e-9,
                  "G_0": 0.02, "G_64": 0.02, "G_127": 0.02, "T_RUN": 1e-6}
    found = model.run_model(tmp_path, parameters, 27.0, 1.2, search=False)
    assert found["f"][64] == pytest.approx(1 / (2 * (0.1 * 5.75e-12 * 0.98 / 5e-6 + 15e-9)) / 1e6, rel=1e-6)
    assert found["f"][0] > found["f"][127]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_model_interpolates_delay_by_slope_and_lag_by_code(tmp_path):
    """t_d falls from 6 ns at 0.6 mV/ns to 4 ns at 1.2 mV/ns; t_rec is 8, 6
    and 3 ns at codes 0, 64 and 127.  A swapped pair moves f by over 1%."""
    parameters = {"I_RAMP": 5e-6, "I_THR": 5e-6, "R_T": 20e3, "C0": 4.1e-12, "CU": 25e-15,
                  "CP": 0.0, "S_SLOW": 0.6e6, "T_D_SLOW": 6e-9, "S_FAST": 1.2e6,
                  "T_D_FAST": 4e-9, "T_REC_0": 8e-9, "T_REC_64": 6e-9, "T_REC_127": 3e-9,
                  "G_0": 0.0, "G_64": 0.0, "G_127": 0.0, "T_RUN": 1e-6}
    found = model.run_model(tmp_path, parameters, 27.0, 1.2, search=False)

    def expected(code):
        capacitance = 4.1e-12 + code * 25e-15
        slope = 5e-6 / capacitance
        t_d = 6e-9 + (slope - 0.6e6) * (4e-9 - 6e-9) / 0.6e6
        t_rec = 8e-9 + code * (6e-9 - 8e-9) / 64 if code <= 64 else 6e-9 + (code - 64) * (3e-9 - 6e-9) / 63
        return 1 / (2 * (0.1 / slope + 2 * t_d + t_rec)) / 1e6

    for code in (0, 32, 64, 100, 127):
        assert found["f"][code] == pytest.approx(expected(code), rel=1e-6)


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
