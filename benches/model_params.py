# ----------------------------------------------------------------------------
# model_params.py  block figures behind the oscillator's half-period model
# ----------------------------------------------------------------------------
"""Block figures for the half-period model

    T/2 = dV/S + 2*t_d + t_rec,   dV = I_thr*R_t*(1 - l),   S = I/(C(k)*(1 - g))
    C(k) = C0 + Cp + sum of the banks C_Bi whose bit i is set in k

Each bench runs on the cells of $SIGNOFF_NETLIST at a given temperature and
supply, in a folder of its own under the corner's folder.  Run at 27 C, 1.2 V
and at the ends of the temperature and supply ranges, the figures give each
term's temperature and supply coefficients (drift_coefficients).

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
import cmath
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
BANKS = 7
BANK_CODES = tuple(1 << bit for bit in range(BANKS))
FULL_CODE = (1 << BANKS) - 1
CAP_CODES = (0,) + BANK_CODES + (FULL_CODE,)
SUM_TOLERANCE = 0.5           # C(127) against the bank sum, in shares of the smallest bank
CP_LIMIT = 0.1                # C(0) against the fixed capacitor alone, before the array is called broken
DRIVE_LIMIT = 0.1             # the bottom plates' AC may differ from the 1 V drive by this much
LOSS_LIMIT = 0.1              # largest out-of-phase share of an AC probe reading
LAG_CODES = (0, 64, 127)
END_LAG_CODES = (0, 127)      # at the range ends; code 64 is interpolated
MID_CODE = 64                 # the one slope of the decision delay at the range ends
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

# drift about the trim point
REFERENCE = (27.0, 1.2)
TEMP_ENDS = (-40.0, 125.0)
SUPPLY_ENDS = (1.08, 1.32)
# model term, the figure it is fitted to, and whether its change is relative
# to its value or added to it (the shares g and l)
DRIFT_TERMS = (
    ("R_T",         "R_T",         True),
    ("C",           "C_127",       True),
    ("I_RAMP",      "I_RAMP",      True),
    ("I_THR",       "I_THR",       True),
    ("T_D",         "T_D_MID",     True),
    ("T_REC_0",     "T_REC_0",     True),
    ("T_REC_127",   "T_REC_127",   True),
    ("G_0",         "G_0",         False),
    ("G_127",       "G_127",       False),
    ("DV_LOSS_0",   "DV_LOSS_0",   False),
    ("DV_LOSS_127", "DV_LOSS_127", False),
)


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


def bottom_drive(drive):
    """The AC on the shared bottom plates.  Through its 100 ohm the array's
    50 pF pulls it about 2 deg behind the drive, which takes 0.1% off the
    in-phase part; each current is referred to it, so that no reading
    hangs on how many codes share the node."""
    if abs(drive - 1) > DRIVE_LIMIT:
        raise measure.MeasureError(f"bottom plates see {abs(drive):.4f} V at {math.degrees(cmath.phase(drive)):.2f} "
                                   "deg for 1 V of drive")
    return drive


def bank_terms(by_code, fixed, tolerance=SUM_TOLERANCE):
    """C0, Cp, the bank capacitances C_Bi = C(2^i) - C(0), and the share of
    the smallest bank by which C(127) misses C(0) plus every bank."""
    missing = [code for code in CAP_CODES if code not in by_code]
    if missing:
        raise measure.MeasureError("C(k) lacks code " + ", ".join(str(code) for code in missing))
    values = [by_code[code] for code in CAP_CODES] + [fixed]
    if any(not math.isfinite(value) for value in values):
        raise measure.MeasureError("C(k) holds a value that is not finite")
    # Cp is a few aF either side of zero: the switches at code 0 add about nothing
    if not fixed > 0 or abs(by_code[0] / fixed - 1) > CP_LIMIT:
        raise measure.MeasureError(f"fixed capacitor {fixed * 1e12:.4g} pF against C(0) "
                                   f"{by_code[0] * 1e12:.4g} pF")
    banks = [by_code[code] - by_code[0] for code in BANK_CODES]
    for bit, bank in enumerate(banks):
        if not bank > 0:
            raise measure.MeasureError(f"bank {bit} adds {bank * 1e15:.3g} fF: the array does not "
                                       "rise with its bit")
    error = (by_code[FULL_CODE] - by_code[0] - sum(banks)) / min(banks)
    if abs(error) > tolerance:
        raise measure.MeasureError(f"C({FULL_CODE}) misses the bank sum by {error:.2f} of the "
                                   "smallest bank")
    return {"c0": fixed, "cp": by_code[0] - fixed, "banks": banks, "sum_error": error}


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
    """The operating point of the bias deck at its vcmi, with I and I_thr
    in A as 'i' and 'i_thr'; the string and the array take their levels
    from it."""
    values = levels(corner, temp, vdd, corner.folder / f"currents_t{temp:g}_v{vdd:g}")
    return dict(values, i=values["i_ramp"])


# ---------------------------------------------------------------- 2. string
def string(corner, temp, vdd, sum_level):
    """R_t between the taps (small-signal, with the string at its bias and
    the summing nodes at sum_level), dV = tap_hi - tap_lo, I_thr, and the
    share by which dV misses I_thr*R_t."""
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
    lines += ["let bot_re = real(v(bot))", "let bot_im = imag(v(bot))",
              "print " + " ".join(f"{name}_re {name}_im" for name in names) + " bot_re bot_im",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def array(corner, temp, vdd, levels):
    """C(k) at CAP_CODES, C0, Cp and the banks, in F, with the plates at the
    vcmo and vcmi of levels."""
    size = fixed_cap_size(corner.netlist_path.read_text())
    folder = corner.folder / f"array_t{temp:g}_v{vdd:g}"
    text, names = array_deck(corner, temp, vdd, size, levels)
    output = spice.run(text, folder)
    figures = read_figures(output, [f"{name}_{part}" for name in names + ["bot"] for part in ("re", "im")])
    drive = bottom_drive(complex(figures["bot_re"], figures["bot_im"]))
    found = {name: transcapacitance(CAP_HZ, complex(figures[f"{name}_re"], figures[f"{name}_im"]) / drive)
             for name in names}
    by_code = {code: found[f"code{code}"] for code in CAP_CODES}
    result = bank_terms(by_code, found["fixed"])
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
    again with the other integration method if ngspice gives up on a step.

    Each code starts from its own reset levels.  At ff, 125 C the summing
    nodes sit 2.2 mV apart at codes 0 and 127, and the slope measured from
    the other code's levels moves by 0.3%."""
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
    bench drives.  t_d measured at one slope alone stands for every slope."""
    slope = current / capacitance
    if len(t_d_by_slope) == 1:
        t_d = next(iter(t_d_by_slope.values()))
    else:
        t_d = delay_at(t_d_by_slope, slope)
    return dv / slope + 2 * t_d + LAG_GUESS


def slope_error(current, capacitance, slope):
    """g of the integrator in operation, from S = I/(C*(1 - g))."""
    if not current > 0 or not capacitance > 0 or not slope > 0:
        raise measure.MeasureError("current, capacitance and slope must be positive")
    return 1 - current / (capacitance * slope)


def threshold_loss(step, current, resistance):
    """l: the share by which the switched threshold step falls short of
    I_thr*R_t."""
    if not step > 0 or not current > 0 or not resistance > 0:
        raise measure.MeasureError("threshold step, current and resistance must be positive")
    return 1 - step / (current * resistance)


def extract(corner, temp, vdd, workers=WORKERS, full=True):
    """Every figure at one temperature and supply, in SI units, by name.
    The decision delay runs at the slopes I/C(0) and I/C(127), the lag bench
    at codes 0, 64 and 127, each at the half period that the other figures
    give.  Short of full, as at the range ends, the decision delay runs at
    I/C(64) alone and the lag bench at codes 0 and 127: enough for the drift
    coefficients.  At most `workers` ngspice runs go at once."""
    bias = currents(corner, temp, vdd)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        threshold_job = pool.submit(string, corner, temp, vdd, bias["vcmi"])
        cap_job = pool.submit(array, corner, temp, vdd, bias)
        threshold, cap = threshold_job.result(), cap_job.result()

    delay_codes = (FULL_CODE, 0) if full else (MID_CODE,)
    lag_codes = LAG_CODES if full else END_LAG_CODES
    slopes = tuple(bias["i"] / cap["by_code"][code] for code in delay_codes)
    t_d, extra = decision_delay(corner, temp, vdd, slopes)
    halves = {code: expected_half(threshold["dv"], bias["i"], cap["by_code"][code], t_d)
              for code in lag_codes}
    lag = integrator_lag(corner, temp, vdd, halves, workers)

    figures = {"I_RAMP": bias["i"], "I_THR": bias["i_thr"],
               "R_T": threshold["r_t"], "DV": threshold["dv"], "DV_ERROR": threshold["error"],
               "C0": cap["c0"], "CP": cap["cp"], "C_SUM_ERROR": cap["sum_error"],
               "EXTRA_DECISIONS": extra}
    middle = bias["i"] / cap["by_code"][MID_CODE]
    if full:
        (slow, t_d_slow), (fast, t_d_fast) = sorted(t_d.items())
        figures.update({"S_SLOW": slow, "T_D_SLOW": t_d_slow, "S_FAST": fast, "T_D_FAST": t_d_fast,
                        "T_D_MID": delay_at(t_d, middle)})
    else:
        figures["T_D_MID"] = next(iter(t_d.values()))
    for bit, value in enumerate(cap["banks"]):
        figures[f"C_B{bit}"] = value
    for code, value in cap["by_code"].items():
        figures[f"C_{code}"] = value
    for code, (t_rec, slope, step, switched) in lag.items():
        figures.update({f"T_REC_{code}": t_rec, f"S_{code}": slope, f"STEP_{code}": step,
                        f"DV_SWITCHED_{code}": switched, f"H_{code}": halves[code],
                        f"G_{code}": slope_error(bias["i"], cap["by_code"][code], slope),
                        f"DV_LOSS_{code}": threshold_loss(switched, bias["i_thr"], threshold["r_t"])})
    return figures


# ---------------------------------------------------------------- drift coefficients
def range_points(reference=REFERENCE):
    """The reference, then the ends of the temperature and supply ranges."""
    temp, vdd = reference
    return [reference] + [(end, vdd) for end in TEMP_ENDS] + [(temp, end) for end in SUPPLY_ENDS]


def quadratic(points):
    """(first, second) of r = first*x + second*x^2 through two points
    (x, r), x measured from the reference, where r is 0."""
    if len(points) != 2:
        raise measure.MeasureError(f"{len(points)} points for a quadratic through the reference, need two")
    (x1, r1), (x2, r2) = points
    if not all(math.isfinite(value) for value in (x1, r1, x2, r2)):
        raise measure.MeasureError("nan or infinity in a drift fit")
    if x1 == 0 or x2 == 0 or x1 == x2:
        raise measure.MeasureError("a drift fit needs two points apart from the reference and from each other")
    determinant = x1 * x2 * (x2 - x1)
    return (r1 * x2 * x2 - r2 * x1 * x1) / determinant, (r2 * x1 - r1 * x2) / determinant


def change(value, reference, relative):
    """A figure's change from its reference: a share of it, or added."""
    if not math.isfinite(value) or not math.isfinite(reference):
        raise measure.MeasureError("a drift figure is not finite")
    if not relative:
        return value - reference
    if reference == 0:
        raise measure.MeasureError("a relative drift needs a reference other than zero")
    return value / reference - 1


def drift_coefficients(by_point, reference=REFERENCE, terms=DRIFT_TERMS):
    """{TERM_TC1, TERM_TC2, TERM_VC1, TERM_VC2} for every model term, from the
    figures {(temp, vdd): {figure: value}} at the reference and at the ends
    of both ranges.

    Both ranges keep a second-order term.  In temperature the curvature of
    R_t, g and t_rec moves f by 0.3 to 0.6% at 125 C, more than the 0.3%
    that the drifted model may miss by.  In supply it stays under 0.05% of f
    at every corner, but it costs no run and keeps both supply ends exact."""
    missing = [point for point in range_points(reference) if point not in by_point]
    if missing:
        raise measure.MeasureError("drift figures lack " + ", ".join(where(*point) for point in missing))
    temp, vdd = reference
    found = {}
    for term, figure, relative in terms:
        values = {}
        for point in range_points(reference):
            if figure not in by_point[point]:
                raise measure.MeasureError(f"{where(*point)}: no figure {figure}")
            values[point] = by_point[point][figure]
        base = values[reference]
        by_temp = [(end - temp, change(values[(end, vdd)], base, relative)) for end in TEMP_ENDS]
        by_supply = [(end - vdd, change(values[(temp, end)], base, relative)) for end in SUPPLY_ENDS]
        found[f"{term}_TC1"], found[f"{term}_TC2"] = quadratic(by_temp)
        found[f"{term}_VC1"], found[f"{term}_VC2"] = quadratic(by_supply)
    return found


# ---------------------------------------------------------------- command bench
# printed name, figure, scale, format
PRINTED = (
    ("I_ua",          "I_RAMP",      1e6,  ".5f"),
    ("I_thr_ua",      "I_THR",       1e6,  ".5f"),
    ("R_t_kohm",      "R_T",         1e-3, ".5f"),
    ("dV_mv",         "DV",          1e3,  ".5f"),
    ("dV_error_pct",  "DV_ERROR",    1e2,  ".5f"),
    ("C0_pf",         "C0",          1e12, ".5f"),
    ("Cp_pf",         "CP",          1e12, ".6g"),
    ("C_sum_error",   "C_SUM_ERROR", 1,    ".4f"),
    ("t_d_slow_ns",   "T_D_SLOW",    1e9,  ".5f"),
    ("t_d_fast_ns",   "T_D_FAST",    1e9,  ".5f"),
    ("t_d_mid_ns",    "T_D_MID",     1e9,  ".5f"),
) + tuple((f"C_B{bit}_ff", f"C_B{bit}", 1e15, ".4f") for bit in range(BANKS))
PRINTED_BY_CODE = (
    ("t_rec_code{}_ns",        "T_REC_{}",       1e9,  ".5f"),
    ("slope_code{}_mv_ns",     "S_{}",           1e-6, ".5f"),
    ("dV_switched_code{}_mv",  "DV_SWITCHED_{}", 1e3,  ".5f"),
    ("dV_loss_code{}_pct",     "DV_LOSS_{}",     1e2,  ".4f"),
    ("half_code{}_ns",         "H_{}",           1e9,  ".4f"),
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
