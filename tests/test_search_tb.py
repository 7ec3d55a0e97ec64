# ----------------------------------------------------------------------------
# test_search_tb.py  summary parsing of the trim search benches
# ----------------------------------------------------------------------------
import pathlib
import statistics
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import search_dies  # noqa: E402
import search_tb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "search_tb"


def log(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- bench log
def test_clean_log():
    assert search_tb.figures(0, log("clean.log")) == {"failures": 0, "cases": 388, "unknown_outputs": 0}


def test_log_with_failures():
    assert search_tb.figures(0, log("failures.log")) == {"failures": 2, "cases": 388, "unknown_outputs": 3}


def test_failure_lines_must_match_the_count():
    text = log("failures.log").replace("failures = 2", "failures = 1")
    with pytest.raises(search_tb.BenchError, match="failure lines"):
        search_tb.figures(0, text)


def test_log_without_summary():
    with pytest.raises(search_tb.BenchError, match="no failures, cases, unknown_outputs"):
        search_tb.figures(0, log("no_summary.log"))


def test_garbled_number():
    with pytest.raises(search_tb.BenchError, match="cases is not a count"):
        search_tb.figures(0, log("garbled.log"))


def test_crash():
    with pytest.raises(search_tb.BenchError, match="exited with 134"):
        search_tb.figures(134, log("crash.log"))
    with pytest.raises(search_tb.BenchError):
        search_tb.figures(0, log("crash.log"))


def test_full_summary_with_a_failed_exit():
    with pytest.raises(search_tb.BenchError):
        search_tb.figures(1, log("clean.log"))


def test_short_run():
    with pytest.raises(search_tb.BenchError, match="17 cases ran"):
        search_tb.figures(0, log("short.log"))
    assert search_tb.figures(0, log("short.log"), least_cases=17)["cases"] == 17


def test_figure_printed_twice():
    with pytest.raises(search_tb.BenchError, match="twice"):
        search_tb.figures(0, log("clean.log") + "failures = 0\n")


# ---------------------------------------------------------------- simulation
def test_simulated_summary(tmp_path):
    returncode, text = search_tb.simulate(tmp_path, sources=[CASES / "summary_tb.sv"], top="summary_tb")
    assert search_tb.figures(returncode, text) == {"failures": 1, "cases": 388, "unknown_outputs": 0}


def test_simulation_that_stops_with_an_error(tmp_path):
    returncode, text = search_tb.simulate(tmp_path, sources=[CASES / "fatal_tb.sv"], top="fatal_tb")
    with pytest.raises(search_tb.BenchError, match="exited"):
        search_tb.figures(returncode, text)


def test_source_that_does_not_compile(tmp_path):
    with pytest.raises(search_tb.BenchError, match="iverilog failed"):
        search_tb.simulate(tmp_path, sources=[CASES / "garbled.log"], top="summary_tb")


# ---------------------------------------------------------------- dies
MODEL_TEXT = """
  parameter real I_RAMP     = 5.00e-6,
  parameter real I_THR      = 5.00e-6,
  parameter real R_T        = 20.0e3,
  parameter real C0         = 4.15e-12,
  parameter real C_B0       = 25.0e-15,
  parameter real C_B1       = 50.0e-15,
  parameter real C_B2       = 0.10e-12,
  parameter real C_B3       = 0.20e-12,
  parameter real C_B4       = 0.40e-12,
  parameter real C_B5       = 0.80e-12,
  parameter real C_B6       = 1.60e-12,
  parameter real T_D_SLOW   = 4.9e-9,
  parameter real T_D_FAST   = 4.6e-9,
  parameter real T_REC_0    = 5.2e-9,
  parameter real T_REC_64   = 6.0e-9,
  parameter real T_REC_127  = 7.0e-9,
"""


def test_nominal_parameters():
    values = search_dies.nominal(MODEL_TEXT)
    assert values["R_T"] == 20.0e3
    assert values["C_B6"] == 1.60e-12
    assert values["T_REC_127"] == 7.0e-9


def test_nominal_parameter_missing():
    with pytest.raises(search_dies.DiesError, match="C_B3"):
        search_dies.nominal(MODEL_TEXT.replace("C_B3 ", "C_X3 "))


def test_dies_spread_and_seed():
    values = search_dies.nominal(MODEL_TEXT)
    dies = search_dies.draw(values, 2000, seed=1)
    assert dies == search_dies.draw(values, 2000, seed=1)
    assert dies != search_dies.draw(values, 2000, seed=2)
    column = {name: [die[i] / values[name] for die in dies] for i, name in enumerate(search_dies.FIELDS)}
    assert statistics.mean(column["C0"]) == pytest.approx(1.0, abs=0.003)
    assert statistics.stdev(column["C0"]) == pytest.approx(0.02, rel=0.1)
    assert statistics.stdev(column["C_B0"]) == pytest.approx(0.03, rel=0.1)
    # the banks of a die move together, by a factor of their own
    assert column["C_B0"] == pytest.approx(column["C_B6"])
    assert column["C_B0"] != pytest.approx(column["C0"])
    assert statistics.stdev(column["T_D_FAST"]) == pytest.approx(0.10, rel=0.1)
    # one factor a die for each delay group
    assert column["T_D_SLOW"] == pytest.approx(column["T_D_FAST"])
    assert column["T_REC_0"] == pytest.approx(column["T_REC_127"])
    assert column["C0"] != pytest.approx(column["I_RAMP"])


def test_die_records_in_die_order():
    records = search_dies.parse_dies(log("dies.log"), 3)
    assert [record["code"] for record in records] == [49, 52, 0]
    assert records[0]["miss"] and not records[1]["miss"]
    assert records[2]["too_slow"] and not records[2]["too_fast"]


def test_die_record_missing_or_repeated():
    with pytest.raises(search_dies.DiesError, match="3 of 4"):
        search_dies.parse_dies(log("dies.log"), 4)
    with pytest.raises(search_dies.DiesError, match="twice"):
        search_dies.parse_dies(log("dies.log") + "die 2 code 0 best 0 count 1931 too_slow 1 "
                               "too_fast 0 err_pct -3.4500 excess 0.000 ok\n", 3)


def test_die_record_garbled():
    with pytest.raises(search_dies.DiesError, match="unreadable"):
        search_dies.parse_dies(log("dies.log").replace("code 52", "code x"), 3)


def test_table_figures():
    rows = dict(search_dies.tabulate(search_dies.parse_dies(log("dies.log"), 3)))
    assert rows["dies"] == "3"
    assert rows["trimmed to the nearest code"] == "1"
    assert rows["out of range (too_slow or too_fast)"] == "1"
    assert rows["misses (code, count or flag wrong)"] == "1"
    # the out-of-range die's -3.45% is not a trimmed error; -0.214 outweighs +0.131
    assert rows["worst trimmed error, %"] == "0.214"
    assert rows["largest excess over the nearest code, counts"] == "1.46"


def test_worst_error_in_either_order():
    low = {"code": 1, "best": 1, "too_slow": False, "too_fast": False, "err_pct": 0.1, "excess": 0.5,
           "miss": False}
    high = dict(low, err_pct=-0.3, excess=1.25)
    for records in ([low, high], [high, low]):
        rows = dict(search_dies.tabulate(records))
        assert rows["worst trimmed error, %"] == "0.300"
        assert rows["largest excess over the nearest code, counts"] == "1.25"
