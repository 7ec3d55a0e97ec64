# ----------------------------------------------------------------------------
# supply.py  average supply current while oscillating
# ----------------------------------------------------------------------------
"""Command bench 'supply' of signoff/pintail.toml: the oscillator at code 64
from power-up and en rising; the supply current is averaged over the last
three whole clk periods of the run, so the clock load's charge averages out.
Prints idd_ua."""
import sys

import measure
import oscillator

CODE = 64


def main():
    corner = oscillator.Corner()
    times, clk, current = oscillator.run_point(corner, CODE, label="supply",
                                               outputs=("clk", "i(vsup)"))
    rises = measure.crossings(times, clk, corner.vdd / 2, "rise")
    if len(rises) < oscillator.PERIODS + 1:
        raise measure.MeasureError(f"{len(rises)} clk rising edges, need {oscillator.PERIODS + 1}")
    # i(vsup) is negative while the source delivers current
    average = measure.mean_between(times, current, rises[-1 - oscillator.PERIODS], rises[-1])
    print(f"idd_ua = {-average * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
