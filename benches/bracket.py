# ----------------------------------------------------------------------------
# bracket.py  frequency at codes 0 and 127
# ----------------------------------------------------------------------------
"""Command bench 'bracket' of signoff/pintail.toml: the oscillator at codes 0
and 127 at the corner's own temperature and supply (the rows set 27 C and
1.2 V), from power-up and en rising to the fourth clk edge.  Prints f0_mhz
and f127_mhz."""
import sys

import measure
import oscillator

# The rows hold code 0 and 127 some 7% clear of 4.00 MHz. Three periods from
# the first edge on read within 0.15% of the settled ones, and a 4 ns largest
# step within 0.01% of the 2 ns one (doc/design-notes.md, section 14), so
# these runs stop early and step coarser than the drift bench's.
EDGES = 4
MAX_STEP_NS = 4.0


def main():
    corner = oscillator.Corner()
    for code in (0, 127):
        waves = oscillator.run_point(corner, code, edges=EDGES, max_step_ns=MAX_STEP_NS)
        print(f"f{code}_mhz = {oscillator.frequency(waves, corner.vdd):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"bracket: {error}", file=sys.stderr)
        sys.exit(1)
