# ----------------------------------------------------------------------------
# test_supply_steps.py  supply-step figures, decks and their record
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import measure  # noqa: E402
import record_supply_steps  # noqa: E402
import supply_steps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "supply_steps"
NS = 1e-9


# ---------------------------------------------------------------- synthetic runs
def supply_at(time, start, ramp, low, high):
    if time <= start:
        return low
    if time >= start + ramp:
        return high
    return low + (high - low) * (time - start) / ramp


def logic(edges, times, supply, high_first=False, width=2 * NS):
    """A rail-to-rail node that toggles at each edge time (ns grid), with
    linear edges of `width` centred on it, so that it crosses half the
    supply exactly at the edge whatever the supply does."""
    values = []
    for time, level in zip(times, supply):
        state = 1.0 if high_first else 0.0
        for edge in edges:
            if time >= edge + width / 2:
                state = 1.0 - state
            elif time > edge - width / 2:
                share = (time - edge + width / 2) / width
                state = state + (1.0 - 2 * state) * share
                break
        values.append(level * state)
    return values


def ramp_between(decisions, times, low=0.45, high=0.55):
    """outp: a triangle that turns at each decision, low at even ones and
    high at odd ones, whatever the time between them."""
    points = [(times[0], high)] + [(edge, low if index % 2 == 0 else high) for index, edge in enumerate(decisions)]
    points.append((times[-1], points[-1][1]))
    return [measure.value_at([time for time, _ in points], [value for _, value in points], time) for time in times]


def run(highs, lows, ramp=100 * NS, low=1.2, high=1.32):
    """A clk of the given high and low phases (ns) from 100 ns, q its
    inverse, outp turning at its edges, and the supply ramping from low to
    high from the middle of the 8th high phase."""
    edges, time = [], 100.0
    for up, down in zip(highs, lows):
        edges += [time, time + up]
        time += up + down
    start = (edges[14] + edges[15]) / 2 * NS
    times = [index * NS for index in range(int(time) + 1)]
    supply = [supply_at(moment, start, ramp, low, high) for moment in times]
    clk = logic([edge * NS for edge in edges], times, supply)
    q = logic([edge * NS for edge in edges], times, supply, high_first=True)
    outp = ramp_between([edge * NS for edge in edges], times)
    return times, clk, q, outp, supply, start


STEADY = [125] * 8
SETTLING = [123, 121, 120, 120, 120, 120, 120, 120, 120, 120, 120, 120]


# ---------------------------------------------------------------- measurement
def test_relative_subtracts_half_the_supply():
    assert supply_steps.relative([1.0, 0.0, 0.66], [1.2, 1.2, 1.32]) == pytest.approx([0.4, -0.6, 0.0])
    assert supply_steps.relative([1.0], [1.0], share=0.25) == [0.75]


def test_relative_of_unequal_lengths_fails():
    with pytest.raises(measure.MeasureError):
        supply_steps.relative([1.0, 0.0], [1.2])


def test_step_lands_mid_high_phase_of_the_8th_rise():
    times, clk, _, _, supply, start = run(STEADY * 2, STEADY * 2)
    rise, middle = supply_steps.mid_high_phase(times, clk, supply)
    assert rise == pytest.approx(100 * NS + 7 * 250 * NS)
    assert middle == pytest.approx(rise + 62.5 * NS)
    assert middle == pytest.approx(start)


def test_high_phase_is_not_taken_for_the_low_one():
    highs, lows = [100] * 12, [150] * 12
    times, clk, _, _, supply, _ = run(highs, lows)
    rise, middle = supply_steps.mid_high_phase(times, clk, supply)
    assert middle - rise == pytest.approx(50 * NS)


def test_too_few_edges_to_place_a_step_fails():
    times, clk, _, _, supply, _ = run(STEADY * 2, STEADY * 2)
    with pytest.raises(measure.MeasureError, match="need 20"):
        supply_steps.mid_high_phase(times, clk, supply, edge=20)


def test_clean_step_up_against_the_half_period_before():
    times, clk, q, outp, supply, start = run(STEADY + SETTLING, STEADY + SETTLING)
    found = supply_steps.step_figures(times, clk, q, outp, supply, start, lower_after=False)
    assert found.reference == pytest.approx(125 * NS)
    assert found.other == pytest.approx(120 * NS)
    assert found.shortest_clk == pytest.approx(120 * NS)
    assert found.clk_pct == pytest.approx(96.0)
    assert (found.runts_clk, found.runts_q, found.extra) == (0, 0, 0)
    assert found.final_hz == pytest.approx(1 / (240 * NS))
    # the period in progress (250 ns), 246 and 242 ns lie outside 0.1% of 240 ns
    end_of_242 = (100 + 8 * 250 + 246 + 242) * NS
    assert found.settled == pytest.approx(end_of_242 - start)


def test_step_down_takes_the_half_period_after():
    times, clk, q, outp, supply, start = run(STEADY + SETTLING, STEADY + SETTLING, low=1.32, high=1.08)
    found = supply_steps.step_figures(times, clk, q, outp, supply, start, lower_after=True)
    assert found.reference == pytest.approx(120 * NS)
    assert found.other == pytest.approx(125 * NS)
    assert found.clk_pct == pytest.approx(100.0)


def test_runt_on_clk_and_q_is_counted_and_shortest():
    highs = STEADY + [125, 40] + SETTLING[2:]
    lows = STEADY + [125, 200] + SETTLING[2:]
    times, clk, q, outp, supply, start = run(highs, lows)
    found = supply_steps.step_figures(times, clk, q, outp, supply, start, lower_after=False)
    assert found.shortest_clk == pytest.approx(40 * NS)
    assert found.clk_pct == pytest.approx(32.0)
    assert (found.runts_clk, found.runts_q) == (1, 1)


def test_short_phase_above_the_runt_share_is_no_runt():
    highs = STEADY + [125, 55] + SETTLING[2:]
    lows = STEADY + [125, 185] + SETTLING[2:]
    times, clk, q, outp, supply, start = run(highs, lows)
    found = supply_steps.step_figures(times, clk, q, outp, supply, start, lower_after=False)
    assert found.clk_pct == pytest.approx(44.0)
    assert (found.runts_clk, found.runts_q) == (0, 0)


def test_second_decision_on_q_alone_counts_twice():
    highs, lows = STEADY + SETTLING, STEADY + SETTLING
    times, clk, q, outp, supply, start = run(highs, lows)
    # a q pulse 10 ns after the 11th clk fall (q rises there), 5 ns wide
    fall = 100 + 10 * 250 + 125
    q_edges = [time for time, _ in measure.edges(times, supply_steps.relative(q, supply), 0.0)]
    edges = [round(time / NS) for time in q_edges] + [fall + 10, fall + 15]
    q = logic([edge * NS for edge in sorted(edges)], times, supply, high_first=True)
    found = supply_steps.step_figures(times, clk, q, outp, supply, start, lower_after=False)
    assert found.extra == 2
    assert found.shortest_q == pytest.approx(5 * NS)
    assert found.shortest_clk == pytest.approx(120 * NS)
    assert (found.runts_clk, found.runts_q) == (0, 2)


def test_record_with_nan_fails():
    times, clk, q, outp, supply, start = run(STEADY + SETTLING, STEADY + SETTLING)
    clk[300] = math.nan
    with pytest.raises(measure.MeasureError):
        supply_steps.step_figures(times, clk, q, outp, supply, start, lower_after=False)


def test_record_that_ends_before_settling_fails():
    times, clk, q, outp, supply, start = run(STEADY + SETTLING[:3], STEADY + SETTLING[:3])
    with pytest.raises(measure.MeasureError):
        supply_steps.step_figures(times, clk, q, outp, supply, start, lower_after=False)


def test_missing_trace_fails():
    times, clk, q, outp, supply, start = run(STEADY + SETTLING, STEADY + SETTLING)
    with pytest.raises(measure.MeasureError):
        supply_steps.step_figures(times, clk, q[:-5], outp, supply, start, lower_after=False)


def figures(clk_ns, q_ns, runts=(0, 0), extra=0, settle_us=1.5):
    return supply_steps.StepFigures(clk_ns * NS, q_ns * NS, 125 * NS, 124 * NS, runts[0], runts[1], extra,
                                    settle_us * 1e-6, 4e6)


def printed(lines):
    return dict(line.split(" = ") for line in lines if not line.startswith("#"))


@pytest.mark.parametrize("first, second", [((100, 110), (120, 90)), ((120, 90), (100, 110))])
def test_report_takes_the_least_share_of_clk_or_q_in_either_order(first, second):
    results = {(1.2, 1.08, 100e-9): (figures(*first, settle_us=2.5), 0.0),
               (1.08, 1.2, 1e-6): (figures(*second, runts=(0, 1), extra=2), 0.1e-9)}
    lines, failed = supply_steps.report(results)
    values = printed(lines)
    assert failed == 10
    assert values["supply_step_phase_pct"] == "72.00"
    assert values["supply_step_settle_us"] == "2.5000"
    assert values["supply_step_runts"] == "1" and values["supply_step_extra_decisions"] == "2"
    assert values["s120_108_100ns_clk_pct"] == f"{first[0] / 1.25:.4f}"
    assert values["s108_120_1000ns_runts_q"] == "1"


def test_report_keeps_a_failed_step_in_its_place():
    results = {(1.2, 1.08, 100e-9): (figures(120, 121), 0.0),
               (1.2, 1.08, 1e-6): measure.MeasureError("outp does not rise through its mean\nmore")}
    lines, failed = supply_steps.report(results)
    assert lines[lines.index("s120_108_100ns_edge_offset_ns = 0.0000") + 1] == \
        "# failed s120_108_1000ns: outp does not rise through its mean"
    assert "# failed s132_108_1000ns: not run" in lines
    assert printed(lines)["steps_failed"] == "11"


def test_report_of_no_step_prints_no_totals():
    lines, failed = supply_steps.report({})
    assert failed == 12 and "supply_step_runts" not in printed(lines)


# ---------------------------------------------------------------- decks
class Corner:
    temp = -40.0
    vdd = 1.08
    netlist_path = pathlib.Path("/cells.spice")

    def header_at(self, temp=None, vdd=None):
        return f".option method=trap reltol=1e-4\n.temp {temp:g}\n.param vdd={vdd:g}"


def test_names_of_steps():
    assert supply_steps.name(1.2, 1.08, 100e-9) == "s120_108_100ns"
    assert supply_steps.name(1.08, 1.32, 1e-6) == "s108_132_1000ns"
    assert record_supply_steps.prefix(1.08, 1.32, 1000) == supply_steps.name(1.08, 1.32, 1e-6)


def test_step_deck_ramps_supply_en_and_high_code_pins_together():
    text = supply_steps.step_deck(Corner(), 5, 1.2, (6.4e-6, 1e-6, 1.08))
    ramp = "pwl(0 0 1e-07 1.2 6.4e-06 1.2 7.4e-06 1.08)"
    assert f"vsup vdd 0 {ramp}" in text
    assert "ven enx 0 pwl(0 0 2e-07 0 2.02e-07 1.2 6.4e-06 1.2 7.4e-06 1.08)" in text
    assert f"vt0 tx0 0 {ramp}" in text and f"vt2 tx2 0 {ramp}" in text
    assert "vt1 tx1 0 0" in text and "{vdd}" not in text
    assert ".temp -40" in text and "stop when" not in text
    assert ".tran 0.5n 10.8u 0" in text


def test_placing_deck_stops_at_the_16th_edge_without_a_ramp():
    text = supply_steps.step_deck(Corner(), 127, 1.32)
    assert "vsup vdd 0 pwl(0 0 1e-07 1.32)" in text
    assert text.count("pwl(0 0 1e-07 1.32)") == 8
    assert "adone [count_q4] [edges_done]" in text


def test_deck_without_its_code_pins_fails():
    with pytest.raises(measure.MeasureError, match="seven code pins"):
        supply_steps.follow_supply("vt0 tx0 0 {vdd}\nvt1 tx1 0 0\n", [(0, 0), (1e-7, 1.2)])


def test_ramp_before_en_fails():
    with pytest.raises(measure.MeasureError):
        supply_steps.step_deck(Corner(), 5, 1.2, (100e-9, 1e-6, 1.08))


# ---------------------------------------------------------------- record
def run_folder(base, logs):
    for corner, name in logs.items():
        folder = base / "spec" / "supply_steps" / corner
        folder.mkdir(parents=True)
        if name is not None:
            (folder / "command.log").write_text((CASES / name).read_text())
    return base


def test_record_reads_every_step_of_a_corner(tmp_path):
    found = record_supply_steps.collect(run_folder(tmp_path, {"tt": "tt.log"}), ["tt"])
    figures, rows, error = found["tt"]
    assert error is None and figures["code"] == 54
    assert len(rows) == 12 and all(row[1] is None for row in rows.values())
    step, _ = rows[(1.2, 1.08, 100)]
    assert step["clk_ns"] == pytest.approx(123.2206) and step["half_ns"] == pytest.approx(125.6364)
    text = record_supply_steps.table(found, "a test run")
    assert "| tt | 1.2 to 1.08 | 100 ns | 123.22 | 98.1 | 123.26 | 98.1 | 125.64 at 1.08 V | 0, 0 | 0 | 1.453 |" in text
    assert "the shortest phase is 93.1% of the reference" in text and "No step failed." in text
    assert "with 0 runts and 0 extra decisions" in text


def test_record_keeps_a_failed_step_and_a_runt(tmp_path):
    found = record_supply_steps.collect(run_folder(tmp_path, {"slow": "failed_step.log"}), ["slow"])
    _, rows, error = found["slow"]
    assert error == "1 of 12 supply steps failed"
    assert rows[(1.32, 1.08, 1000)] == (None, "ngspice failed in /x/step_132_108_1000ns:")
    text = record_supply_steps.table(found, "a test run")
    assert "| slow | 1.32 to 1.08 | 1000 ns |" in text and "1 of 12 steps failed." in text
    assert "| slow | 1.08 to 1.32 | 100 ns | 117.01 | 93.1 | 117.05 | 93.2 | 125.63 at 1.08 V | **1, 0** |" in text


def test_record_of_a_corner_that_never_ran(tmp_path):
    found = record_supply_steps.collect(run_folder(tmp_path, {"tt": "tt.log", "fast": None}), ["tt", "fast"])
    _, rows, error = found["fast"]
    assert error.startswith("no command.log")
    assert all(row == (None, error) for row in rows.values())
    assert "At fast the trim gave no code" in record_supply_steps.table(found, "a test run")


def test_record_of_a_bench_error_gives_it_to_every_step(tmp_path):
    found = record_supply_steps.collect(run_folder(tmp_path, {"tt": "trim_failed.log"}), ["tt"])
    _, rows, error = found["tt"]
    assert error == "ngspice failed in /x/code0_t27_v1.2:"
    assert all(row == (None, error) for row in rows.values())


@pytest.mark.parametrize("name, message", [("garbled.log", "no number"), ("twice.log", "printed twice"),
                                           ("partial.log", "lacks")])
def test_garbled_record_fails(tmp_path, name, message):
    with pytest.raises(record_supply_steps.RecordError, match=message):
        record_supply_steps.collect(run_folder(tmp_path, {"tt": name}), ["tt"])


def test_folder_without_a_run_fails(tmp_path):
    with pytest.raises(record_supply_steps.RecordError):
        record_supply_steps.collect(tmp_path, ["tt"])


def record_row(clk_pct, q_pct, half=125.0, other=124.0):
    names = record_supply_steps.FIGURES
    values = dict(zip(names, (clk_pct * 1.25, clk_pct, q_pct * 1.25, q_pct, half, other, 0, 0, 0, 1.5, 0.0)))
    return values, None


@pytest.mark.parametrize("first, second", [((95, 97), (99, 90)), ((99, 90), (95, 97))])
def test_record_summary_takes_the_least_share_in_either_order(first, second):
    rows = {(1.2, 1.08, 100): record_row(*first), (1.08, 1.2, 100): record_row(*second)}
    text = record_supply_steps.summary("tt", {"code": 54, "f_trim_mhz": 4.0, "core_wiring_caps": 835}, rows, None)
    assert "the shortest phase is 90.0%" in text and "No step failed." in text


def test_record_names_a_step_whose_reference_is_the_shorter():
    found = {"tt": ({}, {(1.2, 1.08, 100): record_row(95, 95), (1.08, 1.2, 100): record_row(95, 95, 123.0)}, None)}
    assert record_supply_steps.reference_note(found) == "It is the shorter of the two in tt 1.08 to 1.2 V."
    found["tt"][1][(1.08, 1.2, 100)] = record_row(95, 95)
    assert record_supply_steps.reference_note(found).startswith("In every step that gave figures it is the longer")


def test_record_agreement_names_the_widest_spread_in_either_order():
    rows = {(1.2, 1.08, 100): record_row(95, 95, 126.0), (1.08, 1.2, 100): record_row(95, 95, 126.2)}
    other = {(1.2, 1.32, 100): record_row(95, 95, 125.0), (1.32, 1.2, 100): record_row(95, 95, 125.1)}
    for first, second in (("fast", "tt"), ("tt", "fast")):
        found = {first: ({}, rows if first == "fast" else other, None),
                 second: ({}, other if first == "fast" else rows, None)}
        assert record_supply_steps.agreement(found) == \
            "The half period at one corner and supply is read in several steps, before or after the ramp, " \
            "and those readings agree within 0.16% (the widest at fast, 1.08 V)."
