# ----------------------------------------------------------------------------
# steps.py  trim steps at the code-0 step and each major carry
# ----------------------------------------------------------------------------
"""Command bench 'steps' of signoff/pintail.toml: the frequency decrease in
percent over codes 0-1, 1-2, 3-4, 7-8, 15-16, 31-32 and 63-64, at the
corner's own temperature and supply."""
import concurrent.futures
import sys

import measure
import oscillator

PAIRS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64)]
WORKERS = 2


def main():
    corner = oscillator.Corner()
    codes = sorted({code for pair in PAIRS for code in pair})

    def one(code):
        waves = oscillator.run_point(corner, code)
        return code, oscillator.frequency(waves, corner.vdd)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        by_code = dict(pool.map(one, codes))
    steps = measure.steps_pct(by_code, PAIRS)
    for (lower, upper), step in zip(PAIRS, steps):
        print(f"step_{lower}_{upper}_pct = {step:.4f}")
    print(f"step_min_pct = {min(steps):.4f}")
    print(f"step_max_pct = {max(steps):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
