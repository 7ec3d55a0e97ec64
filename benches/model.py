# ----------------------------------------------------------------------------
# model.py  real-number model against the transistors
# ----------------------------------------------------------------------------
"""Command bench 'model' of signoff/pintail.toml.

The model's parameters come from the block benches of model_params.py, run
here at the corner's own temperature and supply.  The whole oscillator then
runs on transistors at codes 0, 64 and 127 at the same point, and the model
(model/pc_model.sv, in Icarus) at every code.  err_pct is the largest
difference of the two at those codes.

The block benches also run at 27 C, 1.2 V and at the ends of the
temperature and supply ranges, at the corner's process, which gives each
term's temperature and supply coefficients.  With its 27 C, 1.2 V
parameters and those coefficients the model predicts f at the corner's own
point; drift_err_pct is its largest difference from the same transistor
runs.  The trim search (rtl/pc_search.sv) runs on the model at 27 C and
1.2 V; search_miss is the distance from its code to the model's nearest
code.
"""
import concurrent.futures
import pathlib
import re
import sys

import measure
import model_params
import netlist
import oscillator
import search_tb
import startup

CODES = (0, 64, 127)
TRIM_TEMP, TRIM_VDD = model_params.REFERENCE
WORKERS = 2
# As bench bracket, four edges at a 4 ns largest step, but only the last two
# periods count: at slow, -40 C, 1.08 V the first period after release runs
# 10% long.
EDGES = 4
SETTLED_PERIODS = 2
MAX_STEP_NS = 4.0
# tester window of the trim search
WINDOW_S = 500e-6
TB_SOURCES = ("benches/model_tb.sv", "model/pc_model.sv", "rtl/pc_search.sv")
TB_PARAMETERS = (("I_RAMP", "I_THR", "R_T", "C0", "CP")
                 + tuple(f"C_B{bit}" for bit in range(model_params.BANKS))
                 + ("S_SLOW", "T_D_SLOW", "S_FAST", "T_D_FAST", "T_REC_0", "T_REC_64", "T_REC_127",
                    "G_0", "G_64", "G_127", "DV_LOSS_0", "DV_LOSS_64", "DV_LOSS_127", "T_RUN"))
COEFFICIENTS = tuple(f"{term}_{order}" for term, _, _ in model_params.DRIFT_TERMS
                     for order in ("TC1", "TC2", "VC1", "VC2"))


# ---------------------------------------------------------------- transistors
def transistor_point(corner, code):
    """f (MHz) at the code at the corner's own point, and the time from en
    rising to run (s)."""
    waves = oscillator.run_point(corner, code, edges=EDGES, max_step_ns=MAX_STEP_NS)
    return settled_frequency(waves, corner.vdd), release_time(waves, corner.vdd)


def settled_frequency(waves, vdd):
    """MHz over the last SETTLED_PERIODS clk periods."""
    return measure.frequency_mhz(waves[0], waves[1], vdd / 2, SETTLED_PERIODS)


def release_time(waves, vdd):
    """Time from en rising to run rising, s."""
    return startup.run_rise(waves, vdd) - oscillator.EN_RISE


# ---------------------------------------------------------------- model
def tb_parameters(figures, t_run, coefficients=None):
    """Model parameters (SI units) from the block figures of model_params,
    with the drift coefficients about 27 C, 1.2 V when given."""
    values = dict(figures)
    values["T_RUN"] = t_run
    missing = [name for name in TB_PARAMETERS if name not in values]
    if missing:
        raise measure.MeasureError("model parameters missing: " + ", ".join(missing))
    parameters = {name: values[name] for name in TB_PARAMETERS}
    if coefficients is not None:
        missing = [name for name in COEFFICIENTS if name not in coefficients]
        if missing:
            raise measure.MeasureError("drift coefficients missing: " + ", ".join(missing))
        parameters.update({name: coefficients[name] for name in COEFFICIENTS})
        parameters.update({"T_REF": TRIM_TEMP, "V_REF": TRIM_VDD})
    return parameters


def run_model(folder, parameters, temp, vdd, search):
    """The model at every code and, with search, one trim search on it.
    Returns the parsed output of benches/model_tb.sv."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-Pmodel_tb.{name}={value:.9e}" for name, value in parameters.items()]
    overrides += [f"-Pmodel_tb.TEMP={temp:.6g}", f"-Pmodel_tb.VDD={vdd:.6g}",
                  f"-Pmodel_tb.SEARCH={1 if search else 0}",
                  f"-Pmodel_tb.WINDOW_NS={WINDOW_S * 1e9:.6g}"]
    try:
        returncode, text = search_tb.simulate(folder, defines=overrides, sources=TB_SOURCES,
                                              top="model_tb")
    except search_tb.BenchError as error:
        raise measure.MeasureError(str(error)) from error
    if returncode:
        raise measure.MeasureError(f"vvp exited with {returncode} in {folder}")
    return parse_model_output(text, search)


def parse_model_output(text, search):
    """{'f': {code: MHz for all 128 codes}, 'search': {...}} from the
    bench's lines; anything missing, repeated or unread fails."""
    frequencies = {}
    found = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD info"):
            continue
        if line == "end":
            ended = True
            continue
        if "$finish called" in line:
            continue
        sweep = re.fullmatch(r"f (\d+) = ([0-9.eE+-]+)", line)
        trim = re.fullmatch(r"search (code|count|too_slow|too_fast) = (\d+)", line)
        start = re.fullmatch(r"first 64 = ([0-9.eE+-]+)", line)
        if sweep:
            code = int(sweep.group(1))
            if code in frequencies or code > 127:
                raise measure.MeasureError(f"model output repeats or overruns code {code}")
            try:
                frequencies[code] = float(sweep.group(2))
            except ValueError as error:
                raise measure.MeasureError(f"model output line not understood: {line!r}") from error
        elif start:
            if "first" in found:
                raise measure.MeasureError("model output repeats the first edge")
            found["first"] = float(start.group(1))
        elif trim:
            if trim.group(1) in found:
                raise measure.MeasureError(f"model output repeats the search's {trim.group(1)}")
            found[trim.group(1)] = int(trim.group(2))
        else:
            raise measure.MeasureError(f"model output line not understood: {line!r}")
    if not ended:
        raise measure.MeasureError("model run did not reach its end")
    if sorted(frequencies) != list(range(128)):
        raise measure.MeasureError("model output lacks some codes")
    if any(not 0 < value < 100 for value in frequencies.values()):
        raise measure.MeasureError("model frequency out of range")
    first = found.pop("first", None)
    if first is None:
        raise measure.MeasureError("model output lacks the first edge at code 64")
    if search and sorted(found) != ["code", "count", "too_fast", "too_slow"]:
        raise measure.MeasureError("model output lacks the search result")
    return {"f": frequencies, "search": found, "first_us": first}


# ---------------------------------------------------------------- figures
def error_pct(model, transistors):
    """Largest |model - transistor| / transistor over the codes, in %."""
    if not transistors:
        raise measure.MeasureError("no transistor frequency to compare")
    errors = [abs(model[code] - value) / value * 100 for code, value in transistors.items()]
    return max(errors)


def search_miss(frequencies, found, window=WINDOW_S, target=measure.TARGET_MHZ):
    """Codes between the search's result and the nearest code.  A code whose
    count is within one count of the nearest code's ties with it."""
    nearest = measure.nearest(frequencies, target)
    count = {code: value * 1e6 * window for code, value in frequencies.items()}
    goal = target * 1e6 * window
    if abs(count[found] - goal) <= abs(count[nearest] - goal) + 1:
        return 0, nearest
    return abs(found - nearest), nearest


# ---------------------------------------------------------------- bench
def block_points(corner):
    """{(temp, vdd): full} of the block benches: full at the corner's own
    point and at 27 C, 1.2 V, short at the range ends that are neither."""
    full = {(corner.temp, corner.vdd), (TRIM_TEMP, TRIM_VDD)}
    return {point: point in full for point in full | set(model_params.range_points())}


def main():
    corner = oscillator.Corner()
    own = (corner.temp, corner.vdd)
    trim = (TRIM_TEMP, TRIM_VDD)
    points = block_points(corner)

    # longest first: the full block benches, then the range ends, then the transistors
    order = sorted(points, key=lambda point: not points[point])
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        blocks = {point: pool.submit(model_params.extract, corner, *point, workers=1,
                                     full=points[point]) for point in order}
        runs = {code: pool.submit(transistor_point, corner, code) for code in CODES}
        figures = {point: job.result() for point, job in blocks.items()}
        transistors = {code: run.result() for code, run in runs.items()}

    t_run = max(value[1] for value in transistors.values())
    f_transistor = {code: value[0] for code, value in transistors.items()}
    coefficients = model_params.drift_coefficients(figures)
    at_own = run_model(corner.folder / "model_corner", tb_parameters(figures[own], t_run),
                       corner.temp, corner.vdd, search=own == trim)
    if own == trim:
        at_trim = drifted = at_own
    else:
        at_trim = run_model(corner.folder / "model_trim",
                            tb_parameters(figures[trim], t_run, coefficients),
                            TRIM_TEMP, TRIM_VDD, search=True)
        drifted = run_model(corner.folder / "model_drift",
                            tb_parameters(figures[trim], t_run, coefficients),
                            corner.temp, corner.vdd, search=False)

    for point, values in sorted(figures.items()):
        for name, value in sorted(values.items()):
            print(f"# {point[0]:g} C, {point[1]:g} V: {name} {value:.6g}")
    for name in COEFFICIENTS:
        print(f"# drift about {TRIM_TEMP:g} C, {TRIM_VDD:g} V: {name} {coefficients[name]:.6g}")
    for code in CODES:
        print(f"f{code}_transistor_mhz = {f_transistor[code]:.6f}")
        print(f"f{code}_model_mhz = {at_own['f'][code]:.6f}")
        print(f"f{code}_model_drift_mhz = {drifted['f'][code]:.6f}")
    miss, nearest = search_miss(at_trim["f"], at_trim["search"]["code"])
    found = at_trim["search"]["code"]
    print(f"f0_model_trim_mhz = {at_trim['f'][0]:.6f}")
    print(f"f127_model_trim_mhz = {at_trim['f'][127]:.6f}")
    print(f"f_search_model_mhz = {at_trim['f'][found]:.6f}")
    print(f"t_run_us = {t_run * 1e6:.4f}")
    print(f"t_first_model_us = {at_own['first_us']:.4f}")
    print(f"nearest_code = {nearest}")
    print(f"search_code = {found}")
    print(f"search_flags = {at_trim['search']['too_slow'] + at_trim['search']['too_fast']}")
    print(f"err_pct = {error_pct(at_own['f'], f_transistor):.4f}")
    print(f"drift_err_pct = {error_pct(drifted['f'], f_transistor):.4f}")
    print(f"search_miss = {miss}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, oscillator.spice.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
