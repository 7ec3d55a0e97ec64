# ----------------------------------------------------------------------------
# startup.py  first edge after enable and after a supply ramp
# ----------------------------------------------------------------------------
"""Command bench 'startup' of signoff/pintail.toml, at the corner's own
temperature and supply, code 64.

Runs: en rising with the supply up; the same from rail states (outp and outn
held at vdd, sp and sn at vss while the operating point is found), so that
run must wait for both common-mode loops; a 2 us supply ramp with en high;
en low pulses of 50 ns and 1 us, each starting inside a clk high phase.
Prints the first-edge times, edges of clk before run rises, and runt pulses
(a clk phase shorter than 40% of the settled half period)."""
import concurrent.futures
import sys

import measure
import oscillator

CODE = 64
EN_RISE = oscillator.EN_RISE
RAMP = 2e-6
RUNT_SHARE = 0.4


def clk_edges(waves, vdd):
    times, clk = waves[0], waves[1]
    return sorted(measure.crossings(times, clk, vdd / 2, "rise") + measure.crossings(times, clk, vdd / 2, "fall"))


def run_rise(waves, vdd):
    rises = measure.crossings(waves[0], waves[5], vdd / 2, "rise")
    if not rises:
        raise measure.MeasureError("run never rises")
    return rises[0]


def runts(waves, vdd, nominal_half):
    """clk phases, between edges, shorter than RUNT_SHARE of the half period."""
    edges = clk_edges(waves, vdd)
    return sum(1 for earlier, later in zip(edges, edges[1:]) if later - earlier < RUNT_SHARE * nominal_half)


def main():
    corner = oscillator.Corner()
    vdd = corner.vdd
    ramp_supply = [(0, 0), (RAMP, vdd)]
    ramp_enable = [(0, 0), (RAMP, vdd)]
    rails = {"xtop.outp": vdd, "xtop.outn": vdd, "xtop.sp": 0.0, "xtop.sn": 0.0}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        enable_job = pool.submit(oscillator.run_point, corner, CODE, label="enable")
        rails_job = pool.submit(oscillator.run_point, corner, CODE, label="rails", initial=rails)
        ramp_job = pool.submit(oscillator.run_point, corner, CODE, label="ramp", supply=ramp_supply,
                               enable=ramp_enable, stop_us=RAMP * 1e6 + oscillator.START_US + 1.0)
        enable, from_rails, ramp = enable_job.result(), rails_job.result(), ramp_job.result()

    rises = measure.crossings(enable[0], enable[1], vdd / 2, "rise")
    if not rises:
        raise measure.MeasureError("no clk edge after enable")
    halves = measure.half_periods(enable[0], enable[1], vdd / 2)
    if len(halves) < 4:
        raise measure.MeasureError("fewer than four clk half periods after enable")
    nominal_half = sorted(halves[-4:])[1]
    t_first = rises[0] - EN_RISE

    ramp_rises = measure.crossings(ramp[0], ramp[1], vdd / 2, "rise")
    if not ramp_rises:
        raise measure.MeasureError("no clk edge after the supply ramp")
    t_ramp = ramp_rises[0] - RAMP

    # en low pulses, each 20 ns into a clk high phase of the settled clock
    high_starts = [time for time in rises if time > run_rise(enable, vdd) + 0.5e-6]
    if len(high_starts) < 2:
        raise measure.MeasureError("too few settled clk periods to place the en pulses")
    short_at = high_starts[0] + 20e-9
    long_at = short_at + 1.0e-6
    pulses = [(0, 0), (EN_RISE, 0), (EN_RISE + 2e-9, vdd),
              (short_at, vdd), (short_at + 2e-9, 0), (short_at + 50e-9, 0), (short_at + 52e-9, vdd),
              (long_at, vdd), (long_at + 2e-9, 0), (long_at + 1e-6, 0), (long_at + 1e-6 + 2e-9, vdd)]
    stop_us = (long_at + 1e-6) * 1e6 + oscillator.START_US + 1.0
    pulsed = oscillator.run_point(corner, CODE, label="pulses", enable=pulses, stop_us=stop_us)

    before_run = 0
    for waves in (enable, from_rails, ramp):
        released = run_rise(waves, vdd)
        before_run += sum(1 for edge in clk_edges(waves, vdd) if edge < released)
    runt_count = sum(runts(waves, vdd, nominal_half) for waves in (enable, from_rails, ramp, pulsed))
    rails_rises = measure.crossings(from_rails[0], from_rails[1], vdd / 2, "rise")
    if not rails_rises:
        raise measure.MeasureError("no clk edge after enable from rail states")
    pulsed_rises = [time for time in measure.crossings(pulsed[0], pulsed[1], vdd / 2, "rise")
                    if time > long_at + 1e-6]
    if not pulsed_rises:
        raise measure.MeasureError("no clk edge after the 1 us en low pulse")

    print(f"t_first_us = {t_first * 1e6:.4f}")
    print(f"t_ramp_us = {t_ramp * 1e6:.4f}")
    print(f"t_rails_us = {(rails_rises[0] - EN_RISE) * 1e6:.4f}")
    print(f"t_run_us = {(run_rise(enable, vdd) - EN_RISE) * 1e6:.4f}")
    print(f"t_restart_us = {(pulsed_rises[0] - long_at - 1e-6) * 1e6:.4f}")
    print(f"half_period_ns = {nominal_half * 1e9:.3f}")
    print(f"edges_before_run = {before_run}")
    print(f"runt_pulses = {runt_count}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
