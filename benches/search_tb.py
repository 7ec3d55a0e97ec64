# ----------------------------------------------------------------------------
# search_tb.py  trim search bench on the oscillator model
# ----------------------------------------------------------------------------
"""Command bench 'search_tb': tb/pc_search_tb.sv on rtl/pc_search.sv and the
model under Icarus, compiled and run in $SIGNOFF_DIR. Prints failures, cases
and unknown_outputs."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("model/pc_model.sv", "rtl/pc_search.sv", "tb/pc_search_tb.sv")
TOP = "pc_search_tb"
FIGURES = ("failures", "cases", "unknown_outputs")

# 128 codes on target, 127 midpoints a count either side, 4 out of range,
# one search started inside a window, and the reset case
CASES = 128 + 2 * 127 + 4 + 1 + 1


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- log
def parse_summary(text):
    """The summary figures of a bench log, {name: int}; each exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        values[name] = int(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"log has no {', '.join(missing)} line")
    return values


def check_summary(values, text, least_cases=CASES):
    """Holds the figures against the log's own failure lines and the case count."""
    if values["cases"] < least_cases:
        raise BenchError(f"{values['cases']} cases ran, expected {least_cases}")
    if values["failures"] > values["cases"]:
        raise BenchError(f"{values['failures']} failures in {values['cases']} cases")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != values["failures"]:
        raise BenchError(f"{listed} failure lines against failures = {values['failures']}")
    return values


def figures(returncode, text, least_cases=CASES):
    """The bench's figures from one simulation's exit status and log."""
    if returncode != 0:
        raise BenchError(f"simulation exited with {returncode}")
    return check_summary(parse_summary(text), text, least_cases)


# ---------------------------------------------------------------- run
def simulate(folder, defines=(), plusargs=(), sources=SOURCES, top=TOP):
    """Compiles and runs the bench top in folder; returns (exit status, log
    text).  The binary and the log are named after top."""
    binary = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(binary), *defines,
                       *(str(ROOT / source) for source in sources)]
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    return ran.returncode, ran.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    returncode, text = simulate(pathlib.Path(folder))
    values = figures(returncode, text)
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"search_tb: {error}", file=sys.stderr)
        sys.exit(1)
