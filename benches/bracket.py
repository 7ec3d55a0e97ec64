# ----------------------------------------------------------------------------
# bracket.py  frequency at codes 0 and 127
# ----------------------------------------------------------------------------
"""Command bench 'bracket' of signoff/pintail.toml: the oscillator at codes 0
and 127 at the corner's own temperature and supply (the rows set 27 C and
1.2 V), from power-up and en rising to the eighth clk edge.  Prints f0_mhz
and f127_mhz."""
import sys

import measure
import oscillator


def main():
    corner = oscillator.Corner()
    for code in (0, 127):
        waves = oscillator.run_point(corner, code)
        print(f"f{code}_mhz = {oscillator.frequency(waves, corner.vdd):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"bracket: {error}", file=sys.stderr)
        sys.exit(1)
