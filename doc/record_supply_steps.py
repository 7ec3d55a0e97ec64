# ----------------------------------------------------------------------------
# record_supply_steps.py  clk phases after supply steps, by corner
# ----------------------------------------------------------------------------
"""Collects the runs of bench supply_steps into doc/records/supply_steps.md.

    python3 doc/record_supply_steps.py TABLE.md RUN_NAME RUN_FOLDER [--corners tt,slow,fast]

RUN_FOLDER is the --out folder of one `signoff sim`, holding
spec/supply_steps/CORNER/command.log.
"""
import argparse
import math
import pathlib
import re

import record_drift_dies

BENCH = "supply_steps"
CORNERS = ("tt", "slow", "fast")
STEPS = [(1.2, 1.08), (1.08, 1.2), (1.2, 1.32), (1.32, 1.2), (1.08, 1.32), (1.32, 1.08)]
RAMPS_NS = (100, 1000)
FIGURES = ("clk_ns", "clk_pct", "q_ns", "q_pct", "half_ns", "half_other_ns", "runts_clk", "runts_q",
           "extra_decisions", "settle_us", "edge_offset_ns")
CORNER_FIGURES = ("code", "f_trim_mhz", "core_wiring_caps")
RUNT_PCT = 40

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILED = re.compile(r"^# failed (s\d+_\d+_\d+ns): (.+)$")
ERROR = re.compile(r"^supply_steps: (.+)$")


class RecordError(ValueError):
    pass


def prefix(start, end, ramp_ns):
    return f"s{round(start * 100)}_{round(end * 100)}_{ramp_ns}ns"


# ---------------------------------------------------------------- reading
def read_log(log):
    """(figures, {step prefix: error}, bench error or None) of one corner's
    command.log.  A figure that is no finite number, or one printed twice,
    fails."""
    log = pathlib.Path(log)
    if not log.is_file():
        return {}, {}, "no command.log: the bench did not start"
    figures, failed, errors, others = {}, {}, [], []
    for line in log.read_text().splitlines():
        line = line.strip()
        step, error, figure = FAILED.match(line), ERROR.match(line), FIGURE.match(line)
        if step:
            failed[step.group(1)] = step.group(2)
        elif not line or line.startswith("#"):
            continue
        elif error:
            errors.append(error.group(1))
        elif figure:
            name, text = figure.groups()
            try:
                record_drift_dies.add_figure(figures, log, name, text)
            except record_drift_dies.RecordError as failure:
                raise RecordError(str(failure)) from failure
        else:
            others.append(line)
    if errors:
        return figures, failed, errors[-1]
    if others:
        return figures, failed, others[-1]
    return figures, failed, None


def corner_steps(figures, failed, error):
    """{(start, end, ramp_ns): (step figures, None) or (None, error)} for
    every step of the bench; a step missing from the log takes the bench's
    error, or says that it is missing."""
    rows = {}
    for start, end in STEPS:
        for ramp in RAMPS_NS:
            key = prefix(start, end, ramp)
            found = {name: figures[f"{key}_{name}"] for name in FIGURES if f"{key}_{name}" in figures}
            if key in failed:
                rows[(start, end, ramp)] = (None, failed[key])
            elif len(found) == len(FIGURES):
                rows[(start, end, ramp)] = (found, None)
            elif found:
                missing = ", ".join(name for name in FIGURES if name not in found)
                raise RecordError(f"step {key} lacks {missing}")
            else:
                rows[(start, end, ramp)] = (None, error or "not in the log")
    return rows


def collect(folder, corners=CORNERS):
    """{corner: (corner figures, step rows, bench error or None)}."""
    folder = pathlib.Path(folder)
    if not (folder / "spec").is_dir():
        raise RecordError(f"{folder}: no spec/ folder of a signoff sim run")
    found = {}
    for corner in corners:
        figures, failed, error = read_log(folder / "spec" / BENCH / corner / "command.log")
        found[corner] = ({name: figures[name] for name in CORNER_FIGURES if name in figures},
                         corner_steps(figures, failed, error), error)
    return found


# ---------------------------------------------------------------- writing
def view(figures):
    if "core_wiring_caps" not in figures:
        return "view unknown"
    if figures["core_wiring_caps"] > 0:
        return "pc_ota extracted, other blocks schematics"
    return "every block a schematic"


def summary(corner, figures, rows, error):
    """One sentence or two on a corner: its code, worst phase, runts and failures."""
    good = [found for found, _ in rows.values() if found is not None]
    failed = len(rows) - len(good)
    if "code" not in figures:
        return f"At {corner} the trim gave no code ({error or 'no figures'}), and all {failed} steps failed."
    head = f"At {corner} the trimmed code is {figures['code']:.0f} ({figures['f_trim_mhz']:.4f} MHz, {view(figures)})."
    if not good:
        return f"{head} All {failed} steps failed."
    share = min(min(found["clk_pct"], found["q_pct"]) for found in good)
    runts = sum(found["runts_clk"] + found["runts_q"] for found in good)
    extra = sum(found["extra_decisions"] for found in good)
    settle = max(found["settle_us"] for found in good)
    failures = "No step failed." if not failed else f"{failed} of {len(rows)} steps failed."
    return (f"{head} Over {len(good)} steps the shortest phase is {share:.1f}% of the reference half period, "
            f"with {runts:.0f} runts and {extra:.0f} extra decisions, and the frequency settles within "
            f"{settle:.2f} us. {failures}")


def reference_note(found):
    """Whether the half period at the lower supply was the longer one in
    every step that gave figures, in a sentence."""
    rows = [(corner, key, step) for corner, (_, steps, _) in found.items()
            for key, (step, _) in steps.items() if step is not None]
    if not rows:
        return "No step gave figures, so the two half periods were not compared."
    shorter = [f"{corner} {key[0]:g} to {key[1]:g} V" for corner, key, step in rows
               if step["half_ns"] < step["half_other_ns"]]
    if not shorter:
        return ("In every step that gave figures it is the longer of the two, because the frequency rises "
                "with supply, and so the stricter reference.")
    return "It is the shorter of the two in " + ", ".join(shorter) + "."


def agreement(found):
    """How far apart the reference half periods read at one corner and supply
    lie, on the two sides of the steps, in a sentence."""
    groups = {}
    for corner, (_, steps, _) in found.items():
        for key, (step, _) in steps.items():
            if step is not None:
                groups.setdefault((corner, min(key[:2])), []).append(step["half_ns"])
    spreads = {group: (max(values) / min(values) - 1) * 100 for group, values in groups.items() if len(values) > 1}
    if not spreads:
        return "No supply has two readings of its half period to compare."
    corner, supply = max(sorted(spreads), key=lambda group: spreads[group])
    return (f"The half period at one corner and supply is read in several steps, before or after the ramp, "
            f"and those readings agree within {spreads[(corner, supply)]:.2f}% (the widest at {corner}, {supply:g} V).")


def step_row(corner, key, found, error):
    start, end, ramp = key
    cells = [corner, f"{start:g} to {end:g}", f"{ramp:g} ns"]
    if found is None:
        return "| " + " | ".join(cells + [""] * 7 + [error.replace("|", "/")]) + " |"
    runts = f"{found['runts_clk']:.0f}, {found['runts_q']:.0f}"
    cells += [f"{found['clk_ns']:.2f}", f"{found['clk_pct']:.1f}", f"{found['q_ns']:.2f}", f"{found['q_pct']:.1f}",
              f"{found['half_ns']:.2f} at {min(start, end):g} V",
              f"**{runts}**" if found["runts_clk"] + found["runts_q"] else runts, f"{found['extra_decisions']:.0f}",
              f"{found['settle_us']:.3f}", ""]
    return "| " + " | ".join(cells) + " |"


def table(found, name):
    lines = ["# Supply-step response",
             "",
             f"Generated by doc/record_supply_steps.py from {name} (bench supply_steps of",
             "signoff/records/supply_steps.toml, signoff sim with no mismatch samples). Each corner is",
             "trimmed at 27 C and 1.2 V at its own process, as bench drift does it, and then run at its own",
             "temperature at the trimmed code. The supply moves between 1.08, 1.2 and 1.32 V as one",
             "linear ramp of its voltage source, in 100 ns or in 1 us, starting in the middle of the clk",
             "high phase after the 8th rising edge. en and the code pins are driven at the supply's level",
             "through their 1 kohm, and vref stays at 0.30 V.",
             "",
             "## 1 Method",
             "",
             "Edges are taken where clk or the latch node q crosses half the supply as it stands at that",
             "moment. Every phase from the one in progress at the start of the ramp to the end of the run",
             "is set against the settled half period at the lower of the two supplies. It is read over the",
             "six phases before the ramp when the supply rises, and over the last three periods of the run",
             "when it falls. " + reference_note(found),
             "",
             f"A phase under {RUNT_PCT}% of that half period is a runt. Extra decisions are q edges beyond",
             "two in each outp period, counted from the period in progress at the ramp. The settling time",
             "runs from the start of the ramp to the end of the last period whose frequency lies more than",
             "0.1% from the mean of the last three periods.",
             "",
             "## 2 Results",
             "",
             "The summary of each corner is given below."]
    lines += [""] + [f"- {summary(corner, *found[corner])}" for corner in found] + ["", agreement(found)]
    lines += ["",
              "The table lists every step at every corner, a failed one with its error. Runts are counted",
              "on clk and on q, in bold when there are any.",
              "",
              "| corner | supply (V) | ramp | shortest clk phase (ns) | (%) | shortest q phase (ns) | (%) | "
              "reference half period (ns) | runts (clk, q) | extra decisions | settling (us) | error |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, (_, rows, _) in found.items():
        lines += [step_row(corner, key, *rows[key]) for key in rows]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="clk phases after supply steps, by corner")
    parser.add_argument("table")
    parser.add_argument("name", help="what was run, for the generated line")
    parser.add_argument("folder")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners expected, as tt,slow,fast")
    options = parser.parse_args(arguments)
    corners = [corner for corner in options.corners.split(",") if corner]
    try:
        if not corners:
            raise RecordError("no corner to record")
        text = table(collect(options.folder, corners), options.name)
    except RecordError as error:
        raise SystemExit(f"record_supply_steps: {error}") from error
    pathlib.Path(options.table).write_text(text)


if __name__ == "__main__":
    main()
