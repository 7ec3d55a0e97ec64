# ----------------------------------------------------------------------------
# test_characteristics.py  duty cycle, drift slopes, noise and idle figures
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import characteristics  # noqa: E402
import characteristics_measure as figures  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import oscillator  # noqa: E402
import record_characteristics as record  # noqa: E402
import stab  # noqa: E402

CASES = ROOT / "tests" / "cases" / "characteristics"
DRIFT = (CASES / "drift.log").read_text()
JITTER = (CASES / "jitter.log").read_text()
IDLE = (CASES / "idle.log").read_text()


def square(duty, frequency=4e6, cycles=8, points=500, high=1.2):
    """A square wave with 0.2 ns edges, sampled on a uniform grid."""
    period = 1 / frequency
    times = numpy.linspace(0, cycles * period, cycles * points + 1)
    phase = (times % period) / period
    edge = 0.2e-9 / period
    values = numpy.clip(numpy.minimum(phase / edge, (duty - phase) / edge + 1), 0, 1) * high
    values[phase > duty + edge] = 0.0
    return list(times), list(values)


# ---------------------------------------------------------------- duty cycle
@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_cycle_of_a_known_square_wave(duty):
    times, values = square(duty)
    assert figures.duty_cycle(times, values, 0.6, 3) == pytest.approx(duty, abs=2e-3)


def test_duty_cycle_does_not_swap_high_and_low():
    times, values = square(0.3)
    inverted = [1.2 - value for value in values]
    assert figures.duty_cycle(times, inverted, 0.6, 3) == pytest.approx(0.7, abs=2e-3)


def test_duty_cycle_needs_whole_periods():
    times, values = square(0.5, cycles=2)
    with pytest.raises(measure.MeasureError, match="rising edges"):
        figures.duty_cycle(times, values, 0.6, 3)


def test_duty_cycle_with_a_runt_in_a_period_fails():
    times, values = square(0.5)
    index = int(len(times) * 6.25 / 8)
    values[index:index + 5] = [0.0] * 5
    with pytest.raises(measure.MeasureError, match="differ"):
        figures.duty_cycle(times, values, 0.6, 3)


@pytest.mark.parametrize("order", [((1, 0.48), (2, 0.53)), ((2, 0.53), (1, 0.48))])
def test_worst_duty_is_the_farthest_from_one_half_in_either_order(order):
    assert figures.worst_duty(dict(order)) == (2, 0.53)


@pytest.mark.parametrize("order", [(("a", 0.46), ("b", 0.52)), (("b", 0.52), ("a", 0.46))])
def test_worst_duty_below_one_half_counts_alike(order):
    assert figures.worst_duty(dict(order)) == ("a", 0.46)


def test_worst_duty_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        figures.worst_duty({})


# ---------------------------------------------------------------- drift slopes
def plane(supply, temperature, cross=0.0, trimmed=4.0):
    """Frequencies at the nine points with known relative slopes (per V, per K)."""
    return {(temp, vdd): trimmed * (1 + supply * (vdd - 1.2) + temperature * (temp - 27)
                                    + cross * (vdd - 1.2) * (temp - 27))
            for temp in figures.TEMPS for vdd in figures.SUPPLIES}


def test_chord_slopes_of_a_plane():
    supply, temperature = figures.chord_slopes(plane(0.04, 50e-6), 4.0)
    assert all(value == pytest.approx(4.0) for value in supply.values())
    assert all(value == pytest.approx(50.0) for value in temperature.values())


def test_chord_slopes_keep_their_signs_and_spread():
    supply, temperature = figures.chord_slopes(plane(-0.02, -30e-6, cross=1e-4), 4.0)
    assert supply[-40.0] == pytest.approx(-2.0 - 0.67)
    assert supply[125.0] == pytest.approx(-2.0 + 0.98)
    assert temperature[1.08] == pytest.approx(-30.0 - 12.0)
    assert temperature[1.32] == pytest.approx(-30.0 + 12.0)


def test_chord_slopes_are_relative_to_the_trimmed_frequency():
    supply, temperature = figures.chord_slopes(plane(0.04, 50e-6), 2.0)
    assert supply[27.0] == pytest.approx(8.0)
    assert temperature[1.2] == pytest.approx(100.0)


def test_chord_slopes_of_the_case_log():
    _, trimmed, points, _ = record.drift_points(DRIFT)
    supply, temperature = figures.chord_slopes(points, trimmed)
    assert supply[27.0] == pytest.approx(3.95721, abs=1e-4)
    assert supply[-40.0] == pytest.approx(4.16549, abs=1e-4)
    assert temperature[1.2] == pytest.approx(-30.295, abs=1e-3)
    assert temperature[1.32] == pytest.approx(-33.324, abs=1e-3)


@pytest.mark.parametrize("change", ["missing", "extra", "nan"])
def test_chord_slopes_of_a_broken_grid_fail(change):
    points = plane(0.04, 50e-6)
    if change == "missing":
        del points[(125.0, 1.08)]
    elif change == "extra":
        points[(85.0, 1.2)] = 4.0
    else:
        points[(125.0, 1.08)] = math.nan
    with pytest.raises(measure.MeasureError):
        figures.chord_slopes(points, 4.0)


# ---------------------------------------------------------------- noise integration
def test_band_power_of_white_noise():
    frequencies = numpy.geomspace(1e3, 1e9, 121)
    density = numpy.full_like(frequencies, 10e-9)
    assert figures.band_power(frequencies, density, 4e6, 1e8) == pytest.approx(1e-16 * (1e8 - 4e6), rel=1e-9)


def test_band_power_of_power_laws_is_exact():
    frequencies = numpy.geomspace(1e3, 1e9, 61)
    flicker = 1e-6 / numpy.sqrt(frequencies)
    assert figures.band_power(frequencies, flicker, 1e4, 1e6) == pytest.approx(1e-12 * math.log(100), rel=1e-9)
    integrated = 1e-3 / frequencies
    assert figures.band_power(frequencies, integrated, 1e4, 1e6) == pytest.approx(1e-6 * (1e-4 - 1e-6), rel=1e-9)


@pytest.mark.parametrize("broken", ["outside", "falling", "negative", "nan", "short"])
def test_band_power_of_a_broken_spectrum_fails(broken):
    frequencies = numpy.geomspace(1e3, 1e9, 61)
    density = numpy.full_like(frequencies, 1e-8)
    start, stop = 1e4, 1e8
    if broken == "outside":
        stop = 1e10
    elif broken == "falling":
        frequencies = frequencies[::-1]
    elif broken == "negative":
        density[5] = -1e-8
    elif broken == "nan":
        density[5] = math.nan
    else:
        frequencies, density = frequencies[:1], density[:1]
    with pytest.raises(measure.MeasureError):
        figures.band_power(frequencies, density, start, stop)


def test_one_period_window_gives_the_charge_of_white_noise():
    # white current noise S (A^2/Hz, one-sided) integrated over T: variance S*T/2
    period = 250e-9
    frequencies = numpy.geomspace(1e3, 1e10, 141)
    density = numpy.full_like(frequencies, 2e-12)
    variance = figures.weighted_power(frequencies, density, figures.period_window(period), 1e3, 1e10,
                                      1 / (40 * period))
    assert variance == pytest.approx(4e-24 * period / 2, rel=0.01)


def test_weighted_power_with_unit_weight_is_band_power():
    frequencies = numpy.geomspace(1e3, 1e9, 121)
    density = 1e-6 / numpy.sqrt(frequencies)
    weighted = figures.weighted_power(frequencies, density, numpy.ones_like, 1e4, 1e8, 1e5)
    assert weighted == pytest.approx(figures.band_power(frequencies, density, 1e4, 1e8), rel=1e-3)


def test_difference_density_takes_out_a_part_and_counts_clipped_points():
    remainder, clipped = figures.difference_density([5.0, 1.0, 2.0], [3.0, 2.0, 0.0])
    assert list(remainder) == pytest.approx([4.0, 0.0, 2.0])
    assert clipped == 1


def test_period_jitter_weights_decisions_by_six():
    assert figures.period_jitter(1.0, 0.0) == pytest.approx(math.sqrt(6))
    assert figures.period_jitter(0.0, 2.0) == pytest.approx(2.0)
    assert figures.period_jitter(1.0, 2.0) == pytest.approx(math.sqrt(10))
    with pytest.raises(measure.MeasureError):
        figures.period_jitter(-1.0, 0.0)


# ---------------------------------------------------------------- idle current
def test_settled_mean_of_a_steady_current():
    times = list(numpy.linspace(0, 20e-6, 2001))
    values = [3e-6 if time > 8e-6 else 300e-6 for time in times]
    mean, first, second = figures.settled_mean(times, values, 14e-6, 20e-6, 0.02, 2e-9)
    assert (mean, first, second) == pytest.approx((3e-6, 3e-6, 3e-6))


def test_settled_mean_of_a_current_still_falling_fails():
    times = list(numpy.linspace(0, 20e-6, 2001))
    values = [3e-6 + 1e-6 * math.exp(-(time - 8e-6) / 5e-6) for time in times]
    with pytest.raises(measure.MeasureError, match="not settled"):
        figures.settled_mean(times, values, 14e-6, 20e-6, 0.02, 2e-9)


def test_settled_mean_outside_the_record_fails():
    times = list(numpy.linspace(0, 10e-6, 101))
    with pytest.raises(measure.MeasureError):
        figures.settled_mean(times, [1e-6] * len(times), 14e-6, 20e-6, 0.02, 2e-9)


# ---------------------------------------------------------------- drift log
def test_drift_log_gives_the_trimmed_code_and_its_nine_points():
    code, trimmed, points, wiring = record.drift_points(DRIFT)
    assert (code, trimmed, wiring) == (54, 4.001128, 835)
    assert len(points) == 9
    assert points[(-40.0, 1.32)] == 4.03
    assert points[(27.0, 1.2)] == 4.00113


@pytest.mark.parametrize("change, message", [
    ("# point code 54 -40 C 1.08 V: 3.99000 MHz", "printed twice"),
    ("# point code 54 -40 C 1.08 V: lots MHz", "unread point line"),
    ("# point code 54 -40 C 1.08 V 3.99 MHz", "unread point line"),
    ("drift: ramp does not cross", "bench drift failed"),
])
def test_garbled_drift_logs_fail(change, message):
    with pytest.raises(record.RecordError, match=message):
        record.drift_points(DRIFT + change + "\n")


def test_drift_log_whose_trim_point_disagrees_fails():
    text = DRIFT.replace("f_trim_mhz = 4.001128", "f_trim_mhz = 4.011128")
    with pytest.raises(record.RecordError, match="not f_trim_mhz"):
        record.drift_points(text)


def test_drift_log_cut_short_fails():
    with pytest.raises(record.RecordError, match="ends without"):
        record.drift_points(DRIFT.split("code = 54")[0])


# ---------------------------------------------------------------- the record
def run_folders(base, corners=("tt",), duty=0.5, drift=DRIFT):
    """Run folders of signoff sim for drift (with clk waveforms) and for the
    jitter and idle benches."""
    for corner in corners:
        place = base / "drift" / "spec" / "drift" / corner
        place.mkdir(parents=True)
        (place / "drift.log").write_text("")
        (place / "command.log").write_text(drift)
        _, _, points, _ = record.drift_points(drift)
        for temp, vdd in points:
            times, clk = square(0.47 if (temp, vdd) == (125.0, 1.08) else duty, high=vdd)
            folder = place / f"code54_t{temp:g}_v{vdd:g}"
            folder.mkdir()
            columns = [clk] + [[0.6] * len(times)] * (len(oscillator.OUTPUTS) - 1)
            rows = [" ".join(f"{time:.12e} {column[index]:.6e}" for column in columns)
                    for index, time in enumerate(times)]
            (folder / "clk.txt").write_text("\n".join(rows) + "\n")
        for bench, text in (("jitter", JITTER), ("idle", IDLE)):
            folder = base / "benches" / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text)
    return base / "drift", base / "benches"


def write(tmp_path, drift, benches, corners="tt"):
    output = tmp_path / "characteristics.md"
    try:
        record.main([str(output), "make characteristics", "--drift", str(drift), "--benches", str(benches),
                     "--corners", corners])
    except SystemExit as exit:
        return output.read_text(), str(exit)
    return output.read_text(), None


def test_record_of_a_known_run(tmp_path):
    text, failed = write(tmp_path, *run_folders(tmp_path))
    assert failed is None
    assert "Generated by doc/record_characteristics.py from make characteristics" in text
    assert ("| tt | 54 | 4.0011 | +3.957 | +3.957 to +4.165 | -30.3 | -33.3 to -30.3 | "
            "pc_ota extracted from its layout, other blocks schematics |") in text
    assert "| tt | 50.00 | 47.00 | 125 C, 1.08 V |" in text
    assert "| tt | 27 C, 1.2 V | 54 | 4.0011 | 0.9000 | 389 | 19.0 | 432 | 1058 | 5.090 | 246 | 1086 | 4346 |" in text
    assert "| tt | tt | 125 C | 1.32 V | 3.387 | 12 to 16 | 3.396 | 3.378 |" in text
    assert "Every part gave its figures at every corner." in text


def test_record_lists_the_parts_that_failed_and_exits_non_zero(tmp_path):
    drift, benches = run_folders(tmp_path)
    (benches / "spec" / "jitter" / "tt" / "command.log").write_text(
        JITTER.split("noise_uv")[0] + "characteristics: frozen outp lies 2.00 mV from vth\n")
    (drift / "spec" / "drift" / "tt" / "code54_t125_v1.32" / "clk.txt").unlink()
    text, failed = write(tmp_path, drift, benches, "tt,slow")
    assert failed and "parts failed" in failed
    assert "- jitter at tt: bench jitter failed: frozen outp lies 2.00 mV from vth" in text
    assert "- drift and duty cycle at tt: waveform file missing" in text
    assert "- idle current at slow: no spec/idle/slow/command.log: the bench did not run at slow" in text


# ---------------------------------------------------------------- frozen deck wiring
def cells():
    return "".join((ROOT / "ip" / f"{name}.spice").read_text() for name in
                   ("pc_runit", "pc_vi", "pc_sink", "pc_ota", "pc_cap", "pc_rev", "pc_thr", "pc_cmp", "pc_latch"))


def test_move_port_moves_one_net_of_one_instance():
    text = cells()
    lines, _ = stab.top_wiring(text)
    moved = characteristics.move_port(lines, text, "xcmp", "inp", "outp_cmp")
    comparator = [line.split() for line in moved if line.split()[0] == "xcmp"][0]
    dummy = [line.split() for line in moved if line.split()[0] == "xcmpd"][0]
    assert comparator[1:5] == ["vdd", "0", "ena", "outp_cmp"]
    assert dummy[4] == "outn"
    assert len(moved) == len(lines)


@pytest.mark.parametrize("instance, port", [("xcmp", "nosuchport"), ("xnosuch", "inp")])
def test_move_port_to_a_missing_port_or_instance_fails(instance, port):
    text = cells()
    lines, _ = stab.top_wiring(text)
    with pytest.raises(netlist.NetlistError):
        characteristics.move_port(lines, text, instance, port, "elsewhere")


@pytest.mark.parametrize("text, message", [
    (IDLE.replace("en_fall_us = 8\n", ""), "ends without en_fall_us"),
    (IDLE.replace("idle_1v32_na = 3387.312", "idle_1v32_na = lots"), "no number"),
    (IDLE + "idle_1v20_na = 3217.093\n", "printed twice"),
    (IDLE.replace("# en low at 125 C, 1.32 V", "# en low at 125 C, 1.3 V"), "without their windows"),
])
def test_garbled_idle_logs_are_listed_as_failures(tmp_path, text, message):
    _, benches = run_folders(tmp_path)
    (benches / "spec" / "idle" / "tt" / "command.log").write_text(text)
    found = record.collect_idle(benches, ["tt"])
    assert isinstance(found["tt"], str) and message in found["tt"]


def test_idle_log_gives_each_supply_with_its_window(tmp_path):
    _, benches = run_folders(tmp_path)
    found = record.collect_idle(benches, ["tt"])["tt"]
    assert found[1.2] == (3217.093, 125.0, 3226.447, 3207.738, 12.0, 16.0)
    assert found[1.32][0] == 3387.312
    assert (found["wiring"], found["en_fall"]) == (835, 8.0)
