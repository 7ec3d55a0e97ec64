# ----------------------------------------------------------------------------
# test_trim_change.py  code-step figures and deck parts
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import trim_change  # noqa: E402

VDD = 1.2


def train(halves, first=20e-9, rise=0.4e-9, tail=20e-9):
    """clk with the given half periods from a rising edge, q its inverse
    0.5 ns later, on a uniform 0.1 ns grid."""
    edges = [first]
    for half in halves:
        edges.append(edges[-1] + half)
    stop = edges[-1] + tail
    count = int(stop / 0.1e-9) + 1
    times = [index * 0.1e-9 for index in range(count)]

    def level(time, delay):
        high = False
        for edge in edges:
            shifted = edge + delay
            if time >= shifted + rise / 2:
                high = not high
            elif time > shifted - rise / 2:
                share = (time - shifted + rise / 2) / rise
                return VDD * (share if not high else 1 - share)
        return VDD if high else 0.0

    clk = [level(time, 0.0) for time in times]
    q = [VDD - level(time, 0.5e-9) for time in times]
    return times, clk, q, edges


def test_step_figures_know_a_slower_code_with_no_short_phase():
    halves = [100e-9] * 8 + [130e-9, 140e-9] + [150e-9] * 30
    times, clk, q, edges = train(halves)
    shortest, faster, settled, runts = trim_change.step_figures(times, clk, q, VDD, edges[8] - 40e-9)
    assert shortest == pytest.approx(100e-9, abs=0.2e-9)
    assert faster == pytest.approx(100e-9, abs=0.1e-9)
    assert settled == pytest.approx(edges[10] - (edges[8] - 40e-9), abs=0.2e-9)
    assert runts == 0


def test_step_figures_take_the_faster_code_from_after_the_step_too():
    halves = [150e-9] * 8 + [120e-9] + [100e-9] * 40
    times, clk, q, edges = train(halves)
    shortest, faster, _, _ = trim_change.step_figures(times, clk, q, VDD, edges[8] - 40e-9)
    assert faster == pytest.approx(100e-9, abs=0.1e-9)
    assert shortest == pytest.approx(100e-9, abs=0.2e-9)


def test_step_figures_count_a_runt_as_extra_decisions():
    halves = [100e-9] * 8 + [60e-9, 3e-9, 7e-9] + [100e-9] * 30
    times, clk, q, edges = train(halves)
    shortest, faster, _, runts = trim_change.step_figures(times, clk, q, VDD, edges[8] - 40e-9)
    assert shortest == pytest.approx(3e-9, abs=0.3e-9)
    assert runts == 2


def test_step_figures_report_no_settling_while_the_frequency_moves():
    halves = [100e-9] * 8 + [100e-9 + 2e-9 * index for index in range(20)]
    times, clk, q, edges = train(halves)
    _, _, settled, _ = trim_change.step_figures(times, clk, q, VDD, edges[8] - 40e-9)
    assert settled is None


def test_step_figures_fail_on_a_garbled_record():
    times, clk, q, edges = train([100e-9] * 20)
    with pytest.raises(measure.MeasureError):
        trim_change.step_figures(times, clk[:-3], q, VDD, edges[8])
    with pytest.raises(measure.MeasureError):
        trim_change.step_figures(times, clk, q, VDD, 1e-9)


def test_mid_ramp_lands_in_the_middle_of_the_old_code_half_period():
    low, high = trim_change.HALF_NS["tt"]
    assert trim_change.mid_ramp("tt", 0) == pytest.approx(0.5 * low * 1e-9)
    assert trim_change.mid_ramp("tt", 127) == pytest.approx(0.5 * high * 1e-9)
    with pytest.raises(measure.MeasureError):
        trim_change.mid_ramp("nokit", 0)


def test_step_time_wants_one_rising_step():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    assert trim_change.step_time(times, [0.0, 0.0, 1.0, 1.0]) == pytest.approx(1.5e-9)
    with pytest.raises(measure.MeasureError):
        trim_change.step_time(times, [0.0, 0.0, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        trim_change.step_time(times, [0.0, 1.0, 0.0, 1.0])


def test_code_step_drives_only_the_changed_bits_from_their_segments():
    step = oscillator.CodeStep([64], [50e-9], 3e-6)
    lines = step.sources(63, 1.2)
    assert sum(1 for line in lines if line.startswith("adrive")) == 7
    # bit 6 is set only after the change, bit 0 only before it
    assert "abit6 step_seg1 step_bit6 step_buffer" in lines
    assert "abit0 step_seg0 step_bit0 step_buffer" in lines
    same = oscillator.CodeStep([63], [50e-9], 3e-6).sources(63, 1.2)
    assert not any(line.startswith("adrive") for line in same)
    assert sum(1 for line in lines if line.startswith("rt")) == 7


def test_code_step_chain_sets_each_bit_in_the_right_segments():
    lines = oscillator.CodeStep([127, 0], [50e-9, 80e-9], 3e-6).sources(0, 1.2)
    assert "abit3 step_seg1 step_bit3 step_buffer" in lines
    assert "astep_seg1 [step_go1 step_nogo2] step_seg1 step_and" in lines
    lines = oscillator.CodeStep([64, 63], [50e-9, 80e-9], 3e-6).sources(63, 1.2)
    assert "abit0 [step_seg0 step_seg2] step_bit0 step_or" in lines
    assert "abit6 step_seg1 step_bit6 step_buffer" in lines


def test_code_step_counter_arms_each_change_and_stops_after_the_last():
    step = oscillator.CodeStep([127, 0], [60e-9, 90e-9], 3.4e-6, edge=8)
    lines = step.counter()
    text = "\n".join(lines)
    assert "aarm1 count_one count_q3 " in text
    assert "aarm2 step_waited2 clk_d " in text
    assert "rise_delay=6e-08" in text and "rise_delay=9e-08" in text and "rise_delay=3.4e-06" in text
    assert sum(1 for line in lines if line.startswith("adone ")) == 1
    assert "astop step_go2 step_stop step_span" in lines
    assert step.markers() == ["vt_step1", "vt_step2"]


def test_code_step_rejects_bad_values():
    with pytest.raises(measure.MeasureError):
        oscillator.CodeStep([128], [50e-9], 3e-6)
    with pytest.raises(measure.MeasureError):
        oscillator.CodeStep([5], [0.0], 3e-6)
    with pytest.raises(measure.MeasureError):
        oscillator.CodeStep([5, 6], [50e-9], 3e-6)
    with pytest.raises(measure.MeasureError):
        oscillator.CodeStep([5], [50e-9], 3e-6).sources(-1, 1.2)
    with pytest.raises(measure.MeasureError):
        oscillator.CodeStep([5], [50e-9], 3e-6, edge=6).counter()

