# ----------------------------------------------------------------------------
# drift.py  trim at 27 C, 1.2 V, then frequency over temperature and supply
# ----------------------------------------------------------------------------
"""Command bench 'drift' of signoff/pintail.toml.

At the corner's process: codes 0 and 127 at 27 C and 1.2 V, the code where
the period (linear in C(k)) meets 250 ns, that code and its neighbour, and
then the nine points of -40/27/125 C by 1.08/1.2/1.32 V at the nearer code.
"""
import concurrent.futures
import sys

import oscillator
import measure

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
WORKERS = 2


def measure_points(corner, points):
    """points: list of (code, temp, vdd); returns {point: (f_mhz, waves)}."""
    def one(point):
        code, temp, vdd = point
        label = f"code{code}_t{temp:g}_v{vdd:g}"
        waves = oscillator.run_point(corner, code, temp, vdd, label)
        return point, (oscillator.frequency(waves, vdd), waves)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, points))


def main():
    corner = oscillator.Corner()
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
    f_trim = by_code[code]

    points = [(code, temp, vdd) for temp in TEMPS for vdd in SUPPLIES
              if (temp, vdd) != (TRIM_TEMP, TRIM_VDD)]
    sweep = measure_points(corner, points)
    frequencies = [value[0] for value in sweep.values()] + [f_trim]

    steps, delays = [], []
    for point, (frequency, waves) in list(sweep.items()) + list(trial.items()):
        point_steps, point_delays = oscillator.reversal_figures(waves, point[2])
        steps += point_steps
        delays += point_delays
        print(f"# point code {point[0]} {point[1]:g} C {point[2]:g} V: {frequency:.5f} MHz")

    print(f"f0_mhz = {f_low:.6f}")
    print(f"f127_mhz = {f_high:.6f}")
    print(f"code = {code}")
    print(f"f_trim_mhz = {f_trim:.6f}")
    print(f"trim_err_pct = {abs(measure.error_pct(f_trim)):.4f}")
    print(f"drift_pct = {measure.drift_pct(frequencies, f_trim):.4f}")
    print(f"accuracy_pct = {measure.accuracy_pct(frequencies):.4f}")
    print(f"step_mv = {max(steps):.4f}")
    print(f"t_d_ns = {max(delays):.4f}")
    print(f"t_d_spread_ns = {max(delays) - min(delays):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
