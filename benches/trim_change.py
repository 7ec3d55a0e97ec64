# ----------------------------------------------------------------------------
# trim_change.py  code changes while the oscillator runs
# ----------------------------------------------------------------------------
"""Command bench 'trim_change' of signoff/pintail.toml.

The oscillator starts at the first code of a chain, and at the EDGE-th clk
rising edge plus half a clk high phase (mid-ramp) the code pins step to the
next code; each later code follows SPAN on, again at a rising edge and
half a high phase.  One run serves a whole chain.
Every phase on clk and on q from the one in progress at the step is set
against the half period of the faster of the two codes; the frequency of
each later period against its final value gives the settling time.

Prints, for each step, the shortest phase and its share of the faster
half period, the settling time and the runt phases on q; then
trim_change_phase_pct (least share), trim_change_settle_us (longest, the
run's span where a step has not settled by its end) and
trim_change_extra_decisions (runt phases, summed).
"""
import concurrent.futures
import sys

import measure
import oscillator

CHAINS = [(0, 127, 0), (63, 64)]
CHAINS_TT = [(0, 127, 0), (63, 64, 63), (64, 96)]
WORKERS = 2
EDGE = 8                 # clk rising edge that arms the step
SPAN = 3.4e-6            # run after the step: 2 us to settle and the final periods
FINAL_PERIODS = 3
TOLERANCE = 1e-3         # settled within 0.1% of the final frequency
BEFORE_HALVES = 6        # settled phases of the old code read before the step
RUNT = 0.4               # a q phase shorter than this share of a half period
# a 4 ns largest step moves f by 0.002% against 2 ns (doc/design-notes.md,
# section 14), far inside the 0.1% that settling is judged by
MAX_STEP_NS = 4.0

# Half periods (ns) at codes 0 and 127 at each corner's own point, CI run of
# commit cc5a5bd; only the step's place in the ramp hangs on them.
HALF_NS = {"tt": (94.7, 164.7), "slow": (114.1, 199.4), "fast": (77.2, 133.9)}


def mid_ramp(corner_name, code):
    """Half of the old code's estimated half period, s: the step then lands
    in the middle of a clk high phase."""
    if corner_name not in HALF_NS:
        raise measure.MeasureError(f"no half-period estimate for corner {corner_name}")
    low, high = HALF_NS[corner_name]
    return 0.5 * (low + code / 127 * (high - low)) * 1e-9


def step_figures(times, clk, q, vdd, start):
    """Shortest phase (s) on clk or q from the step on, the faster code's
    half period (s), the settling time (s, None when the frequency still
    moves in the final periods) and the runt phases on q, those shorter than
    RUNT of the faster half period: each is a decision too many."""
    measure.check_record(times, clk, q)
    level = vdd / 2
    on_q = measure.phases_after(times, q, level, start)
    phases = measure.phases_after(times, clk, level, start) + on_q
    shortest = min(end - begin for begin, end in phases)
    before = measure.mean_half_before(times, clk, level, start, BEFORE_HALVES)
    try:
        settled, final = measure.settle_time(times, clk, level, start, TOLERANCE, FINAL_PERIODS)
    except measure.NotSettled:
        settled, final = None, None
    faster = before if final is None else min(before, 0.5 / final)
    runts = sum(1 for begin, end in on_q if end - begin < RUNT * faster)
    return shortest, faster, settled, runts


def step_time(times, marker):
    """When a step signal rises (its bridge output, 0 to 1 V)."""
    found = measure.crossings(times, marker, 0.5, "rise")
    if len(found) != 1:
        raise measure.MeasureError(f"the step signal rises {len(found)} times, not once")
    return found[0]


def run_chain(corner, chain):
    """Figures of each step of one chain of codes, in order."""
    first, codes = chain[0], list(chain[1:])
    delays = [mid_ramp(corner.name, code) for code in chain[:-1]]
    step = oscillator.CodeStep(codes, delays, SPAN, edge=EDGE)
    label = "chain_" + "_".join(str(code) for code in chain)
    # a chain runs up to 13 us, several times a plain run; it ends at its
    # own stop signal or at the deck's 30 us stop time, so no wall-clock limit
    waves = oscillator.run_point(corner, first, label=label, step=step, timeout=None,
                                 max_step_ns=MAX_STEP_NS,
                                 outputs=("clk", "xtop.q") + tuple(step.markers()))
    times, clk, q = waves[:3]
    starts = [step_time(times, marker) for marker in waves[3:]]
    found = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else times[-1]
        window = [row for row, time in enumerate(times) if time <= stop]
        found.append(step_figures([times[row] for row in window], [clk[row] for row in window],
                                  [q[row] for row in window], corner.vdd, start))
    return list(zip(zip(chain, chain[1:]), found))


def main():
    corner = oscillator.Corner()
    chains = CHAINS_TT if corner.name == "tt" else CHAINS
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        found = [pair for result in pool.map(lambda chain: run_chain(corner, chain), chains)
                 for pair in result]
    shares, settles, extra = [], [], 0
    for (old, new), (shortest, faster, settled, runts) in found:
        share = 100 * shortest / faster
        shares.append(share)
        extra += runts
        if settled is None:
            # not settled by the run's end: the run's span is a bound that fails
            settles.append(SPAN)
            settling = f"not settled within {SPAN * 1e6:.1f} us"
        else:
            settles.append(settled)
            settling = f"settled in {settled * 1e6:.3f} us"
        print(f"# step {old} to {new}: shortest phase {shortest * 1e9:.2f} ns, {share:.1f}% of "
              f"{faster * 1e9:.2f} ns, {settling}, {runts} runt phases on q")
    print(f"trim_change_phase_pct = {min(shares):.2f}")
    print(f"trim_change_settle_us = {max(settles) * 1e6:.4f}")
    print(f"trim_change_extra_decisions = {extra}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"trim_change: {error}", file=sys.stderr)
        sys.exit(1)
