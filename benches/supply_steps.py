# ----------------------------------------------------------------------------
# supply_steps.py  clk phases after supply steps while running
# ----------------------------------------------------------------------------
"""Command bench 'supply_steps' of signoff/records/supply_steps.toml."""
import concurrent.futures
import dataclasses
import re
import sys

import drift
import measure
import netlist
import oscillator

# ---------------------------------------------------------------- steps
SUPPLIES = (1.2, 1.08, 1.32)
STEPS = [(1.2, 1.08), (1.08, 1.2), (1.2, 1.32), (1.32, 1.2), (1.08, 1.32), (1.32, 1.08)]
RAMPS = (100e-9, 1e-6)
WORKERS = 2

# ---------------------------------------------------------------- timing
EDGE = 8                 # clk rising edge whose high phase holds the start of the ramp
PLACING_EDGES = 16       # length of the run that places the ramp, in clk rising edges
SPAN = 3.4e-6            # run after the ramp ends: settling and the final periods
MATCH = 2e-9             # the step run must repeat the placing run's EDGE-th edge this closely

# ---------------------------------------------------------------- figures
TOLERANCE = 1e-3         # settled within 0.1% of the final frequency
FINAL_PERIODS = 3
BEFORE_HALVES = 6
RUNT_SHARE = 0.4         # a phase under this share of the reference half period is a runt
OUTPUTS = ("clk", "xtop.q", "xtop.outp", "vdd")
FIGURES = ("clk_ns", "clk_pct", "q_ns", "q_pct", "half_ns", "half_other_ns", "runts_clk", "runts_q",
           "extra_decisions", "settle_us", "edge_offset_ns")


@dataclasses.dataclass
class StepFigures:
    """Figures of one step, times in seconds.  reference is the settled half
    period at the lower supply, other the one at the higher supply."""
    shortest_clk: float
    shortest_q: float
    reference: float
    other: float
    runts_clk: int
    runts_q: int
    extra: int
    settled: float
    final_hz: float

    @property
    def clk_pct(self):
        return 100.0 * self.shortest_clk / self.reference

    @property
    def q_pct(self):
        return 100.0 * self.shortest_q / self.reference


def name(start_vdd, end_vdd, ramp):
    """Figure prefix of a step, as s120_108_100ns."""
    return f"s{round(start_vdd * 100)}_{round(end_vdd * 100)}_{round(ramp * 1e9)}ns"


# ---------------------------------------------------------------- measurement
def relative(values, supply, share=0.5):
    """A trace less `share` of the supply at each point, so that its zero
    crossings are the edges a CMOS input on the same supply sees."""
    if len(values) != len(supply) or not values:
        raise measure.MeasureError("trace and supply differ in length or are empty")
    return [value - share * level for value, level in zip(values, supply)]


def mid_high_phase(times, clk, supply, edge=EDGE):
    """(rising edge, middle of the high phase that follows it) of the
    edge-th clk rising edge through half the supply."""
    level = relative(clk, supply)
    rises = measure.crossings(times, level, 0.0, "rise")
    if len(rises) < edge:
        raise measure.MeasureError(f"{len(rises)} clk rising edges, need {edge}")
    falls = [time for time in measure.crossings(times, level, 0.0, "fall") if time > rises[edge - 1]]
    if not falls:
        raise measure.MeasureError(f"clk does not fall after rising edge {edge}")
    return rises[edge - 1], (rises[edge - 1] + falls[0]) / 2


def extra_decisions_after(times, outp, q_level, clk_level, start):
    """Decisions beyond two in each outp period, from the one in progress at
    start on, with outp's periods taken at its mean over the last
    FINAL_PERIODS clk periods; returns (extra decisions, counts)."""
    rises = measure.crossings(times, clk_level, 0.0, "rise")
    if len(rises) < FINAL_PERIODS + 1:
        raise measure.MeasureError(f"{len(rises)} clk rising edges, need {FINAL_PERIODS + 1} for outp's level")
    level = measure.mean_between(times, outp, rises[-1 - FINAL_PERIODS], rises[-1])
    begins = [time for time in measure.crossings(times, outp, level, "rise") if time <= start]
    if not begins:
        raise measure.MeasureError("outp does not rise through its mean before the step")
    first = max(next(index for index, time in enumerate(times) if time >= begins[-1]) - 1, 0)
    counts = measure.decisions_per_period(times[first:], outp[first:], level, q_level[first:], 0.0)
    return measure.extra_decisions(counts), counts


def step_figures(times, clk, q, outp, supply, start, lower_after):
    """Figures of a run whose supply ramp starts at start.  lower_after says
    whether the supply ends lower than it began, which sets the side of the
    step the reference half period is read on."""
    measure.check_record(times, clk, q, outp, supply)
    clk_level, q_level = relative(clk, supply), relative(q, supply)
    clk_phases = [end - begin for begin, end in measure.phases_after(times, clk_level, 0.0, start)]
    q_phases = [end - begin for begin, end in measure.phases_after(times, q_level, 0.0, start)]

    before = measure.mean_half_before(times, clk_level, 0.0, start, BEFORE_HALVES)
    settled, final = measure.settle_time(times, clk_level, 0.0, start, TOLERANCE, FINAL_PERIODS)
    after = 0.5 / final
    reference, other = (after, before) if lower_after else (before, after)

    limit = RUNT_SHARE * reference
    extra, _ = extra_decisions_after(times, outp, q_level, clk_level, start)
    return StepFigures(min(clk_phases), min(q_phases), reference, other,
                       sum(1 for phase in clk_phases if phase < limit),
                       sum(1 for phase in q_phases if phase < limit), extra, settled, final)


# ---------------------------------------------------------------- decks
def follow_supply(text, pairs):
    """The deck with every code pin driven high by a source that follows the
    supply's PWL pairs in place of the fixed level {vdd}."""
    pins = re.findall(r"^vt(\d) tx\1 0 (\{vdd\}|0)$", text, re.M)
    if sorted(bit for bit, _ in pins) != [str(bit) for bit in range(7)]:
        raise measure.MeasureError("the deck does not drive the seven code pins from fixed sources")
    return re.sub(r"^(vt(\d) tx\2 0) \{vdd\}$", lambda match: f"{match.group(1)} " + oscillator.pwl(pairs),
                  text, flags=re.M)


def step_deck(corner, code, start_vdd, step=None):
    """The oscillator at the corner's temperature, powered up to start_vdd.
    step, (start time s, ramp s, end volts), adds the ramp and stops SPAN
    after it; without a step the run stops at the PLACING_EDGES-th edge."""
    supply = [(0, 0), (oscillator.POWER_UP, start_vdd)]
    enable = [(0, 0), (oscillator.EN_RISE, 0), (oscillator.EN_RISE + 2e-9, start_vdd)]
    options = {"edges": PLACING_EDGES}
    if step is not None:
        start, ramp, end_vdd = step
        if not start > oscillator.EN_RISE + 2e-9 or ramp <= 0:
            raise measure.MeasureError("a supply ramp must start after en rises and last a while")
        ramp_pairs = [(start, start_vdd), (start + ramp, end_vdd)]
        supply, enable = supply + ramp_pairs, enable + ramp_pairs
        options = {"stop_us": round((start + ramp + SPAN) * 1e6, 4)}
    text = oscillator.deck(corner, code, corner.temp, start_vdd, supply=supply, enable=enable,
                           outputs=OUTPUTS, **options)
    return follow_supply(text, supply)


# ---------------------------------------------------------------- runs
# A PWL supply needs its ramp at a fixed time, so a run without the ramp
# finds the EDGE-th edge first. The step run repeats that run up to the ramp,
# and its own edge is held to the placing run's within MATCH.
def place(corner, code, start_vdd):
    """The run that places every ramp from start_vdd: (EDGE-th rising edge,
    ramp start, retry that ran)."""
    label = f"place_{round(start_vdd * 100)}"
    waves, attempt = oscillator.run_deck(step_deck(corner, code, start_vdd), corner.folder / label, label,
                                         len(OUTPUTS))
    times, clk, _, _, supply = waves
    rise, start = mid_high_phase(times, clk, supply)
    return rise, start, attempt


def run_step(corner, code, start_vdd, end_vdd, ramp, placing):
    """One supply step from the placing run's retry on: (figures, offset of
    the EDGE-th edge from the placing run's, s)."""
    rise, start, attempt = placing
    label = "step_" + name(start_vdd, end_vdd, ramp)[1:]
    text = step_deck(corner, code, start_vdd, (start, ramp, end_vdd))
    waves, _ = oscillator.run_deck(text, corner.folder / label, label, len(OUTPUTS), first=attempt)
    times, clk, q, outp, supply = waves
    repeated, _ = mid_high_phase(times, clk, supply)
    if abs(repeated - rise) > MATCH:
        raise measure.MeasureError(f"rising edge {EDGE} at {repeated * 1e9:.2f} ns, {rise * 1e9:.2f} ns in the "
                                   "placing run: the ramp is not where it was placed")
    return step_figures(times, clk, q, outp, supply, start, end_vdd < start_vdd), repeated - rise


def run_all(corner, code):
    """Every step, two runs at a time: {(start, end, ramp): (figures, offset)
    or the error}.  The steps from one supply start once its placing run is in."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        placing = {pool.submit(place, corner, code, vdd): vdd for vdd in SUPPLIES}
        steps = {}
        for future in concurrent.futures.as_completed(placing):
            start_vdd = placing[future]
            ours = [(start_vdd, end_vdd, ramp) for begin, end_vdd in STEPS if begin == start_vdd for ramp in RAMPS]
            try:
                placed = future.result()
            except (measure.MeasureError, oscillator.spice.SimulationError) as error:
                results.update({key: error for key in ours})
                continue
            steps.update({pool.submit(run_step, corner, code, *key, placed): key for key in ours})
        for future in concurrent.futures.as_completed(steps):
            try:
                results[steps[future]] = future.result()
            except (measure.MeasureError, oscillator.spice.SimulationError) as error:
                results[steps[future]] = error
    return results


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def report(results):
    """The printed lines of every step in STEPS order, a failed one as
    '# failed PREFIX: error', then the totals; and the number that failed."""
    lines, shares, settles, runts, extra, failed = [], [], [], 0, 0, 0
    for start_vdd, end_vdd in STEPS:
        for ramp in RAMPS:
            prefix = name(start_vdd, end_vdd, ramp)
            found = results.get((start_vdd, end_vdd, ramp), measure.MeasureError("not run"))
            if isinstance(found, Exception):
                failed += 1
                lines.append(f"# failed {prefix}: {first_line(found)}")
                continue
            figures, offset = found
            lines.append(f"# {prefix}: {start_vdd:g} to {end_vdd:g} V in {ramp * 1e9:g} ns, shortest phase "
                         f"clk {figures.shortest_clk * 1e9:.2f} ns, q {figures.shortest_q * 1e9:.2f} ns, against "
                         f"{figures.reference * 1e9:.2f} ns at {min(start_vdd, end_vdd):g} V; "
                         f"{figures.runts_clk + figures.runts_q} runts, {figures.extra} extra decisions, "
                         f"settled in {figures.settled * 1e6:.3f} us")
            values = (figures.shortest_clk * 1e9, figures.clk_pct, figures.shortest_q * 1e9, figures.q_pct,
                      figures.reference * 1e9, figures.other * 1e9, figures.runts_clk, figures.runts_q,
                      figures.extra, figures.settled * 1e6, offset * 1e9)
            lines += [f"{prefix}_{figure} = {value:.4f}" if isinstance(value, float) else f"{prefix}_{figure} = {value}"
                      for figure, value in zip(FIGURES, values)]
            shares.append(min(figures.clk_pct, figures.q_pct))
            settles.append(figures.settled)
            runts += figures.runts_clk + figures.runts_q
            extra += figures.extra

    lines.append(f"steps_failed = {failed}")
    if shares:
        lines += [f"supply_step_phase_pct = {min(shares):.2f}",
                  f"supply_step_settle_us = {max(settles) * 1e6:.4f}",
                  f"supply_step_runts = {runts}",
                  f"supply_step_extra_decisions = {extra}"]
    return lines, failed


def main():
    corner = oscillator.Corner()
    _, _, code, f_trim = drift.trim(corner)
    print(f"code = {code}")
    print(f"f_trim_mhz = {f_trim:.6f}")
    wiring = netlist.wiring_capacitors(corner.netlist_path.read_text(), "pc_ota")
    print(f"core_wiring_caps = {wiring}")

    lines, failed = report(run_all(corner, code))
    print("\n".join(lines))
    if failed:
        raise measure.MeasureError(f"{failed} of {len(STEPS) * len(RAMPS)} supply steps failed")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, oscillator.spice.SimulationError) as error:
        print(f"supply_steps: {first_line(error)}", file=sys.stderr)
        sys.exit(1)
