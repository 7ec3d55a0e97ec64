# ----------------------------------------------------------------------------
# test_counter.py  the edge counter that ends each oscillator run
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

PERIOD = 100e-9
EN_AT = 300e-9


def counted_deck(en_at=EN_AT, edges=None):
    """A 10 MHz clock from t = 0 and en rising at en_at, against the counter."""
    lines = ["edge counter on a known clock",
             f"vclk clk 0 pulse(0 1.2 {PERIOD / 2:g} 1n 1n {PERIOD / 2 - 1e-9:g} {PERIOD:g})",
             f"ven en 0 pwl(0 0 {en_at:g} 0 {en_at + 1e-9:g} 1.2)"]
    lines += oscillator.edge_counter(edges)
    lines += [".save v(clk) v(edges_done)", ".tran 0.5n 3u",
              ".control", "stop when v(edges_done) > 0.5", "run",
              "wrdata clk.txt v(clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def typical_corner(folder):
    """A corner as signoff would set it at tt, 27 C, 1.2 V, with its header in folder."""
    header = folder / "header.spice"
    header.write_text(".option seed=1 method=trap\n.temp 27\n.param vdd=1.2\n")
    return oscillator.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                              "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"})


def test_run_ends_at_the_eighth_rising_edge_after_en(tmp_path):
    spice.run(counted_deck(), tmp_path)
    times, clk = measure.read_columns(tmp_path / "clk.txt", 1)
    rises = [time for time in measure.crossings(times, clk, 0.6, "rise") if time > EN_AT]
    # rising edges at 50 ns + k * 100 ns; after en: 350, 450, ... so the eighth is at 1050 ns
    assert len(rises) == oscillator.EDGES
    assert rises[-1] == pytest.approx(1050e-9, abs=5e-9)
    assert times[-1] == pytest.approx(rises[-1], abs=5e-9)


def test_edges_before_en_are_not_counted(tmp_path):
    spice.run(counted_deck(en_at=1.1e-6), tmp_path)
    times, _ = measure.read_columns(tmp_path / "clk.txt", 1)
    # first counted edge at 1150 ns, the eighth at 1850 ns
    assert times[-1] == pytest.approx(1850e-9, abs=5e-9)


def test_a_run_of_four_edges_ends_at_the_fourth(tmp_path):
    spice.run(counted_deck(edges=4), tmp_path)
    times, clk = measure.read_columns(tmp_path / "clk.txt", 1)
    rises = [time for time in measure.crossings(times, clk, 0.6, "rise") if time > EN_AT]
    assert len(rises) == 4
    assert times[-1] == pytest.approx(650e-9, abs=5e-9)


def test_edge_count_must_be_a_power_of_two(monkeypatch):
    monkeypatch.setattr(oscillator, "EDGES", 6)
    with pytest.raises(measure.MeasureError):
        oscillator.edge_counter()
    with pytest.raises(measure.MeasureError):
        oscillator.edge_counter(12)
    with pytest.raises(measure.MeasureError):
        oscillator.edge_counter(0)


def test_integration_method_is_swapped_both_ways():
    trap = ".option seed=1 method=trap reltol=1e-4\n"
    gear, name = oscillator.other_method(trap)
    assert name == "method=gear" and "method=gear" in gear and "method=trap" not in gear
    back, name = oscillator.other_method(gear)
    assert name == "method=trap" and back == trap


def test_deck_without_a_method_fails():
    with pytest.raises(measure.MeasureError):
        oscillator.other_method(".option seed=1\n")


def test_smaller_step_changes_only_the_largest_step():
    text = ".tran 0.5n 30u 0 2.0n uic\n"
    assert oscillator.smaller_step(text) == ".tran 0.5n 30u 0 1.5n uic\n"
    assert oscillator.smaller_step(".tran 0.5n 30u 0 4n uic\n") == ".tran 0.5n 30u 0 1.5n uic\n"
    assert oscillator.smaller_step(".tran 0.5n 30u 0 1n uic\n") == ".tran 0.5n 30u 0 1n uic\n"


def test_deck_takes_its_own_edge_count_and_largest_step(tmp_path):
    corner = typical_corner(tmp_path)
    default = oscillator.deck(corner, 64)
    short = oscillator.deck(corner, 64, edges=4, max_step_ns=4.0)
    assert "acount3 " in default and "adone [count_q3]" in default
    assert "acount3 " not in short and "adone [count_q2]" in short
    assert f" 0 {oscillator.MAX_STEP_NS}n uic" in default and " 0 4.0n uic" in short


def test_smaller_step_without_a_largest_step_fails():
    with pytest.raises(measure.MeasureError):
        oscillator.smaller_step(".tran 0.5n 30u\n")


def test_only_a_run_without_a_stop_time_is_counted(tmp_path):
    corner = typical_corner(tmp_path)
    assert "edges_done" in oscillator.deck(corner, 64)
    timed = oscillator.deck(corner, 64, stop_us=oscillator.GUARD_US)
    assert "edges_done" not in timed and f"{oscillator.GUARD_US}u" in timed
