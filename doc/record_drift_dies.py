# ----------------------------------------------------------------------------
# record_drift_dies.py  drift and split of each mismatch die
# ----------------------------------------------------------------------------
"""Collects the runs of bench drift_dies (or drift_dies_nine) into a table
of every die and a summary line for each corner.

    python3 doc/record_drift_dies.py TABLE.md RUN_NAME [--expect slow=20,tt=10] RUN_FOLDER...

Each RUN_FOLDER is the --out folder of one `signoff sim`, holding
spec/BENCH/CORNER_sample_N/command.log.
"""
import argparse
import math
import pathlib
import re
import statistics

BENCHES = ("drift_dies", "drift_dies_nine")
FIGURES = ("seed", "code", "f_trim_mhz", "drift_pct", "accuracy_pct", "worst_temp_c", "worst_vdd_v",
           "worst_change_pct", "points", "extra_decisions", "dv_s_ns", "t_over_ns", "t_rec_ns",
           "t_over_change_pct", "t_rec_change_pct")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
ERROR = re.compile(r"^drift: (.+)$")
STARTED = re.compile(r"^# die at \w+, seed (\d+)$")
WATCH_PCT = 1.3
LIMIT_PCT = 1.5


class RecordError(ValueError):
    pass


def add_figure(figures, log, name, text):
    """Store one 'name = number' figure of a log; a repeat, a word or an
    infinity fails."""
    if name in figures:
        raise RecordError(f"{log}: {name} printed twice")
    try:
        figures[name] = float(text)
    except ValueError as failure:
        raise RecordError(f"{log}: {name} = {text} is no number") from failure
    if not math.isfinite(figures[name]):
        raise RecordError(f"{log}: {name} = {text} is not finite")


def read_die(log):
    """Figures of one die's command.log, or its error: (figures, error).
    A figure that is no finite number, or one printed twice, fails."""
    if not log.is_file():
        return {}, "no command.log: the bench did not start"
    figures, errors, others, seed = {}, [], [], None
    for line in log.read_text().splitlines():
        line = line.strip()
        started = STARTED.match(line)
        if started:
            seed = float(started.group(1))
        if not line or line.startswith("#"):
            continue
        figure, error = FIGURE.match(line), ERROR.match(line)
        if error:
            errors.append(error.group(1))
        elif figure:
            name, text = figure.groups()
            if name not in FIGURES:
                continue
            add_figure(figures, log, name, text)
        else:
            others.append(line)
    if seed is not None and figures.setdefault("seed", seed) != seed:
        raise RecordError(f"{log}: the die started with seed {seed:.0f} but printed seed = {figures['seed']:.0f}")
    if errors:
        return figures, errors[-1]
    if others:
        return figures, others[-1]
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return figures, "the log ends without " + ", ".join(missing)
    if abs(abs(figures["worst_change_pct"]) - figures["drift_pct"]) > 1e-3:
        raise RecordError(f"{log}: the worst change {figures['worst_change_pct']:+.4f}% is not the drift "
                          f"{figures['drift_pct']:.4f}%")
    return figures, None


def collect(folders):
    """Every die under the run folders: {(corner, sample): (figures, error)}."""
    dies = {}
    for folder in map(pathlib.Path, folders):
        if not (folder / "spec").is_dir():
            raise RecordError(f"{folder}: no spec/ folder of a signoff sim run")
        for bench in BENCHES:
            for run in sorted((folder / "spec" / bench).glob("*_sample_*")):
                match = FOLDER.match(run.name)
                if not match or not run.is_dir():
                    raise RecordError(f"{run}: not a sample's run folder")
                key = (match.group(1), int(match.group(2)))
                if key in dies:
                    raise RecordError(f"{run}: sample {key[1]} at {key[0]} is in two runs")
                dies[key] = read_die(run / "command.log")
    if not dies:
        raise RecordError("no die under " + ", ".join(map(str, folders)))
    return dies


def summary(corner, dies):
    """One sentence on the drift of a corner's dies, failed ones counted."""
    good = [figures for (place, _), (figures, error) in dies.items() if place == corner and error is None]
    failed = sum(1 for (place, _), (_, error) in dies.items() if place == corner and error is not None)
    if not good:
        return f"At {corner} none of {failed} dies gave a drift."
    drifts = sorted(figures["drift_pct"] for figures in good)
    points = " or ".join(sorted({f"{figures['points']:.0f}" for figures in good}))
    over_watch = sum(1 for drift in drifts if drift > WATCH_PCT)
    over_limit = sum(1 for drift in drifts if drift > LIMIT_PCT)
    return (f"At {corner} {len(good)} dies gave a drift at {points} points each and {failed} failed. "
            f"The drift is least {drifts[0]:.3f}%, median {statistics.median(drifts):.3f}% and most "
            f"{drifts[-1]:.3f}%, with {over_watch} of them over {WATCH_PCT}% and {over_limit} over {LIMIT_PCT}%.")


def expected(text):
    counts = {}
    for item in filter(None, (text or "").split(",")):
        corner, _, count = item.partition("=")
        if not corner or not count.isdigit():
            raise RecordError(f"--expect {text}: want CORNER=COUNT pairs")
        counts[corner] = int(count)
    return counts


def table(dies, name, counts=None):
    corners = sorted({corner for corner, _ in dies})
    for corner, count in (counts or {}).items():
        found = sum(1 for place, _ in dies if place == corner)
        if found != count:
            raise RecordError(f"{found} dies at {corner}, expected {count}")
    lines = ["# Drift on mismatch dies",
             "",
             f"Generated by doc/record_drift_dies.py from {name}. Each die is one fixed-seed mismatch",
             "sample, trimmed at 27 C and 1.2 V and then run at the trimmed code over temperature and",
             "supply, at the four extreme points (bench drift_dies of signoff/pintail.toml) or at all nine",
             "(bench drift_dies_nine of signoff/records/drift_dies.toml). The split is that of the trim",
             "point, and its changes are the largest from the trim point, in % of the half period.",
             "",
             "The summary of each corner counts the dies over 1.3% and over the 1.5% limit.",
             ""]
    lines += [f"- {summary(corner, dies)}" for corner in corners]
    lines += ["",
              "The table lists every die, a failed one with its error.",
              "",
              "| corner | sample | seed | code | f_trim (MHz) | drift (%) | accuracy (%) | worst point | "
              "change (%) | dV/S (ns) | t_over (ns) | t_rec (ns) | t_over change (%) | t_rec change (%) | error |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, sample in sorted(dies, key=lambda key: (corners.index(key[0]), key[1])):
        figures, error = dies[(corner, sample)]
        seed = f"{figures['seed']:.0f}" if "seed" in figures else ""
        if error is not None:
            lines.append("| " + " | ".join([corner, str(sample), seed] + [""] * 11 + [error]) + " |")
            continue
        lines.append(f"| {corner} | {sample} | {seed} | {figures['code']:.0f} | {figures['f_trim_mhz']:.4f} | "
                     f"{figures['drift_pct']:.3f} | {figures['accuracy_pct']:.3f} | "
                     f"{figures['worst_temp_c']:g} C, {figures['worst_vdd_v']:g} V | "
                     f"{figures['worst_change_pct']:+.3f} | {figures['dv_s_ns']:.2f} | {figures['t_over_ns']:.2f} | "
                     f"{figures['t_rec_ns']:.2f} | {figures['t_over_change_pct']:+.3f} | "
                     f"{figures['t_rec_change_pct']:+.3f} | |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="drift and split of each mismatch die")
    parser.add_argument("table")
    parser.add_argument("name", help="what was run, for the generated line")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--expect", help="dies expected at each corner, as slow=20,tt=10")
    options = parser.parse_args(arguments)
    try:
        text = table(collect(options.folders), options.name, expected(options.expect))
    except RecordError as error:
        raise SystemExit(f"record_drift_dies: {error}") from error
    pathlib.Path(options.table).write_text(text)


if __name__ == "__main__":
    main()
