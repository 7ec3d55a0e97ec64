# ----------------------------------------------------------------------------
# drift.py  trim at 27 C, 1.2 V, then frequency over temperature and supply
# ----------------------------------------------------------------------------
"""Command bench 'drift' of signoff/pintail.toml.

At the corner's process: codes 0 and 127 at 27 C and 1.2 V, the code where
the period (linear in C(k)) meets 250 ns, that code and its neighbour, and
then the nine points of -40/27/125 C by 1.08/1.2/1.32 V at the nearer code.

Every run is also split into dV/S, t_over and t_rec over its settled part,
and its decisions are counted in each period from the first clk edge on.
A run with a second decision in a half period gets no split; the bench
then prints the frequency figures and extra_decisions and fails.

With --die the same trim runs on one mismatch die (bench drift_dies), then
only the four extreme points (--die extremes) or all nine (--die nine), and
the bench prints the die's drift, its worst point and its split.
"""
import argparse
import concurrent.futures
import os
import sys

import oscillator
import measure
import netlist

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
WORKERS = 2
NINE = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
EXTREMES = [(temp, vdd) for temp in (TEMPS[0], TEMPS[-1]) for vdd in (SUPPLIES[0], SUPPLIES[-1])]


def measure_points(corner, points):
    """points: list of (code, temp, vdd); returns {point: (f_mhz, waves)}."""
    def one(point):
        code, temp, vdd = point
        label = f"code{code}_t{temp:g}_v{vdd:g}"
        waves = oscillator.run_point(corner, code, temp, vdd, label)
        return point, (oscillator.frequency(waves, vdd), waves)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, points))


def index_from(times, time):
    return next(index for index, value in enumerate(times) if value >= time)


def split_point(waves, vdd):
    """Decisions in each period from the first clk edge on, and the split
    of the settled part, or None when a period holds a second decision."""
    times, clk, outp, q, vth = waves[:5]
    settle = times[-1] - oscillator.SETTLED
    started = measure.crossings(times, clk, vdd / 2, "rise")
    if not started:
        raise measure.MeasureError("clk never rises")

    # periods of outp, not of clk: a second decision that reaches clk cuts
    # a clk period in two, and each part then holds two decisions
    level = measure.mean_between(times, outp, settle, times[-1])
    first = index_from(times, started[0])
    counts = measure.decisions_per_period(times[first:], outp[first:], level, q[first:], vdd / 2)
    if measure.extra_decisions(counts):
        return counts, None
    first = index_from(times, settle)
    return counts, measure.half_period_split(times[first:], outp[first:], vth[first:], q[first:], vdd)


def trim(corner):
    """Codes 0 and 127 at 27 C and 1.2 V, then the code where the period meets
    250 ns and its neighbour: (runs at 0 and 127, runs at the trial codes,
    nearest code, its frequency)."""
    found = measure_points(corner, [(0, TRIM_TEMP, TRIM_VDD), (127, TRIM_TEMP, TRIM_VDD)])
    f_low = found[(0, TRIM_TEMP, TRIM_VDD)][0]
    f_high = found[(127, TRIM_TEMP, TRIM_VDD)][0]
    code = measure.code_for_period(1 / f_low, 1 / f_high, 1 / measure.TARGET_MHZ)

    trial = measure_points(corner, [(code, TRIM_TEMP, TRIM_VDD)])
    f_code = trial[(code, TRIM_TEMP, TRIM_VDD)][0]
    neighbour = min(max(code + (1 if f_code > measure.TARGET_MHZ else -1), 0), 127)
    if neighbour != code:
        trial.update(measure_points(corner, [(neighbour, TRIM_TEMP, TRIM_VDD)]))
    by_code = {point[0]: value[0] for point, value in trial.items()}
    code = measure.nearest(by_code)
    return found, trial, code, by_code[code]


def sweep_points(corner, code, conditions):
    """The trimmed code at each (temp, vdd) of conditions but the trim point."""
    points = [(code, temp, vdd) for temp, vdd in conditions if (temp, vdd) != (TRIM_TEMP, TRIM_VDD)]
    return measure_points(corner, points)


def split_runs(runs):
    """Split and decision counts of every (point, (f, waves)) run, printed:
    (split or None by point, extra decisions over all runs)."""
    splits, extra = {}, 0
    for point, (frequency, waves) in runs:
        counts, split = split_point(waves, point[2])
        extra += measure.extra_decisions(counts)
        splits[point] = split
        label = f"# split code {point[0]} {point[1]:g} C {point[2]:g} V: f {frequency:.5f} MHz, "
        decided = "decisions per period " + " ".join(str(count) for count in counts)
        if split is None:
            print(label + f"not split, {measure.extra_decisions(counts)} extra decisions, {decided}")
            continue
        print(label + f"dV_mv {split.dv * 1e3:.3f}, slope {split.slope * 1e-6:.4f} mV/ns, "
              f"overshoots_mv {split.overshoot_high * 1e3:+.2f} {split.overshoot_low * 1e3:+.2f}, "
              f"t_over_pct {split.t_over_pct:.3f}, t_rec_pct {split.t_rec_pct:.3f}, "
              f"dv_s_pct {split.dv_s_pct:.3f}, {decided}")
    return splits, extra


def refuse_second_decisions(splits):
    unsplit = ", ".join(f"code {point[0]} {point[1]:g} C {point[2]:g} V" for point, split in splits.items()
                        if split is None)
    raise measure.MeasureError(f"second decisions at {unsplit}: no split or reversal figures")


def split_changes(splits, code, conditions):
    """Largest signed changes from the trim point over conditions, printed:
    dV/S in % of itself, t_over and t_rec in % of the half period."""
    trim_split = splits[(code, TRIM_TEMP, TRIM_VDD)]
    chosen = [splits[(code, temp, vdd)] for temp, vdd in conditions]
    ratio = measure.largest_change([split.dv_s for split in chosen], trim_split.dv_s, trim_split.dv_s)
    over = measure.largest_change([split.t_over for split in chosen], trim_split.t_over, trim_split.half_period)
    lag = measure.largest_change([split.t_rec for split in chosen], trim_split.t_rec, trim_split.half_period)
    print(f"# largest changes from the trim point, signed: dV/S {ratio:+.3f}%, t_over {over:+.3f}%, "
          f"t_rec {lag:+.3f}%")
    return trim_split, ratio, over, lag


def main():
    corner = oscillator.Corner()
    found, trial, code, f_trim = trim(corner)
    sweep = sweep_points(corner, code, NINE)
    frequencies = [value[0] for value in sweep.values()] + [f_trim]
    splits, extra = split_runs(list(found.items()) + list(trial.items()) + list(sweep.items()))

    print(f"f0_mhz = {found[(0, TRIM_TEMP, TRIM_VDD)][0]:.6f}")
    print(f"f127_mhz = {found[(127, TRIM_TEMP, TRIM_VDD)][0]:.6f}")
    print(f"code = {code}")
    print(f"f_trim_mhz = {f_trim:.6f}")
    print(f"trim_err_pct = {abs(measure.error_pct(f_trim)):.4f}")
    print(f"drift_pct = {measure.drift_pct(frequencies, f_trim):.4f}")
    print(f"accuracy_pct = {measure.accuracy_pct(frequencies):.4f}")
    high = sweep[(code, TRIM_TEMP, SUPPLIES[-1])][0]
    low = sweep[(code, TRIM_TEMP, SUPPLIES[0])][0]
    print(f"supply_shift_pct = {measure.shift_pct(high, low, f_trim):.4f}")
    print(f"extra_decisions = {extra}")
    if extra:
        refuse_second_decisions(splits)

    # the view of the drawn core in these runs, which signoff's table calls schematic
    wiring = netlist.wiring_capacitors(corner.netlist_path.read_text(), "pc_ota")
    print(f"# pc_ota in {corner.netlist_path.name}: {wiring} wiring capacitors")
    print(f"core_wiring_caps = {wiring}")

    steps, delays = [], []
    for point, (frequency, waves) in list(sweep.items()) + list(trial.items()):
        point_steps, point_delays = oscillator.reversal_figures(waves, point[2])
        steps += point_steps
        delays += point_delays
        print(f"# point code {point[0]} {point[1]:g} C {point[2]:g} V: {frequency:.5f} MHz")

    print(f"step_mv = {max(steps):.4f}")
    print(f"t_d_ns = {max(delays):.4f}")
    print(f"t_d_spread_ns = {max(delays) - min(delays):.4f}")

    trim_split, ratio, over, lag = split_changes(splits, code, NINE)
    print(f"dv_mv = {trim_split.dv * 1e3:.4f}")
    print(f"slope_mv_ns = {trim_split.slope * 1e-6:.5f}")
    print(f"t_over_ns = {trim_split.t_over * 1e9:.4f}")
    print(f"t_rec_ns = {trim_split.t_rec * 1e9:.4f}")
    print(f"ratio_spread_pct = {abs(ratio):.4f}")
    print(f"t_over_spread_pct = {abs(over):.4f}")
    print(f"t_rec_spread_pct = {abs(lag):.4f}")


def die(conditions):
    """One mismatch die: trim, then the conditions at the trimmed code."""
    corner = oscillator.Corner()
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        raise measure.MeasureError("SIGNOFF_SEED is not set: no mismatch die to trim")
    print(f"# die at {corner.name}, seed {seed}")
    found, trial, code, f_trim = trim(corner)
    sweep = sweep_points(corner, code, conditions)
    by_condition = {(temp, vdd): value[0] for (_, temp, vdd), value in sweep.items()}
    frequencies = list(by_condition.values()) + [f_trim]
    splits, extra = split_runs(list(found.items()) + list(trial.items()) + list(sweep.items()))
    (worst_temp, worst_vdd), worst = measure.worst_change(by_condition, f_trim)

    print(f"seed = {seed}")
    print(f"code = {code}")
    print(f"f_trim_mhz = {f_trim:.6f}")
    print(f"drift_pct = {measure.drift_pct(frequencies, f_trim):.4f}")
    print(f"accuracy_pct = {measure.accuracy_pct(frequencies):.4f}")
    print(f"worst_temp_c = {worst_temp:g}")
    print(f"worst_vdd_v = {worst_vdd:g}")
    print(f"worst_change_pct = {worst:+.4f}")
    print(f"points = {len(frequencies)}")
    print(f"extra_decisions = {extra}")
    if extra:
        refuse_second_decisions(splits)

    trim_split, _, over, lag = split_changes(splits, code, [(TRIM_TEMP, TRIM_VDD)] + list(by_condition))
    print(f"dv_s_ns = {trim_split.dv_s * 1e9:.4f}")
    print(f"t_over_ns = {trim_split.t_over * 1e9:.4f}")
    print(f"t_rec_ns = {trim_split.t_rec * 1e9:.4f}")
    print(f"t_over_change_pct = {over:+.4f}")
    print(f"t_rec_change_pct = {lag:+.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="bench drift, or with --die bench drift_dies")
    parser.add_argument("--die", choices=("extremes", "nine"),
                        help="one mismatch die at the four extreme points or at all nine")
    arguments = parser.parse_args()
    try:
        if arguments.die:
            die(EXTREMES if arguments.die == "extremes" else NINE)
        else:
            main()
    except (measure.MeasureError, netlist.NetlistError, oscillator.spice.SimulationError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
