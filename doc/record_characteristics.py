# ----------------------------------------------------------------------------
# record_characteristics.py  drift slopes, duty cycle, jitter, idle current
# ----------------------------------------------------------------------------
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import characteristics_measure as figures  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TRIM_POINT = (27.0, 1.2)
POINT = re.compile(r"^# point code (\d+) (\S+) C (\S+) V: (\S+) MHz$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ERROR = re.compile(r"^(drift|characteristics): (.+)$")
JITTER = ("core_wiring_caps", "code", "f_trim_mhz", "frequency_mhz", "slope_mv_ns", "ramp_ua", "preamp_gain",
          "noise_uv", "ramp_share_pct", "above_band_pct", "crossing_ps", "decision_ps", "ramp_ps", "jitter_ps",
          "jitter_ppm")
IDLE = re.compile(r"^idle_(\d)v(\d\d)_na$")
IDLE_LINE = re.compile(r"^# en low at (\S+) C, (\S+) V: \S+ nA from (\S+) to (\S+) us, halves (\S+) and (\S+) nA$")
CONDITIONS = {"tt": "27 C, 1.2 V", "slow": "-40 C, 1.08 V", "fast": "125 C, 1.32 V"}
PROCESS = {"tt": "tt", "slow": "ss, wcs passives", "fast": "ff, bcs passives"}


class RecordError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def log_figures(text, names=None):
    """Every 'name = number' line of a command log, and its last error line.
    A figure printed twice, or no finite number, fails."""
    found, error = {}, None
    for line in text.splitlines():
        line = line.strip()
        failed = ERROR.match(line)
        if failed:
            error = failed.group(2)
            continue
        match = FIGURE.match(line)
        if not match or (names is not None and match.group(1) not in names):
            continue
        name, value = match.groups()
        if name in found:
            raise RecordError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError as failure:
            raise RecordError(f"{name} = {value} is no number") from failure
        if not math.isfinite(found[name]):
            raise RecordError(f"{name} = {value} is not finite")
    return found, error


def drift_points(text):
    """The trimmed code, its frequency and its nine points from bench
    drift's command log: (code, f_trim, {(temp, vdd): f}, wiring caps)."""
    found, error = log_figures(text, ("code", "f_trim_mhz", "core_wiring_caps"))
    if error:
        raise RecordError(f"bench drift failed: {error}")
    missing = [name for name in ("code", "f_trim_mhz", "core_wiring_caps") if name not in found]
    if missing:
        raise RecordError("the drift log ends without " + ", ".join(missing))
    code, trimmed = int(found["code"]), found["f_trim_mhz"]
    points = {}
    for line in text.splitlines():
        if not line.startswith("# point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise RecordError(f"unread point line: {line.strip()}")
        try:
            point_code, temp, vdd, frequency = int(match.group(1)), *map(float, match.groups()[1:])
        except ValueError as failure:
            raise RecordError(f"unread point line: {line.strip()}") from failure
        if point_code != code:
            continue
        if (temp, vdd) in points:
            raise RecordError(f"point {temp:g} C, {vdd:g} V at code {code} printed twice")
        points[(temp, vdd)] = frequency
    if TRIM_POINT not in points:
        raise RecordError(f"no point at 27 C, 1.2 V for code {code}")
    if abs(points[TRIM_POINT] / trimmed - 1) > 1e-5:
        raise RecordError(f"the trim point's {points[TRIM_POINT]:.5f} MHz is not f_trim_mhz {trimmed:.6f}")
    return code, trimmed, points, int(found["core_wiring_caps"])


def point_duty(folder, code, temp, vdd):
    """clk duty cycle of one drift point from its waveforms."""
    path = folder / f"code{code}_t{temp:g}_v{vdd:g}" / "clk.txt"
    columns = measure.read_columns(path, len(oscillator.OUTPUTS))
    clk = columns[1 + oscillator.OUTPUTS.index("clk")]
    return figures.duty_cycle(columns[0], clk, vdd / 2, oscillator.PERIODS)


def bench_log(folder, bench, corner):
    path = folder / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise RecordError(f"no {path.relative_to(folder)}: the bench did not run at {corner}")
    return path.read_text()


# ---------------------------------------------------------------- collecting
def collect_drift(folder, corners):
    """{corner: figures or error text} of the drift slopes and duty cycles."""
    found = {}
    for corner in corners:
        try:
            text = bench_log(folder, "drift", corner)
            code, trimmed, points, wiring = drift_points(text)
            supply, temperature = figures.chord_slopes(points, trimmed)
            place = folder / "spec" / "drift" / corner
            duties = {point: point_duty(place, code, *point) for point in sorted(points)}
            worst, duty = figures.worst_duty(duties)
            found[corner] = {"code": code, "trimmed": trimmed, "points": points, "supply": supply,
                             "temperature": temperature, "duty": duties[TRIM_POINT], "worst": worst,
                             "worst_duty": duty, "wiring": wiring}
        except (RecordError, measure.MeasureError) as error:
            found[corner] = str(error)
    return found


def collect_jitter(folder, corners):
    found = {}
    for corner in corners:
        try:
            values, error = log_figures(bench_log(folder, "jitter", corner), JITTER)
            if error:
                raise RecordError(f"bench jitter failed: {error}")
            missing = [name for name in JITTER if name not in values]
            if missing:
                raise RecordError("the jitter log ends without " + ", ".join(missing))
            found[corner] = values
        except RecordError as error:
            found[corner] = str(error)
    return found


def collect_idle(folder, corners):
    """{corner: {vdd: (current, first half, second half, window)} or error}."""
    found = {}
    for corner in corners:
        try:
            text = bench_log(folder, "idle", corner)
            values, error = log_figures(text)
            if error:
                raise RecordError(f"bench idle failed: {error}")
            currents = {}
            for name, value in values.items():
                match = IDLE.match(name)
                if match:
                    currents[float(f"{match.group(1)}.{match.group(2)}")] = value
            details = {}
            for line in text.splitlines():
                match = IDLE_LINE.match(line.strip())
                if match:
                    temp, vdd, start, stop, first, second = map(float, match.groups())
                    details[vdd] = (temp, first, second, start, stop)
            if not currents or set(currents) != set(details):
                raise RecordError("the idle log gives no current, or currents without their windows")
            missing = [name for name in ("core_wiring_caps", "en_fall_us") if name not in values]
            if missing:
                raise RecordError("the idle log ends without " + ", ".join(missing))
            found[corner] = {vdd: (currents[vdd],) + details[vdd] for vdd in sorted(currents)}
            found[corner]["wiring"] = int(values["core_wiring_caps"])
            found[corner]["en_fall"] = values["en_fall_us"]
        except (RecordError, ValueError) as error:
            found[corner] = str(error)
    return found


# ---------------------------------------------------------------- writing
def view(wiring):
    return ("pc_ota extracted from its layout, other blocks schematics" if wiring > 0
            else "every block a schematic")


def drift_section(drift):
    good = {corner: values for corner, values in drift.items() if isinstance(values, dict)}
    lines = ["## 1 Frequency against supply and temperature", "",
             "Each corner is trimmed at 27 C and 1.2 V and then run at the trimmed code at -40, 27 and 125 C",
             "by 1.08, 1.2 and 1.32 V (bench drift). The slopes are chords over the whole range, in terms",
             "of the trimmed frequency: df/dV from 1.08 to 1.32 V and df/dT from -40 to 125 C. The first",
             "column of each slope is taken at 27 C or 1.2 V, and the range beside it spans the three",
             "temperatures or supplies.", "",
             "| corner | code | f_trim (MHz) | df/dV at 27 C (%/V) | df/dV, -40 to 125 C (%/V) | "
             "df/dT at 1.2 V (ppm/K) | df/dT, 1.08 to 1.32 V (ppm/K) | view |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, values in good.items():
        supply, temperature = values["supply"], values["temperature"]
        lines.append(f"| {corner} | {values['code']} | {values['trimmed']:.4f} | {supply[27.0]:+.3f} | "
                     f"{min(supply.values()):+.3f} to {max(supply.values()):+.3f} | {temperature[1.2]:+.1f} | "
                     f"{min(temperature.values()):+.1f} to {max(temperature.values()):+.1f} | "
                     f"{view(values['wiring'])} |")
    lines += ["", "The nine frequencies behind the slopes are listed below, in MHz.", "",
              "| corner | temperature | 1.08 V | 1.2 V | 1.32 V |", "|---|---|---|---|---|"]
    for corner, values in good.items():
        for temp in figures.TEMPS:
            row = " | ".join(f"{values['points'][(temp, vdd)]:.5f}" for vdd in figures.SUPPLIES)
            lines.append(f"| {corner} | {temp:g} C | {row} |")
    lines += ["", "## 2 Duty cycle", "",
              "The duty cycle is the high share of clk at vdd/2 over the last three whole periods of each drift",
              "point's run (8 clk rising edges after en), read from the waveforms that bench drift wrote.", "",
              "| corner | at 27 C, 1.2 V (%) | farthest from 50% of the nine points (%) | at | view |",
              "|---|---|---|---|---|"]
    for corner, values in good.items():
        temp, vdd = values["worst"]
        lines.append(f"| {corner} | {values['duty'] * 100:.2f} | {values['worst_duty'] * 100:.2f} | "
                     f"{temp:g} C, {vdd:g} V | {view(values['wiring'])} |")
    return lines


def jitter_section(jitter):
    good = {corner: values for corner, values in jitter.items() if isinstance(values, dict)}
    lines = ["", "## 3 Period jitter, an estimate", "",
             "ngspice has no periodic noise analysis and its devices make no noise in a transient, so the",
             "period jitter is an estimate from .noise (bench jitter), not a measured or simulated jitter.",
             "Each corner is trimmed at 27 C and 1.2 V and estimated at its own temperature and supply. The",
             "estimate rests on these assumptions:", "",
             "- The circuit is frozen in phase a at the instant of a decision, as bench stab holds it: the",
             "  latch outputs are held, 1 MH inductors carry the reversal currents at DC between sp and sn and",
             "  between outp and outn, and a source in series with the outp-outn inductor holds outp at vth.",
             "- The decision sees the noise of outp against vth through the comparator's preamplifier: the",
             "  noise at p1-p2, divided by the preamplifier's gain at 1 kHz. The band runs from the clock",
             "  frequency, below which the noise moves both decisions of a half period alike, to 1 GHz, since",
             "  the CMOS part of the decision takes about 1 ns. The decade above 1 GHz would add the share",
             "  given in the table to the noise power.",
             "- The share of that noise that the summing-node current puts on outp (the differential current",
             "  times its transfer to p1-p2) is taken out of it and counted in the ramp part below.",
             "- A decision's timing error is the noise over the ramp slope S of the trimmed run. It enters the",
             "  half periods before and after it, so a period, from one clk rising edge to the next, takes",
             "  three decisions with weights 1, 2 and 1, taken as uncorrelated: sqrt(6) times one decision.",
             "- The ramp part is the noise of the differential current into the summing nodes, integrated on",
             "  the banks over one whole period (both half periods take the same source and sink copies) and",
             "  divided by that current, from 1 kHz to 1 GHz. Slower noise is a frequency offset. Bias noise",
             "  common to the ramp and threshold currents, which cancels in dV/S, is counted in full here.",
             "- The two parts are uncorrelated and add in power.", "",
             "The table gives the figures of each corner.", "",
             "| corner | conditions | code | f (MHz) | S (mV/ns) | comparator noise (uV rms) | above 1 GHz (%) | "
             "per decision (ps) | decisions (ps) | ramp current (uA) | ramp part (ps) | period jitter (ps) | "
             "(ppm of T) | view |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, values in good.items():
        lines.append(f"| {corner} | {CONDITIONS.get(corner, 'own corner')} | {values['code']:.0f} | "
                     f"{values['frequency_mhz']:.4f} | {values['slope_mv_ns']:.4f} | {values['noise_uv']:.0f} | "
                     f"{values['above_band_pct']:.1f} | {values['crossing_ps']:.0f} | {values['decision_ps']:.0f} | "
                     f"{values['ramp_ua']:.3f} | {values['ramp_ps']:.0f} | {values['jitter_ps']:.0f} | "
                     f"{values['jitter_ppm']:.0f} | {view(values['core_wiring_caps'])} |")
    return lines


def idle_section(idle):
    good = {corner: values for corner, values in idle.items() if isinstance(values, dict)}
    falls = " or ".join(sorted({f"{values['en_fall']:g}" for values in good.values()})) or "a set time"
    lines = ["", "## 4 Supply current with en low", "",
             f"Each run starts the oscillator at code 64 at 125 C, lets it run, and drops en at {falls} us",
             "(bench idle). The supply current is averaged from a transient on gear integration over the",
             "window in the table, through which clk and run must stand low, and the means of the window's",
             "two halves must agree within 2%.", "",
             "| corner | process | temperature | supply | current (uA) | window (us) | first half (uA) | "
             "second half (uA) | view |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, values in good.items():
        for vdd, (current, temp, first, second, start, stop) in ((key, value) for key, value in values.items()
                                                                  if isinstance(key, float)):
            lines.append(f"| {corner} | {PROCESS.get(corner, corner)} | {temp:g} C | {vdd:g} V | "
                         f"{current / 1e3:.3f} | {start:g} to {stop:g} | {first / 1e3:.3f} | {second / 1e3:.3f} | "
                         f"{view(values['wiring'])} |")
    return lines


def record(drift, jitter, idle, name):
    lines = ["# Datasheet characteristics", "",
             f"Generated by doc/record_characteristics.py from {name}. Every run simulates the whole",
             "oscillator on transistors, with the view given in each table's last column (estimated wire",
             "loads on the schematic blocks).", ""]
    lines += drift_section(drift) + jitter_section(jitter) + idle_section(idle)
    failures = [(part, corner, values) for part, found in (("drift and duty cycle", drift), ("jitter", jitter),
                                                           ("idle current", idle))
                for corner, values in found.items() if not isinstance(values, dict)]
    lines += ["", "## 5 Failures", ""]
    if failures:
        lines.append("The parts below gave no figure.")
        lines.append("")
        lines += [f"- {part} at {corner}: {error}" for part, corner, error in failures]
    else:
        lines.append("Every part gave its figures at every corner.")
    return "\n".join(lines) + "\n", len(failures)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet characteristics from drift, jitter and idle runs")
    parser.add_argument("output")
    parser.add_argument("name", help="what was run, for the generated line")
    parser.add_argument("--drift", required=True, help="signoff sim --out folder holding bench drift")
    parser.add_argument("--benches", required=True, help="signoff sim --out folder holding jitter and idle")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)
    corners = [corner for corner in options.corners.split(",") if corner]
    if not corners:
        raise SystemExit("record_characteristics: no corner")
    drift = collect_drift(pathlib.Path(options.drift), corners)
    benches = pathlib.Path(options.benches)
    text, failed = record(drift, collect_jitter(benches, corners), collect_idle(benches, corners), options.name)
    pathlib.Path(options.output).write_text(text)
    if failed:
        raise SystemExit(f"record_characteristics: {failed} parts failed; see {options.output}")


if __name__ == "__main__":
    main()
