# ----------------------------------------------------------------------------
# bracket.py  frequency at codes 0 and 127
# ----------------------------------------------------------------------------
"""Command bench 'bracket' of signoff/pintail.toml: the oscillator at codes 0
and 127 at the corner's own temperature and supply (the rows set 27 C and
1.2 V).  One run from power-up starts at code 127; f127 is read over the
three periods to the fourth clk edge, then the code steps to 0 mid-ramp and
f0 is read over the last three periods of the run.  Prints f0_mhz and
f127_mhz."""
import sys

import measure
import oscillator
import trim_change

# The rows hold code 0 and 127 some 7% clear of 4.00 MHz. Three periods from
# the first edge on read within 0.15% of the settled ones, and a 4 ns largest
# step within 0.01% of the 2 ns one (doc/design-notes.md, section 14), so
# these runs stop early and step coarser than the drift bench's. A step from
# 127 to 0 settles within 0.1% in 1.4 us at every corner (bench trim_change),
# and code 0's three periods take 0.7 us at most, so one run serves both codes
# (doc/design-notes.md, section 21).
EDGES = 4
MAX_STEP_NS = 4.0
AFTER_STEP = 2.1e-6
PERIODS = 3


def figures(times, clk, marker, vdd):
    """f127 and f0 in MHz: the periods before the step and the last ones."""
    measure.check_record(times, clk, marker)
    start = trim_change.step_time(times, marker)
    rises = measure.crossings(times, clk, vdd / 2, "rise")
    before = [time for time in rises if time <= start]
    after = [time for time in rises if time > start]
    if len(before) < PERIODS + 1 or len(after) < PERIODS + 1:
        raise measure.MeasureError(f"{len(before)} clk rising edges before the step and {len(after)} "
                                   f"after it, need {PERIODS + 1} each")
    f127 = 1e-6 * PERIODS / (before[-1] - before[-1 - PERIODS])
    f0 = 1e-6 * PERIODS / (after[-1] - after[-1 - PERIODS])
    return f0, f127


def main():
    corner = oscillator.Corner()
    step = oscillator.CodeStep([0], [trim_change.mid_ramp(corner.name, 127)], AFTER_STEP, edge=EDGES)
    times, clk, marker = oscillator.run_point(corner, 127, label="codes", step=step,
                                              max_step_ns=MAX_STEP_NS,
                                              outputs=("clk",) + tuple(step.markers()))
    f0, f127 = figures(times, clk, marker, corner.vdd)
    print(f"f0_mhz = {f0:.6f}")
    print(f"f127_mhz = {f127:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"bracket: {error}", file=sys.stderr)
        sys.exit(1)
