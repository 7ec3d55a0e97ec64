# ----------------------------------------------------------------------------
# measure.py  edge timing, frequency, drift and margin measurements
# ----------------------------------------------------------------------------
"""Measurements on ngspice output used by the command benches.

Every function raises MeasureError when its input is missing, garbled or too
short to give the figure asked for; none returns a default.
"""
import dataclasses
import math
import pathlib

TARGET_MHZ = 4.0


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    """A settling time asked of a trace whose frequency still moves at its end."""


# ---------------------------------------------------------------- waveforms
def read_columns(path, columns):
    """Read an ngspice 'wrdata' file: pairs of (time, value) columns.

    Returns a list of `columns` value lists, all sharing the first time axis,
    preceded by that time list.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file missing: {path}")
    times, traces = [], [[] for _ in range(columns)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}:{number}: expected {2 * columns} columns, got {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from error
        if any(math.isnan(value) for value in numbers):
            raise MeasureError(f"{path}:{number}: nan in waveform")
        times.append(numbers[0])
        for index in range(columns):
            traces[index].append(numbers[2 * index + 1])
    if len(times) < 3:
        raise MeasureError(f"{path}: waveform has {len(times)} points")
    return [times] + traces


def crossings(times, values, level, direction):
    """Interpolated times where values cross level; direction 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("time and value lists differ in length or are too short")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if direction == "rise" and before < level <= after or direction == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def period(times, values, level, periods, direction="rise"):
    """Mean period over the last `periods` full cycles between like edges."""
    edges = crossings(times, values, level, direction)
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} {direction} edges, need {periods + 1} for {periods} periods")
    return (edges[-1] - edges[-1 - periods]) / periods


def frequency_mhz(times, values, level, periods):
    return 1e-6 / period(times, values, level, periods)


def half_periods(times, values, level):
    """Durations between successive edges of either sense, in order."""
    edges = sorted(crossings(times, values, level, "rise") + crossings(times, values, level, "fall"))
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def mean_between(times, values, start, stop):
    """Time average of a piecewise-linear record from start to stop."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("time and value lists differ in length or are too short")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty or outside the record")
    points = [start] + [time for time in times if start < time < stop] + [stop]
    heights = [value_at(times, values, time) for time in points]
    area = sum((later - earlier) * (low + high) / 2
               for earlier, later, low, high in zip(points, points[1:], heights, heights[1:]))
    return area / (stop - start)


# ---------------------------------------------------------------- frequency figures
def error_pct(frequency, reference=TARGET_MHZ):
    if reference <= 0:
        raise MeasureError("reference frequency must be positive")
    return (frequency / reference - 1.0) * 100.0


def drift_pct(frequencies, trimmed):
    """Largest change from the trimmed frequency, in percent (magnitude)."""
    if not frequencies:
        raise MeasureError("no frequencies for drift")
    return max(abs(error_pct(value, trimmed)) for value in frequencies)


def accuracy_pct(frequencies, target=TARGET_MHZ):
    """Largest error from the target frequency, in percent (magnitude)."""
    if not frequencies:
        raise MeasureError("no frequencies for accuracy")
    return max(abs(error_pct(value, target)) for value in frequencies)


def worst_change(frequency_by_point, trimmed):
    """The point whose frequency changes most from the trimmed one, and that
    change in percent, signed."""
    if not frequency_by_point:
        raise MeasureError("no points for a worst change")
    point = max(sorted(frequency_by_point), key=lambda key: abs(error_pct(frequency_by_point[key], trimmed)))
    return point, error_pct(frequency_by_point[point], trimmed)


def shift_pct(first, second, trimmed):
    """Difference of two frequencies in percent of the trimmed one (magnitude)."""
    if trimmed <= 0:
        raise MeasureError("trimmed frequency must be positive")
    return abs(first - second) / trimmed * 100.0


def steps_pct(frequency_by_code, pairs):
    """Frequency decrease in percent from code a to code b for each (a, b)."""
    steps = []
    for lower, upper in pairs:
        if lower not in frequency_by_code or upper not in frequency_by_code:
            raise MeasureError(f"step {lower}-{upper}: frequency missing")
        before, after = frequency_by_code[lower], frequency_by_code[upper]
        steps.append((before - after) / before * 100.0)
    return steps


# ---------------------------------------------------------------- trim by linearity
def code_for_period(period_low, period_high, target_period, codes=127):
    """Code where the period, linear in code between code 0 and `codes`, meets the target."""
    if period_high <= period_low:
        raise MeasureError("period does not rise with code")
    code = (target_period - period_low) / (period_high - period_low) * codes
    return min(max(int(round(code)), 0), codes)


def nearest(frequency_by_code, target=TARGET_MHZ):
    """Code whose frequency lies nearest the target."""
    if not frequency_by_code:
        raise MeasureError("no codes measured")
    return min(sorted(frequency_by_code), key=lambda code: abs(frequency_by_code[code] - target))


# ---------------------------------------------------------------- margins
def least_margin(margins):
    """The smallest (name, value) of a mapping of margins."""
    if not margins:
        raise MeasureError("no margins")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


# ---------------------------------------------------------------- reversals
def value_at(times, values, time):
    """Linear interpolation of values at one time inside the record."""
    if not times or time < times[0] or time > times[-1]:
        raise MeasureError(f"time {time:.4g} outside the record")
    for index in range(1, len(times)):
        if times[index] >= time:
            earlier, later = times[index - 1], times[index]
            if later == earlier:
                return values[index]
            share = (time - earlier) / (later - earlier)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def line_fit(xs, ys):
    """Least-squares line: (slope, intercept, residual of largest magnitude, signed)."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a line needs two points or more, as many x as y")
    if any(not math.isfinite(value) for value in list(xs) + list(ys)):
        raise MeasureError("nan or infinity in a line fit")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("a line fit needs two different x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    residuals = [y - (intercept + slope * x) for x, y in zip(xs, ys)]
    return slope, intercept, max(residuals, key=abs)


def _line(times, values, start, stop, samples=8):
    """Least-squares line through evenly spaced samples between start and stop."""
    points = [start + (stop - start) * index / (samples - 1) for index in range(samples)]
    slope, intercept, _ = line_fit(points, [value_at(times, values, point) for point in points])
    return slope, intercept


def reversal_steps(times, values, edges, gap, span):
    """Jump of a ramp at each reversal edge: the line fitted after the edge
    minus the line fitted before it, both taken at the edge."""
    if gap <= 0 or span <= 0:
        raise MeasureError("gap and span must be positive")
    steps = []
    for edge in edges:
        if edge - gap - span < times[0] or edge + gap + span > times[-1]:
            continue
        slope_before, offset_before = _line(times, values, edge - gap - span, edge - gap)
        slope_after, offset_after = _line(times, values, edge + gap, edge + gap + span)
        steps.append((slope_after * edge + offset_after) - (slope_before * edge + offset_before))
    if not steps:
        raise MeasureError("no reversal with room on both sides")
    return steps


def decision_delays(times, ramp, threshold, edges, direction, lookback):
    """Delay from the ramp crossing the threshold (as it stood just before each
    edge) to that edge.  direction is the ramp's: 'rise' or 'fall'."""
    delays = []
    for edge in edges:
        if edge - lookback < times[0]:
            continue
        level = value_at(times, threshold, edge - lookback / 20)
        window = [index for index, time in enumerate(times) if edge - lookback <= time <= edge]
        if len(window) < 2:
            raise MeasureError("record too coarse around an edge")
        start, stop = window[0], window[-1] + 1
        found = crossings(times[start:stop], ramp[start:stop], level, direction)
        if not found:
            raise MeasureError(f"ramp does not cross the threshold before the edge at {edge:.4g}")
        delays.append(edge - found[-1])
    if not delays:
        raise MeasureError("no edge to measure a delay at")
    return delays


# ---------------------------------------------------------------- loop gain
def unwrap_degrees(phases):
    """Remove 360-degree jumps from a phase list in degrees."""
    if not phases:
        raise MeasureError("no phase points")
    result = [phases[0]]
    for value in phases[1:]:
        step = value - result[-1]
        step -= 360.0 * round(step / 360.0)
        result.append(result[-1] + step)
    return result


def phase_margin(frequencies, loop_gain):
    """Crossover frequency (Hz) and phase margin (deg) of a negative-feedback
    loop gain T(f) given as complex numbers, T positive at DC.  The margin is
    180 deg plus the unwrapped phase of T at its first unity-gain crossing
    from above.  T must start between -120 and 60 deg (a plain or an
    integrating loop); anything else is positive feedback and fails."""
    if len(frequencies) != len(loop_gain) or len(frequencies) < 3:
        raise MeasureError("loop gain record too short")
    magnitudes = [abs(value) for value in loop_gain]
    if magnitudes[0] <= 1.0:
        raise MeasureError("loop gain below unity at the lowest frequency")
    phases = unwrap_degrees([math.degrees(math.atan2(value.imag, value.real)) for value in loop_gain])
    if not -120.0 < phases[0] < 60.0:
        raise MeasureError(f"loop gain phase {phases[0]:.0f} deg at the lowest frequency: not negative feedback")
    for index in range(1, len(frequencies)):
        if magnitudes[index - 1] > 1.0 >= magnitudes[index]:
            low, high = math.log10(magnitudes[index - 1]), math.log10(magnitudes[index])
            share = low / (low - high)
            log_f = math.log10(frequencies[index - 1]) + share * (
                math.log10(frequencies[index]) - math.log10(frequencies[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 10 ** log_f, 180.0 + phase
    raise MeasureError("loop gain never crosses unity")


def lag_degrees(frequencies, response, frequency):
    """Phase lag (deg, positive for a lag) of a response at one frequency,
    relative to its phase at the lowest frequency."""
    if len(frequencies) != len(response) or len(frequencies) < 3:
        raise MeasureError("response record too short")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:.4g} Hz lies outside the record")
    if any(value == 0 for value in response):
        raise MeasureError("response is zero")
    phases = unwrap_degrees([math.degrees(math.atan2(value.imag, value.real)) for value in response])
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            share = 0.0 if high == low else (math.log10(frequency) - low) / (high - low)
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return phases[0] - phase
    raise MeasureError("frequency not reached")


def equivalent_pole_hz(frequency, lag):
    """The single real pole that lags by `lag` degrees at `frequency`."""
    if not 0.0 < lag < 90.0:
        raise MeasureError(f"a lag of {lag:.3g} deg fits no single pole")
    return frequency / math.tan(math.radians(lag))


def pole_hz(frequencies, response):
    """First frequency where |response| falls 3 dB below its low-frequency value."""
    if len(frequencies) != len(response) or len(frequencies) < 3:
        raise MeasureError("response record too short")
    reference = abs(response[0])
    if reference == 0:
        raise MeasureError("response is zero at the lowest frequency")
    level = reference / math.sqrt(2.0)
    for index in range(1, len(frequencies)):
        if abs(response[index - 1]) > level >= abs(response[index]):
            low, high = abs(response[index - 1]), abs(response[index])
            share = (low - level) / (low - high)
            return frequencies[index - 1] + share * (frequencies[index] - frequencies[index - 1])
    raise MeasureError("response never falls 3 dB")


# ---------------------------------------------------------------- decision path
def slope_before(times, values, time, span):
    """Mean slope of values over the span that ends at time."""
    if span <= 0:
        raise MeasureError("span must be positive")
    return (value_at(times, values, time) - value_at(times, values, time - span)) / span


def largest_spread(groups):
    """Largest max - min within any group of a mapping of value lists."""
    if not groups:
        raise MeasureError("no groups for a spread")
    spreads = []
    for name, values in groups.items():
        if len(values) < 2:
            raise MeasureError(f"group {name} has {len(values)} values, need two for a spread")
        spreads.append(max(values) - min(values))
    return max(spreads)


# ---------------------------------------------------------------- half-period split
THRESHOLD_LEAD = 2e-9      # vth is read this long before each decision
RAMP_FIT = (0.6, 0.95)     # share of the way from an extreme to the next decision
RAMP_SAMPLES = 16
SPLIT_TOLERANCE = 0.01     # half periods from extremes and from decisions agree this closely


@dataclasses.dataclass
class Split:
    """T/2 = dV/S + t_over + t_rec, in seconds, with the threshold step dV
    and the ramp slope S (magnitude) behind them."""
    half_period: float
    dv: float
    slope: float
    dv_s: float
    t_over: float
    t_rec: float
    overshoot_high: float
    overshoot_low: float
    half_periods: int

    @property
    def dv_s_pct(self):
        return self.dv_s / self.half_period * 100.0

    @property
    def t_over_pct(self):
        return self.t_over / self.half_period * 100.0

    @property
    def t_rec_pct(self):
        return self.t_rec / self.half_period * 100.0


def check_record(times, *traces):
    """Raise unless every trace is a finite list as long as the time axis,
    and the time axis holds three points or more and never runs back."""
    if not times or len(times) < 3:
        raise MeasureError(f"record has {len(times) if times else 0} points, need three")
    for trace in traces:
        if trace is None or len(trace) != len(times):
            raise MeasureError("a trace is missing or differs in length from the time axis")
    for trace in (times,) + traces:
        if any(not math.isfinite(value) for value in trace):
            raise MeasureError("nan or infinity in the record")
    if any(later < earlier for earlier, later in zip(times, times[1:])) or times[-1] <= times[0]:
        raise MeasureError("time axis runs back or stands still")


def edges(times, values, level):
    """(time, 'rise' or 'fall') of every crossing of level, in order."""
    found = [(time, "rise") for time in crossings(times, values, level, "rise")]
    found += [(time, "fall") for time in crossings(times, values, level, "fall")]
    return sorted(found)


def half_period_split(times, outp, vth, q, vdd, lead=THRESHOLD_LEAD):
    """Split the half period of the settled records into dV/S, t_over and t_rec.

    Decisions are q edges through vdd/2; outp rises while q is high.  Each
    half period runs from the outp extreme after one decision to the extreme
    after the next.  dV is the step of vth read `lead` before the two
    decisions, S the slope of a line fitted to outp on the straight part
    between the first extreme and the next decision, and t_over the two
    overshoots past the thresholds over S; t_rec is the rest.  Every figure
    is averaged over the rising and over the falling half periods, then
    between the two.  The extremes are read as sampled, so a fast kick of
    the reversal switches in the sense of travel counts in t_over, not in
    t_rec.

    The overshoots are signed.  A comparator offset moves both thresholds
    the same way, so outp may turn short of one (a negative overshoot) and
    pass the other by as much more; their sum stays the decision delay's
    share and must be positive."""
    check_record(times, outp, vth, q)
    decisions = [(time, sense) for time, sense in edges(times, q, vdd / 2) if time - lead >= times[0]]
    if len(decisions) < 4:
        raise MeasureError(f"{len(decisions)} decisions, need four for a rising and a falling half period")
    levels = [value_at(times, vth, time - lead) for time, _ in decisions]

    # outp extreme after each decision but the last
    extremes = []
    for (time, sense), (following, _) in zip(decisions, decisions[1:]):
        window = [index for index in range(len(times)) if time <= times[index] <= following]
        if len(window) < 3:
            raise MeasureError(f"record too coarse between the decisions at {time:.4g} and {following:.4g} s")
        pick = max if sense == "fall" else min
        index = pick(window, key=lambda point: outp[point])
        if index in (window[0], window[-1]):
            raise MeasureError(f"outp does not turn between the decisions at {time:.4g} and {following:.4g} s: "
                               "q and outp disagree")
        extremes.append(index)

    # overshoot past tap_hi at each maximum, past tap_lo at each minimum
    overshoots = {"high": [], "low": []}
    for k, index in enumerate(extremes):
        if decisions[k][1] == "fall":
            overshoots["high"].append(outp[index] - levels[k])
        else:
            overshoots["low"].append(levels[k] - outp[index])

    terms = {"rise": [], "fall": []}
    for k in range(len(extremes) - 1):
        start, stop = extremes[k], extremes[k + 1]
        direction = decisions[k][1]
        sign = -1.0 if direction == "fall" else 1.0
        dv = sign * (levels[k + 1] - levels[k])
        if dv <= 0:
            raise MeasureError(f"vth steps against q at the decision at {decisions[k + 1][0]:.4g} s")
        over_start = sign * (levels[k] - outp[start])
        over_stop = sign * (outp[stop] - levels[k + 1])
        if over_start + over_stop <= 0:
            raise MeasureError(f"outp turns before it passes both thresholds in the half period from "
                               f"{times[start]:.4g} s")

        # slope on the straight part, up to the next decision or the next extreme
        span = min(decisions[k + 1][0], times[stop]) - times[start]
        fitted, _ = _line(times, outp, times[start] + RAMP_FIT[0] * span, times[start] + RAMP_FIT[1] * span,
                          RAMP_SAMPLES)
        slope = sign * fitted
        if slope <= 0:
            raise MeasureError(f"outp runs against q in the half period from {times[start]:.4g} s")

        by_extremes = times[stop] - times[start]
        by_decisions = decisions[k + 1][0] - decisions[k][0]
        dv_s = dv / slope
        t_over = (over_start + over_stop) / slope
        terms[direction].append((by_extremes, by_decisions, dv, slope, dv_s, t_over, by_extremes - dv_s - t_over))
    if not terms["rise"] or not terms["fall"]:
        raise MeasureError("the record holds no rising or no falling half period")

    def mean(values):
        return sum(values) / len(values)

    figures = [(mean([row[column] for row in terms["rise"]]) + mean([row[column] for row in terms["fall"]])) / 2
               for column in range(7)]
    half_period, by_decisions, dv, slope, dv_s, t_over, t_rec = figures
    if abs(half_period / by_decisions - 1) > SPLIT_TOLERANCE:
        raise MeasureError(f"terms do not add up: the half period is {half_period * 1e9:.3f} ns between "
                           f"extremes but {by_decisions * 1e9:.3f} ns between decisions")
    return Split(half_period, dv, slope, dv_s, t_over, t_rec, mean(overshoots["high"]), mean(overshoots["low"]),
                 len(terms["rise"]) + len(terms["fall"]))


def decisions_per_period(times, reference, reference_level, q, q_level):
    """q edges of either sense in each period of the reference, from one of
    its rising edges through reference_level to the next.  Fewer than two in
    a period cannot happen in a running oscillator and fails."""
    check_record(times, reference, q)
    bounds = crossings(times, reference, reference_level, "rise")
    if len(bounds) < 2:
        raise MeasureError(f"{len(bounds)} rising edges of the reference, need two for a period")
    found = [time for time, _ in edges(times, q, q_level)]
    counts = [sum(1 for time in found if start < time <= stop) for start, stop in zip(bounds, bounds[1:])]
    if min(counts) < 2:
        raise MeasureError(f"a period holds {min(counts)} decisions, fewer than two")
    return counts


def extra_decisions(counts, expected=2):
    """Decisions beyond `expected` in each period, summed."""
    if not counts:
        raise MeasureError("no periods counted")
    return sum(max(count - expected, 0) for count in counts)


def edges_between(times, values, level, start, stop):
    """(time, sense) of the crossings of level after start, up to stop."""
    return [(time, sense) for time, sense in edges(times, values, level) if start < time <= stop]


def largest_change(values, reference, scale):
    """The change from reference of largest magnitude, signed, in percent of scale."""
    if not values:
        raise MeasureError("no values for a change")
    if not scale > 0:
        raise MeasureError(f"scale {scale:.4g} must be positive")
    changes = [(value - reference) / scale * 100.0 for value in values]
    return max(changes, key=abs)


def delay_parts(times, node, level, start, crossing, edge):
    """A decision delay from the threshold crossing to the edge, split at the
    last crossing of an inner node through level after start: (analog, CMOS)."""
    if not start <= crossing <= edge:
        raise MeasureError("the threshold crossing does not lie between the start and the edge")
    found = edges_between(times, node, level, start, edge)
    if not found:
        raise MeasureError(f"the inner node does not cross {level:.4g} V between {start:.4g} and {edge:.4g} s")
    middle = found[-1][0]
    return middle - crossing, edge - middle


# ---------------------------------------------------------------- headroom and switches
def conducting_margins(margins, currents, floor):
    """The margins of the devices whose current magnitude is floor or more;
    devices that carry no current by design (power-down switches) drop out."""
    if floor <= 0:
        raise MeasureError("current floor must be positive")
    if not margins:
        raise MeasureError("no margins")
    missing = [name for name in margins if name not in currents]
    if missing:
        raise MeasureError(f"no current for {missing[0]}")
    kept = {name: value for name, value in margins.items() if abs(currents[name]) >= floor}
    if not kept:
        raise MeasureError(f"no device carries {floor:.3g} A or more")
    return kept


def on_resistance(conductances):
    """Resistance of switch halves in parallel, from their conductances."""
    if not conductances:
        raise MeasureError("no conductance for a switch")
    if any(not value >= 0 for value in conductances):
        raise MeasureError(f"negative or unread conductance in {conductances}")
    total = sum(conductances)
    if total == 0:
        raise MeasureError("switch does not conduct")
    return 1.0 / total


def worst_on_resistance(states):
    """Highest on-resistance of one switch over the states where it is on,
    each state a list of its halves' conductances."""
    if not states:
        raise MeasureError("no state for a switch")
    return max(on_resistance(conductances) for conductances in states)


def lead_time_constant(frequency, response):
    """R*C of a capacitor C charged through R from a moving node, from the
    response of the R-C junction to that node, j*w*R*C while w*R*C is small."""
    if not frequency > 0:
        raise MeasureError("frequency must be positive")
    if not response.imag > 0:
        raise MeasureError(f"response {response:.4g} does not lead")
    if abs(response) > 0.1:
        raise MeasureError(f"response {abs(response):.3g} is not small: frequency too high for a lead")
    return response.imag / (2 * math.pi * frequency)


def settling_times(times, values, edges, tolerance, guard):
    """Time from each edge until values stay within tolerance of the level
    they hold `guard` before the next edge.  The last edge has no next one
    and is not measured; edges must be in order."""
    if tolerance <= 0 or guard <= 0:
        raise MeasureError("tolerance and guard must be positive")
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges, need two for one settling time")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("edges are not in order")
    found = []
    for edge, following in zip(edges, edges[1:]):
        end = following - guard
        if end <= edge:
            raise MeasureError(f"edges at {edge:.4g} and {following:.4g} are closer than the guard")
        final = value_at(times, values, end)
        inside = [(time, value) for time, value in zip(times, values) if edge < time < end]
        points = [(edge, value_at(times, values, edge))] + inside + [(end, final)]
        settled = edge
        for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
            if abs(value_a - final) > tolerance:
                # out of the band at the segment's start: still out at its end, or entering on the way
                error_a, error_b = abs(value_a - final), abs(value_b - final)
                if error_b > tolerance:
                    settled = time_b
                else:
                    share = (error_a - tolerance) / (error_a - error_b)
                    settled = time_a + share * (time_b - time_a)
        found.append(settled - edge)
    return found


# ---------------------------------------------------------------- events while running
def phases_after(times, values, level, start):
    """(begin, end) of each phase of the trace, between successive edges of
    either sense, from the one in progress at start to the last whole one."""
    found = [time for time, _ in edges(times, values, level)]
    if not found or found[0] > start:
        raise MeasureError("no edge before the event: the phase in progress is unknown")
    phases = [(begin, end) for begin, end in zip(found, found[1:]) if end > start]
    if not phases:
        raise MeasureError("no edge after the event")
    return phases


def mean_half_before(times, values, level, start, halves):
    """Mean of the last `halves` whole phases that end at or before start."""
    found = [time for time, _ in edges(times, values, level) if time <= start]
    if halves < 1 or len(found) < halves + 1:
        raise MeasureError(f"{max(len(found) - 1, 0)} whole phases before the event, need {halves}")
    return (found[-1] - found[-1 - halves]) / halves


def settle_time(times, values, level, start, tolerance, final_periods):
    """Time from start to the end of the last period (rising edge to rising
    edge) whose frequency lies outside `tolerance` (relative) of the mean
    over the last `final_periods` periods, and that final frequency in Hz.
    The period in progress at start counts; a trace settled from there on
    gives the time to that period's end."""
    if tolerance <= 0 or final_periods < 1:
        raise MeasureError("tolerance and final periods must be positive")
    rises = crossings(times, values, level, "rise")
    periods = [(begin, end) for begin, end in zip(rises, rises[1:]) if end > start]
    if len(periods) < final_periods + 2:
        raise MeasureError(f"{len(periods)} periods after the event, need {final_periods + 2}")
    final = final_periods / (periods[-1][1] - periods[-1 - final_periods][1])
    settled = periods[0][1]
    for begin, end in periods:
        if abs(1.0 / (end - begin) - final) > tolerance * final:
            settled = end
    if settled > periods[-1 - final_periods][1]:
        raise NotSettled("the frequency is still moving in the periods that set its final value")
    return settled - start, final


# ---------------------------------------------------------------- double injection
def read_point(path, columns):
    """The one row of an ngspice 'wrdata' file written after an operating
    point: `columns` values, each after its scale column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"operating-point file missing: {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1:
        raise MeasureError(f"{path}: expected one row, got {len(rows)}")
    if len(rows[0]) != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, got {len(rows[0])}")
    try:
        numbers = [float(field) for field in rows[0]]
    except ValueError as error:
        raise MeasureError(f"{path}: not a number in the row") from error
    if any(math.isnan(value) for value in numbers):
        raise MeasureError(f"{path}: nan in the operating point")
    return numbers[1::2]


def double_injection(driven, entry, through, injected=1.0):
    """Loop gain T of a loop opened at one point by a series voltage probe
    (from the driven side to the entry side) and a shunt current probe into
    the entry side, each excited alone (Middlebrook).  driven and entry are
    the two sides' voltages under the voltage probe; through is the voltage
    probe's ngspice current (entry side to driven side) under the current
    probe of `injected` amperes.  T is positive at DC for negative feedback."""
    if not len(driven) == len(entry) == len(through) or not driven:
        raise MeasureError("injection records differ in length or are empty")
    if injected == 0:
        raise MeasureError("no current injected")
    gains = []
    for side, other, current in zip(driven, entry, through):
        if other == 0 or current == injected:
            raise MeasureError("injection record has a zero response")
        by_voltage = -side / other
        by_current = current / (injected - current)
        denominator = by_voltage + by_current + 2
        if denominator == 0:
            raise MeasureError("injection ratios give no loop gain")
        gains.append((by_voltage * by_current - 1) / denominator)
    return gains
