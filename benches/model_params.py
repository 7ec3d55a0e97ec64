# ----------------------------------------------------------------------------
# model_params.py  block figures behind the oscillator's half-period model
# ----------------------------------------------------------------------------
"""Block figures for the half-period model

    T/2 = dV/S + 2*t_d + t_rec,   dV = I_thr*R_t,   C(k) = C0 + k*Cu + Cp

Each bench runs on the cells of $SIGNOFF_NETLIST at a given temperature and
supply, in a folder of its own under the corner's folder.

t_rec comes from the integrator wired as in pc_top, with the latch's run, sb
and rb inputs driven by the bench instead of the comparator, so that the
reversals come every H.  The run starts from the common-mode levels of the
reset operating point, held by .ic, and its first half lasts H/2.  With S
the slope of a line fitted to the last 60% of a ramp and outp(t_k) that
line's value at reversal k (q through vdd/2),

    t_rec = (t_(k+1) - t_k) - |outp(t_(k+1)) - outp(t_k)| / S

the time the integrator loses at each reversal, referred to the reversal
instant.  Run as a command bench, the file prints every figure at the
corner's own temperature and supply.
"""
import concurrent.futures
import copy
import math
import re
import sys

import delay
import measure
import netlist
import oscillator

spice = oscillator.spice

WORKERS = 2
SUM_GUESS = 0.70              # V, summing-node level of the first bias run
CURRENT_RATIO_LIMIT = 0.5     # I_thr/I may differ from 1 by this much before the bias is called broken
STRING_HZ = 10.0
STRING_TOLERANCE = 0.001      # dV against I_thr*R_t
CAP_HZ = 1e6
CAP_CODES = (0, 1, 64, 127)
LOSS_LIMIT = 0.1              # largest out-of-phase share of an AC probe reading
LAG_CODES = (0, 64, 127)
REVERSALS = 5                 # after the first half of H/2: four full halves
MEASURED_HALVES = 2
RAMP_SHARE = 0.6              # the settled slope is fitted over this last share of a ramp
RAMP_SAMPLES = 16
RAMP_GUARD = 1e-9             # the fit stops this long before a reversal
HALF_TOLERANCE = 0.05         # reversal spacing against the H asked for
LAG_GUESS = 6e-9              # t_rec in the half period the lag bench drives
EDGE = 1e-9
TAIL = 20e-9
LAG_STEP_NS = 0.1
LAG_MAX_STEP_NS = 0.5
LEVELS = ("tap_hi", "tap_lo", "vcmo", "vcmi")
LATCH_DRIVES = {"run": "run_drive", "sb": "s_drive", "rb": "r_drive"}


# ---------------------------------------------------------------- reading
def read_figures(output, names):
    """The named 'name = number' lines of an ngspice output, each whole and
    once; a missing, repeated, garbled or non-finite value raises."""
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", output, re.M | re.I)
        if len(lines) != 1:
            raise measure.MeasureError(f"ngspice output holds {len(lines)} lines of {name}, expected one")
        try:
            value = float(lines[0])
        except ValueError as error:
            raise measure.MeasureError(f"ngspice output: {name} ={lines[0]} is not a number") from error
        if not math.isfinite(value):
            raise measure.MeasureError(f"ngspice output: {name} is {value}")
        found[name] = value
    return found


def fixed_cap_size(text, cell="pc_cap", name="xc0"):
    """(w, l) as written on the cap_cmim instance `name` of subcircuit `cell`."""
    for line in netlist.body(text, cell):
        words = line.split()
        if words[0].lower() != name:
            continue
        if "cap_cmim" not in (word.lower() for word in words):
            raise netlist.NetlistError(f"{cell} {name} is not a cap_cmim: {line}")
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise netlist.NetlistError(f"{cell} {name} has no w and l: {line}")
        return sizes["w"], sizes["l"]
    raise netlist.NetlistError(f"{cell} has no {name}")


# ---------------------------------------------------------------- arithmetic
def transcapacitance(frequency, current):
    """C from the current into the held plate for 1 V of AC on the other."""
    if not frequency > 0:
        raise measure.MeasureError("frequency must be positive")
    if not current.imag > 0:
        raise measure.MeasureError(f"current {current:.4g} does not lead the drive: no capacitor")
    if abs(current.real) > LOSS_LIMIT * current.imag:
        raise measure.MeasureError(f"current {current:.4g} is not capacitive: a resistive path")
    return current.imag / (2 * math.pi * frequency)


def array_terms(by_code, fixed):
    """C0, Cu, Cp and the largest residual of the line through C(k)."""
    if 0 not in by_code or len(by_code) < 3:
        raise measure.MeasureError("C(k) needs code 0 and two more codes")
    codes = sorted(by_code)
    slope, _, residual = measure.line_fit(codes, [by_code[code] for code in codes])
    if not slope > 0:
        raise measure.MeasureError("C(k) does not rise with the code")
    return {"c0": fixed, "cu": slope, "cp": by_code[0] - fixed, "residual": residual}


def string_check(dv, current, resistance, tolerance=STRING_TOLERANCE):
    """The share by which dV misses I_thr*R_t; beyond tolerance it raises."""
    if not current > 0 or not resistance > 0:
        raise measure.MeasureError("threshold current and string resistance must be positive")
    error = dv / (current * resistance) - 1
    if abs(error) > tolerance:
        raise measure.MeasureError(f"dV {dv * 1e3:.3f} mV differs from I_thr*R_t "
                                   f"{current * resistance * 1e3:.3f} mV by {error * 100:.2f}%")
    return error


def section_resistance(drop_re, drop_im, returned):
    """Resistance between the taps from the AC drop across them for 1 A
    pushed into tap_hi and out of tap_lo, less the share `returned` (negative)
    that goes round through ithr's source instead of the section."""
    share = 1 + returned
    if not 0.9 < share <= 1:
        raise measure.MeasureError(f"{(1 - share) * 100:.3g}% of the test current bypasses the taps")
    if not drop_re > 0 or abs(drop_im) > LOSS_LIMIT * drop_re:
        raise measure.MeasureError(f"the taps show {drop_re:.4g} {drop_im:+.4g}j ohm, not a resistance")
    return drop_re / share


def delay_at(by_slope, slope):
    """t_d at one slope, linear in the slope through the two measured ones."""
    if len(by_slope) != 2:
        raise measure.MeasureError(f"t_d at {len(by_slope)} slopes, need two")
    (low, d_low), (high, d_high) = sorted(by_slope.items())
    if not 0 < low < high:
        raise measure.MeasureError("the two slopes must be positive and differ")
    return d_low + (d_high - d_low) * (slope - low) / (high - low)


def ramp_line(times, outp, start, stop):
    """Slope of the line fitted to the last RAMP_SHARE of the ramp from start
    to stop, up to RAMP_GUARD before stop, and the line's value at stop."""
    first, last = stop - RAMP_SHARE * (stop - start), stop - RAMP_GUARD
    points = [first + (last - first) * index / (RAMP_SAMPLES - 1) for index in range(RAMP_SAMPLES)]
    slope, intercept, _ = measure.line_fit(points, [measure.value_at(times, outp, point) for point in points])
    return slope, intercept + slope * stop


def recovery(times, outp, q, vdd, half_period, halves=MEASURED_HALVES):
    """t_rec, settled slope S and ramp step, averaged over the rising and
    the falling halves among the last `halves`; outp rises while q is high.

    outp at a reversal is read on the line of the ramp that arrives there.
    The reversal switches kick outp in the new direction from just before q
    crosses vdd/2, and a sample at the crossing would hold part of that kick,
    which the straight ramp before it, the one S*t_d describes, does not."""
    measure.check_record(times, outp, q)
    reversals = measure.edges(times, q, vdd / 2)
    if len(reversals) < halves + 2:
        raise measure.MeasureError(f"{len(reversals)} reversals, need {halves + 2} for {halves} halves")
    used = reversals[-halves - 2:]
    ramps = []
    for (start, sense), (stop, following) in zip(used, used[1:]):
        if following == sense:
            raise measure.MeasureError(f"q {sense}s twice, at {start:.4g} and {stop:.4g} s")
        if abs((stop - start) / half_period - 1) > HALF_TOLERANCE:
            raise measure.MeasureError(f"reversals {(stop - start) * 1e9:.3f} ns apart, "
                                       f"asked {half_period * 1e9:.3f} ns")
        sign = 1.0 if sense == "rise" else -1.0
        fitted, end = ramp_line(times, outp, start, stop)
        if not sign * fitted > 0:
            raise measure.MeasureError(f"outp runs against q in the half from {start:.4g} s")
        ramps.append((start, stop, sign, sign * fitted, end))

    rows = {1.0: [], -1.0: []}
    for (_, _, _, _, arrival), (start, stop, sign, slope, end) in zip(ramps, ramps[1:]):
        step = sign * (end - arrival)
        if not step > 0:
            raise measure.MeasureError(f"outp ends the half from {start:.4g} s where it began")
        rows[sign].append((stop - start - step / slope, slope, step))
    if not rows[1.0] or not rows[-1.0]:
        raise measure.MeasureError("no rising or no falling half among those measured")

    def mean(sign, column):
        return sum(row[column] for row in rows[sign]) / len(rows[sign])

    return tuple((mean(1.0, column) + mean(-1.0, column)) / 2 for column in range(3))


def threshold_step(times, vth, q, vdd, halves=MEASURED_HALVES, lead=measure.THRESHOLD_LEAD):
    """tap_hi - tap_lo as vth stands `lead` before the last halves + 1
    reversals: before q falls it is tap_hi, before q rises tap_lo."""
    measure.check_record(times, vth, q)
    reversals = measure.edges(times, q, vdd / 2)[-halves - 1:]
    levels = {"fall": [], "rise": []}
    for time, sense in reversals:
        levels[sense].append(measure.value_at(times, vth, time - lead))
    if not levels["fall"] or not levels["rise"]:
        raise measure.MeasureError("no reversal of one sense to read vth before")
    step = sum(levels["fall"]) / len(levels["fall"]) - sum(levels["rise"]) / len(levels["rise"])
    if not step > 0:
        raise measure.MeasureError(f"vth stands {-step * 1e3:.3f} mV higher before q rises "
                                   "than before it falls")
    return step


# ---------------------------------------------------------------- bias deck
def bias_lines(corner, temp, vdd, title, sum_level=SUM_GUESS):
    """pc_vi as in pc_top, its other outputs loaded as in the decision-path
    bench; isrc through pc_rev's conducting gate (q = 1) into summing nodes
    held at sum_level through 100 ohm, ithr through an ammeter into pc_thr."""
    lines = [title, corner.header_at(temp, vdd), f".include {corner.netlist_path}",
             "vsup vdd 0 {vdd}",
             f"ven enx 0 {vdd:g}",
             "ren enx en 1k",
             "vrefs vrx 0 0.3",
             "rref vrx vref 10k",
             "* bias",
             "xvi vdd 0 en vref vi_gate vi_gate isrc iasrc ithr_out iota icmp isnk iserv run igm pc_vi"]
    lines += delay.bias_loads()
    lines += ["xcmp vdd 0 en vcmo vth icmp up dn pc_cmp",
              "* ramp copy: the summing nodes held at their level through 100 ohm, as by the OTA",
              "xrev vdd 0 vdd 0 vdd isrc snk iasrc asnk sp sn ox ox pc_rev",
              f"vsum sumx 0 {sum_level:.5f}",
              "xrsum sumx sumr 0 rppd w=20u l=7.7u b=0",
              "vsp sp sumr 0",
              "vsn sn sumr 0"]
    lines += delay.unit_chain("snk", delay.SINK_UNITS) + delay.unit_chain("asnk", delay.OUTPUT_SINK_UNITS)
    lines += ["* threshold copy",
              "vithr ithr_out ithr 0",
              "xthr vdd 0 ithr vdd 0 vth vcmo vcmi pc_thr",
              f".nodeset v(run)={vdd:g}"]
    return lines


def op_lines():
    lines = ["op", "let i_ramp = i(vsp)", "let i_thr = i(vithr)", "let run_level = v(run)"]
    lines += [f"let {name} = v({'xthr.' if name.startswith('tap') else ''}{name})" for name in LEVELS]
    return lines + ["print i_ramp i_thr run_level " + " ".join(LEVELS)]


def read_levels(output, vdd, point):
    values = read_figures(output, ("i_ramp", "i_thr", "run_level") + LEVELS)
    if values["run_level"] < vdd / 2:
        raise measure.MeasureError(f"{point}: run is low at the operating point")
    if not values["i_ramp"] > 0 or not values["i_thr"] > 0:
        raise measure.MeasureError(f"{point}: a bias current runs backwards")
    if abs(values["i_thr"] / values["i_ramp"] - 1) > CURRENT_RATIO_LIMIT:
        raise measure.MeasureError(f"{point}: I_thr {values['i_thr'] * 1e6:.3f} uA against "
                                   f"I {values['i_ramp'] * 1e6:.3f} uA")
    if not values["tap_lo"] < values["vcmo"] < values["tap_hi"] < values["vcmi"]:
        raise measure.MeasureError(f"{point}: string levels out of order")
    return values


def where(temp, vdd):
    return f"{temp:g} C, {vdd:g} V"


def levels(corner, temp, vdd, folder):
    """Operating point of the bias deck: currents and string levels, with the
    summing nodes at SUM_GUESS and then at the vcmi that the first run gives."""
    sum_level = SUM_GUESS
    for run in ("guess", "vcmi"):
        lines = bias_lines(corner, temp, vdd, f"pintail-clock bias currents at {where(temp, vdd)}",
                           sum_level)
        lines += [".control"] + op_lines() + [".endc", ".end"]
        output = spice.run("\n".join(lines) + "\n", folder / run)
        values = read_levels(output, vdd, where(temp, vdd))
        sum_level = values["vcmi"]
    return values


# ---------------------------------------------------------------- 1. currents
def currents(corner, temp, vdd):
    """{'i': I, 'i_thr': I_thr} in A, at the operating point."""
    values = levels(corner, temp, vdd, corner.folder / f"currents_t{temp:g}_v{vdd:g}")
    return {"i": values["i_ramp"], "i_thr": values["i_thr"]}


# ---------------------------------------------------------------- 2. string
def string(corner, temp, vdd):
    """R_t between the taps (small-signal, with the string at its bias),
    dV = tap_hi - tap_lo, I_thr, and the share by which dV misses I_thr*R_t."""
    sum_level = levels(corner, temp, vdd, corner.folder / f"string_t{temp:g}_v{vdd:g}")["vcmi"]
    lines = bias_lines(corner, temp, vdd, f"pintail-clock threshold string at {where(temp, vdd)}",
                       sum_level)
    lines += ["* a test current into tap_hi, out of tap_lo",
              "iprobe xthr.tap_lo xthr.tap_hi dc 0 ac 1",
              ".control"] + op_lines() + [
              f"ac lin 1 {STRING_HZ:g} {STRING_HZ:g}",
              "let tap_re = real(v(xthr.tap_hi) - v(xthr.tap_lo))",
              "let tap_im = imag(v(xthr.tap_hi) - v(xthr.tap_lo))",
              "let up_re = real(i(vithr))",
              "print tap_re tap_im up_re", ".endc", ".end"]
    output = spice.run("\n".join(lines) + "\n", corner.folder / f"string_t{temp:g}_v{vdd:g}")
    values = read_levels(output, vdd, where(temp, vdd))
    probe = read_figures(output, ("tap_re", "tap_im", "up_re"))
    resistance = section_resistance(probe["tap_re"], probe["tap_im"], probe["up_re"])
    dv = values["tap_hi"] - values["tap_lo"]
    error = string_check(dv, values["i_thr"], resistance)
    return {"r_t": resistance, "dv": dv, "i_thr": values["i_thr"], "error": error}


# ---------------------------------------------------------------- 3. array
def code_pins(code, tag):
    """The oscillator's code sources on pins of their own, t0_TAG to t6_TAG."""
    return [re.sub(r"\b(vt|rt|tx|t)(\d)\b", rf"\g<1>\g<2>_{tag}", line)
            for line in oscillator.code_sources(code)]


def array_deck(corner, temp, vdd, size, levels):
    """One pc_cap per code and the fixed capacitor alone, bots at vcmo with
    1 V of AC, tops at vcmi; each terminal through 100 ohm of rppd."""
    lines = [f"pintail-clock trim array at {where(temp, vdd)}", corner.header_at(temp, vdd),
             f".include {corner.netlist_path}",
             "vsup vdd 0 {vdd}",
             "* bots at vcmo carrying the AC drive, tops at vcmi through ammeters",
             f"vbot botx 0 dc {levels['vcmo']:.5f} ac 1",
             "xrbot botx bot 0 rppd w=20u l=7.7u b=0",
             f"vtopdc topx 0 {levels['vcmi']:.5f}"]
    for code in CAP_CODES:
        lines += code_pins(code, f"c{code}")
        pins = " ".join(f"t{bit}_c{code}" for bit in range(7))
        lines += [f"xrtop{code} topx topr{code} 0 rppd w=20u l=7.7u b=0",
                  f"vtop{code} top{code} topr{code} 0",
                  f"xcap{code} top{code} bot vdd 0 {pins} pc_cap"]
    width, length = size
    lines += ["xrtopfixed topx toprfixed 0 rppd w=20u l=7.7u b=0",
              "vtopfixed topfixed toprfixed 0",
              f"xfixed topfixed bot cap_cmim w={width} l={length}",
              ".control", "op", f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}"]
    names = [f"code{code}" for code in CAP_CODES] + ["fixed"]
    for name in names:
        lines += [f"let {name}_re = real(i(vtop{name.removeprefix('code')}))",
                  f"let {name}_im = imag(i(vtop{name.removeprefix('code')}))"]
    lines += ["print " + " ".join(f"{name}_re {name}_im" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def array(corner, temp, vdd):
    """C(k) at CAP_CODES, C0, Cu, Cp and the largest residual, in F."""
    size = fixed_cap_size(corner.netlist_path.read_text())
    folder = corner.folder / f"array_t{temp:g}_v{vdd:g}"
    text, names = array_deck(corner, temp, vdd, size, levels(corner, temp, vdd, folder))
    output = spice.run(text, folder)
    figures = read_figures(output, [f"{name}_{part}" for name in names for part in ("re", "im")])
    found = {name: transcapacitance(CAP_HZ, complex(figures[f"{name}_re"], figures[f"{name}_im"]))
             for name in names}
    by_code = {code: found[f"code{code}"] for code in CAP_CODES}
    result = array_terms(by_code, found["fixed"])
    result["by_code"] = by_code
    return result


# ---------------------------------------------------------------- 4. decision delay
def decision_delay(corner, temp, vdd, slopes=delay.SLOPES):
    """{slope V/s: t_d}, the mean of the rising and falling decisions of the
    decision-path ramp bench at two slopes, and its decisions beyond one per
    leg."""
    moved = copy.copy(corner)
    moved.folder = corner.folder / "delay"
    _, result, counts = delay.run_point(moved, temp, vdd, slopes)
    by_slope = {}
    for slope in slopes:
        cases = [(slope, direction) for direction in ("rise", "fall")]
        missing = [case for case in cases if case not in result]
        if missing:
            raise measure.MeasureError(f"{where(temp, vdd)}: no {missing[0][1]} decision at "
                                       f"{slope * 1e-6:.2f} mV/ns")
        by_slope[slope] = sum(result[case][0] for case in cases) / 2
    return by_slope, sum(count - 1 for count in counts)


# ---------------------------------------------------------------- 5. integrator lag
def open_top(top_text, cells_text):
    """pc_top's instance lines at the top level, with pc_latch's run, sb and rb
    inputs moved onto the bench nets run_drive, s_drive and r_drive."""
    latch_ports = netlist.subckt_ports(cells_text, "pc_latch")
    missing = [port for port in LATCH_DRIVES if port not in latch_ports]
    if missing:
        raise netlist.NetlistError("pc_latch has no port " + ", ".join(missing))
    body = [line.split() for line in netlist.body(top_text, "pc_top")]
    if not body:
        raise netlist.NetlistError("no pc_top body")
    lines, latches = [], 0
    for words in body:
        nets = [word for word in words[1:] if "=" not in word]
        values = [word for word in words[1:] if "=" in word]
        cell = nets.pop()
        nets = ["0" if net.lower() == "vss" else net for net in nets]
        if cell.lower() == "pc_latch":
            latches += 1
            if len(nets) != len(latch_ports):
                raise netlist.NetlistError(f"pc_latch instance has {len(nets)} nets, "
                                           f"the cell {len(latch_ports)} ports")
            for port, net in LATCH_DRIVES.items():
                nets[latch_ports.index(port)] = net
        lines.append(" ".join([words[0]] + nets + [cell] + values))
    if latches != 1:
        raise netlist.NetlistError(f"pc_top holds {latches} latches, expected one")
    return lines


def reversal_times(half_period):
    """Reversals: the first after H/2, then every H."""
    return [half_period / 2 + index * half_period for index in range(REVERSALS)]


def drive_pwl(half_period, vdd, starts_high):
    """A latch input from the bench: high in alternate halves, 1 ns edges."""
    level = vdd if starts_high else 0.0
    points = [(0.0, level)]
    for time in reversal_times(half_period):
        points.append((time, level))
        level = vdd - level
        points.append((time + EDGE, level))
    return oscillator.pwl(points)


def lag_deck(corner, temp, vdd, code, half_period, held=None):
    """The integrator as in pc_top, reversed by the bench.  Without held it
    is the reset operating point (run low at the latch); with held, the
    released transient from those node levels."""
    lines = [f"pintail-clock integrator lag, code {code}, H {half_period * 1e9:.2f} ns",
             corner.header_at(temp, vdd), f".include {corner.netlist_path}",
             "vsup vdd 0 {vdd}",
             f"ven enx 0 {vdd:g}",
             "ren enx en 1k",
             "xwen en 0 cparasitic c=50f",
             "vrefs vrx 0 0.3",
             "rref vrx vref 10k",
             "xcref vref 0 cap_cmim w=25.8u l=25.8u"]
    lines += oscillator.code_sources(code)
    lines += [f"xload clk 0 cap_cmim w={oscillator.CLOCK_LOAD_UM}u l={oscillator.CLOCK_LOAD_UM}u",
              "* pc_top, the comparator outputs left to their wire loads"]
    top = (oscillator.ROOT / "ip" / "pc_top.spice").read_text()
    lines += open_top(top, corner.netlist_path.read_text())
    released = held is not None
    lines += ["* the latch driven by the bench: sb low sets q, rb low clears it",
              f"vrundrive runx 0 {vdd if released else 0:g}",
              "rrundrive runx run_drive 1k",
              "vsdrive sx 0 " + (drive_pwl(half_period, vdd, False) if released else "0"),
              "rsdrive sx s_drive 1k",
              "vrdrive rx 0 " + (drive_pwl(half_period, vdd, True) if released else f"{vdd:g}"),
              "rrdrive rx r_drive 1k",
              f".nodeset v(ena)={vdd:g} v(run)={vdd:g} v(q)={vdd:g} v(qb)=0 "
              f"v(runr)={vdd if released else 0:g}"]
    if not released:
        lines += [".control", "op",
                  "let sum_level = (v(sp) + v(sn)) / 2",
                  "let out_level = (v(outp) + v(outn)) / 2",
                  "let runr_level = v(runr)",
                  "print sum_level out_level runr_level", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    stop = reversal_times(half_period)[-1] + TAIL
    lines += [".ic " + " ".join(f"v({net})={level:.5f}" for net, level in held.items()),
              ".save v(outp) v(q) v(vth)",
              f".tran {LAG_STEP_NS}n {stop * 1e9:.1f}n 0 {LAG_MAX_STEP_NS}n",
              ".control", "run", "wrdata lag.txt v(outp) v(q) v(vth)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reset_levels(output, vdd):
    """The summing nodes and outputs at their common-mode levels in reset."""
    values = read_figures(output, ("sum_level", "out_level", "runr_level"))
    if values["runr_level"] > vdd / 2:
        raise measure.MeasureError("the reversal switches are not in reset at the operating point")
    if not 0 < values["out_level"] < values["sum_level"] < vdd:
        raise measure.MeasureError(f"reset levels out of order: outputs {values['out_level']:.4f} V, "
                                   f"summing nodes {values['sum_level']:.4f} V")
    return {"outp": values["out_level"], "outn": values["out_level"],
            "sp": values["sum_level"], "sn": values["sum_level"]}


def run_lag(corner, temp, vdd, code, half_period):
    """The reset operating point, then the released transient from it, run
    again with the other integration method if ngspice gives up on a step."""
    folder = corner.folder / f"lag_t{temp:g}_v{vdd:g}" / f"code{code}"
    output = spice.run(lag_deck(corner, temp, vdd, code, half_period), folder / "reset")
    held = reset_levels(output, vdd)
    text = lag_deck(corner, temp, vdd, code, half_period, held)
    swapped, _ = oscillator.other_method(text)
    for attempt, deck_text in enumerate((text, swapped)):
        try:
            spice.run(deck_text, folder)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == 1:
                raise
    times, outp, q, vth = measure.read_columns(folder / "lag.txt", 3)
    return recovery(times, outp, q, vdd, half_period) + (threshold_step(times, vth, q, vdd),)


def integrator_lag(corner, temp, vdd, half_periods, workers=WORKERS):
    """{code: (t_rec, S, ramp step, vth step)} for half_periods {code: H}."""
    codes = sorted(half_periods)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        found = pool.map(lambda code: run_lag(corner, temp, vdd, code, half_periods[code]), codes)
        return dict(zip(codes, found))


# ---------------------------------------------------------------- all figures
def expected_half(dv, current, capacitance, t_d_by_slope):
    """dV/S + 2*t_d + LAG_GUESS at the slope S = I/C: the half period the lag
    bench drives."""
    slope = current / capacitance
    return dv / slope + 2 * delay_at(t_d_by_slope, slope) + LAG_GUESS


def slope_error(current, capacitance, slope):
    """g of the integrator in operation, from S = I/(C*(1 - g))."""
    if not current > 0 or not capacitance > 0 or not slope > 0:
        raise measure.MeasureError("current, capacitance and slope must be positive")
    return 1 - current / (capacitance * slope)


def extract(corner, temp, vdd, workers=WORKERS):
    """Every figure at one temperature and supply, in SI units, by name.
    The decision delay runs at the slopes I/C(0) and I/C(127), the lag bench
    at the half period that the other figures give.  At most `workers`
    ngspice runs go at once."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        bias_job = pool.submit(currents, corner, temp, vdd)
        threshold_job = pool.submit(string, corner, temp, vdd)
        cap_job = pool.submit(array, corner, temp, vdd)
        bias, threshold, cap = bias_job.result(), threshold_job.result(), cap_job.result()

    slopes = tuple(bias["i"] / cap["by_code"][code] for code in (127, 0))
    t_d, extra = decision_delay(corner, temp, vdd, slopes)
    halves = {code: expected_half(threshold["dv"], bias["i"], cap["by_code"][code], t_d)
              for code in LAG_CODES}
    lag = integrator_lag(corner, temp, vdd, halves, workers)

    (slow, t_d_slow), (fast, t_d_fast) = sorted(t_d.items())
    figures = {"I_RAMP": bias["i"], "I_THR": bias["i_thr"],
               "R_T": threshold["r_t"], "DV": threshold["dv"], "DV_ERROR": threshold["error"],
               "C0": cap["c0"], "CU": cap["cu"], "CP": cap["cp"], "C_RESIDUAL": cap["residual"],
               "S_SLOW": slow, "T_D_SLOW": t_d_slow, "S_FAST": fast, "T_D_FAST": t_d_fast,
               "EXTRA_DECISIONS": extra}
    for code, value in cap["by_code"].items():
        figures[f"C_{code}"] = value
    for code, (t_rec, slope, step, switched) in lag.items():
        figures.update({f"T_REC_{code}": t_rec, f"S_{code}": slope, f"STEP_{code}": step,
                        f"DV_SWITCHED_{code}": switched, f"H_{code}": halves[code],
                        f"G_{code}": slope_error(bias["i"], cap["by_code"][code], slope)})
    return figures


# ---------------------------------------------------------------- command bench
# printed name, figure, scale, format
PRINTED = (
    ("I_ua",          "I_RAMP",     1e6,  ".5f"),
    ("I_thr_ua",      "I_THR",      1e6,  ".5f"),
    ("R_t_kohm",      "R_T",        1e-3, ".5f"),
    ("dV_mv",         "DV",         1e3,  ".5f"),
    ("dV_error_pct",  "DV_ERROR",   1e2,  ".5f"),
    ("C0_pf",         "C0",         1e12, ".5f"),
    ("Cu_ff",         "CU",         1e15, ".5f"),
    ("Cp_pf",         "CP",         1e12, ".6g"),
    ("C_residual_ff", "C_RESIDUAL", 1e15, ".6g"),
    ("t_d_slow_ns",   "T_D_SLOW",   1e9,  ".5f"),
    ("t_d_fast_ns",   "T_D_FAST",   1e9,  ".5f"),
)
PRINTED_BY_CODE = (
    ("t_rec_code{}_ns",       "T_REC_{}",       1e9,  ".5f"),
    ("slope_code{}_mv_ns",    "S_{}",           1e-6, ".5f"),
    ("dV_switched_code{}_mv", "DV_SWITCHED_{}", 1e3,  ".5f"),
    ("half_code{}_ns",        "H_{}",           1e9,  ".4f"),
    ("slope_error_code{}_pct", "G_{}",           1e2,  ".4f"),
)


def main():
    corner = oscillator.Corner()
    figures = extract(corner, corner.temp, corner.vdd)

    print(f"# {where(corner.temp, corner.vdd)}: C(k) "
          + ", ".join(f"{code} {figures[f'C_{code}'] * 1e12:.5f} pF" for code in CAP_CODES))
    print(f"# decisions beyond one per ramp leg: {figures['EXTRA_DECISIONS']}")
    for code in LAG_CODES:
        ideal = figures["I_RAMP"] / figures[f"C_{code}"]
        print(f"# code {code}: ramp step {figures[f'STEP_{code}'] * 1e3:.3f} mV, "
              f"S {(figures[f'S_{code}'] / ideal - 1) * 100:+.2f}% from I/C(k)")
    for name, key, scale, form in PRINTED:
        print(f"{name} = {figures[key] * scale:{form}}")
    for name, key, scale, form in PRINTED_BY_CODE:
        for code in LAG_CODES:
            print(f"{name.format(code)} = {figures[key.format(code)] * scale:{form}}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, spice.SimulationError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
