# ----------------------------------------------------------------------------
# characteristics_measure.py  duty cycle, drift slopes, noise and idle current
# ----------------------------------------------------------------------------
import math

import numpy

import measure

MeasureError = measure.MeasureError

TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)


# ---------------------------------------------------------------- duty cycle
def duty_cycle(times, values, level, periods, spread=0.05):
    """High share of the last `periods` whole periods, rising edge to rising
    edge.  Periods that differ from their mean by more than spread fail."""
    rises = measure.crossings(times, values, level, "rise")
    falls = measure.crossings(times, values, level, "fall")
    if len(rises) < periods + 1:
        raise MeasureError(f"{len(rises)} rising edges, need {periods + 1} for {periods} periods")
    edges = rises[-1 - periods:]
    lengths = [stop - start for start, stop in zip(edges, edges[1:])]
    mean = sum(lengths) / len(lengths)
    if max(abs(length / mean - 1) for length in lengths) > spread:
        raise MeasureError("periods of " + ", ".join(f"{length:.4g}" for length in lengths) + " s differ")
    high = 0.0
    for start, stop in zip(edges, edges[1:]):
        inside = [time for time in falls if start < time < stop]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {start:.4g} s")
        high += inside[0] - start
    return high / (edges[-1] - edges[0])


def worst_duty(duties):
    """The key whose duty cycle lies farthest from one half, and that duty."""
    if not duties:
        raise MeasureError("no duty cycles")
    key = max(sorted(duties), key=lambda name: abs(duties[name] - 0.5))
    return key, duties[key]


# ---------------------------------------------------------------- drift slopes
def chord_slopes(frequencies, trimmed, temps=TEMPS, supplies=SUPPLIES):
    """Chord slopes over the whole range, relative to the trimmed frequency:
    ({temp: df/dV in %/V}, {vdd: df/dT in ppm/K}).  frequencies maps every
    (temp, vdd) of the grid, and nothing else, to a frequency."""
    if not trimmed > 0:
        raise MeasureError("trimmed frequency must be positive")
    grid = {(temp, vdd) for temp in temps for vdd in supplies}
    missing = sorted(grid - set(frequencies))
    extra = sorted(set(frequencies) - grid)
    if missing or extra:
        raise MeasureError(f"drift points missing {missing}, unexpected {extra}")
    if any(not (math.isfinite(value) and value > 0) for value in frequencies.values()):
        raise MeasureError("a drift frequency is not a positive number")
    low, high = supplies[0], supplies[-1]
    cold, hot = temps[0], temps[-1]
    supply = {temp: (frequencies[(temp, high)] - frequencies[(temp, low)]) / (high - low) / trimmed * 100.0
              for temp in temps}
    temperature = {vdd: (frequencies[(hot, vdd)] - frequencies[(cold, vdd)]) / (hot - cold) / trimmed * 1e6
                   for vdd in supplies}
    return supply, temperature


# ---------------------------------------------------------------- noise spectra
def _spectrum(frequencies, density):
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 2:
        raise MeasureError("a spectrum needs two points or more, as many densities as frequencies")
    if not numpy.all(numpy.isfinite(frequencies)) or not numpy.all(numpy.isfinite(density)):
        raise MeasureError("nan or infinity in a spectrum")
    if frequencies[0] <= 0 or numpy.any(numpy.diff(frequencies) <= 0):
        raise MeasureError("spectrum frequencies must be positive and rise")
    if numpy.any(density < 0):
        raise MeasureError("negative noise density")
    return frequencies, density


def _band(frequencies, start, stop):
    if not frequencies[0] <= start < stop <= frequencies[-1]:
        raise MeasureError(f"band {start:.4g} to {stop:.4g} Hz lies outside the spectrum "
                           f"({frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz)")


def power_at(frequencies, power, points):
    """Power density at points, interpolated as a power law between samples."""
    floor = numpy.finfo(float).tiny
    logs = numpy.interp(numpy.log(points), numpy.log(frequencies), numpy.log(numpy.maximum(power, floor)))
    values = numpy.exp(logs)
    return numpy.where(values <= floor * 10, 0.0, values)


def band_power(frequencies, density, start, stop):
    """Integral of density squared (density per root hertz) from start to
    stop, each stretch between samples taken as a power law."""
    frequencies, density = _spectrum(frequencies, density)
    _band(frequencies, start, stop)
    inner = frequencies[(frequencies > start) & (frequencies < stop)]
    points = numpy.concatenate(([start], inner, [stop]))
    power = power_at(frequencies, density ** 2, points)
    total = 0.0
    for low, high, first, second in zip(points, points[1:], power, power[1:]):
        if first == 0 or second == 0:
            total += (high - low) * (first + second) / 2
            continue
        slope = math.log(second / first) / math.log(high / low)
        if abs(slope + 1) < 1e-9:
            total += first * low * math.log(high / low)
        else:
            total += first * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)
    return total


def weighted_power(frequencies, density, weight, start, stop, step):
    """Integral of density squared times weight(f) from start to stop, on a
    grid fine enough (step in Hz, and 2000 points a decade) for a weight
    that swings with frequency."""
    frequencies, density = _spectrum(frequencies, density)
    _band(frequencies, start, stop)
    if not step > 0:
        raise MeasureError("grid step must be positive")
    decades = math.log10(stop / start)
    linear = numpy.arange(start, min(stop, start + 2e6 * step), step)
    points = numpy.unique(numpy.concatenate((numpy.geomspace(start, stop, int(2000 * decades) + 2), linear)))
    values = power_at(frequencies, density ** 2, points) * weight(points)
    return float(numpy.sum(numpy.diff(points) * (values[1:] + values[:-1]) / 2))


def period_window(period):
    """|integral over one period of exp(-j 2 pi f t) dt| squared."""
    return lambda frequency: (numpy.sin(numpy.pi * frequency * period) / (numpy.pi * frequency)) ** 2


def difference_density(total, part):
    """Density of total less a part of it, each per root hertz; where the part
    is the larger one the difference is taken as zero.  Returns the densities
    and how many points were so clipped."""
    total = numpy.asarray(total, dtype=float)
    part = numpy.asarray(part, dtype=float)
    if total.shape != part.shape:
        raise MeasureError("the two spectra differ in length")
    power = total ** 2 - part ** 2
    return numpy.sqrt(numpy.maximum(power, 0.0)), int(numpy.sum(power < 0))


def period_jitter(crossing, ramp):
    """RMS period from one clk rising edge to the next: three decisions, each
    timing error entering the half periods before and after it (weights 1, 2
    and 1, uncorrelated), and the ramp current's own share."""
    if crossing < 0 or ramp < 0:
        raise MeasureError("jitter parts must not be negative")
    return math.sqrt(6.0 * crossing ** 2 + ramp ** 2)


# ---------------------------------------------------------------- idle current
def settled_mean(times, values, start, stop, relative, floor):
    """Mean over start to stop; the means of its two halves must agree within
    relative times the mean or floor, whichever is larger."""
    middle = (start + stop) / 2
    mean = measure.mean_between(times, values, start, stop)
    first = measure.mean_between(times, values, start, middle)
    second = measure.mean_between(times, values, middle, stop)
    if abs(first - second) > max(relative * abs(mean), floor):
        raise MeasureError(f"not settled: {first:.4g} in the first half of the window, {second:.4g} in the second")
    return mean, first, second
