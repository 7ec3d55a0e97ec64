# ----------------------------------------------------------------------------
# oscillator.py  whole-oscillator transients for the command benches
# ----------------------------------------------------------------------------
"""Runs the oscillator (ip/pc_top.spice on the listed cells) at one code,
temperature and supply, inside a signoff command bench, and measures it.

The header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.  The
corner's temperature and supply are read from the header and replaced there
when a point asks for others.
"""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

# ---------------------------------------------------------------- timing
START_US = 6.0        # en rising to a settled, released oscillator, every corner
POWER_UP = 100e-9     # supply ramp from 0 V that starts every default run
EN_RISE = 200e-9      # en rises here, 2 ns edge
GUARD_US = 30.0       # a run that has not counted its edges by then has failed
EDGES = 8             # clk rising edges before a run stops; the first periods settle
PERIODS = 3           # full clk periods averaged per frequency, the last ones
SETTLED = (PERIODS + 1) * 300e-9   # span at the run's end read for reversal figures, s
STEP_NS = 0.5         # print step
MAX_STEP_NS = 2.0     # largest time step; trtol=1 in the options keeps edges exact
RETRY_STEP_NS = 1.5   # largest time step of a run tried again
CLOCK_LOAD_UM = 8.2   # cap_cmim side for about 100 fF on clk
OUTPUTS = ("clk", "xtop.outp", "xtop.q", "xtop.vth", "xtop.run", "vdd")


class Corner:
    """The corner a command bench runs at, from signoff's environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header_path = pathlib.Path(environ["SIGNOFF_HEADER"])
            self.netlist_path = pathlib.Path(environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise measure.MeasureError(f"not run by signoff: {error.args[0]} is not set") from error
        self.header = self.header_path.read_text()
        temps = re.findall(r"^\.temp\s+(\S+)", self.header, re.M)
        supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", self.header, re.M)
        if len(temps) != 1 or len(supplies) != 1:
            raise measure.MeasureError("header has no single .temp and .param vdd line")
        if float(temps[0]) != self.temp or float(supplies[0]) != self.vdd:
            raise measure.MeasureError("header disagrees with SIGNOFF_TEMP or SIGNOFF_VDD")

    def header_at(self, temp=None, vdd=None):
        temp = self.temp if temp is None else temp
        vdd = self.vdd if vdd is None else vdd
        text = re.sub(r"^\.temp\s+\S+", f".temp {temp:g}", self.header, flags=re.M)
        return re.sub(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M)


def code_sources(code):
    if not 0 <= code <= 127:
        raise measure.MeasureError(f"code {code} out of range")
    lines = []
    for bit in range(7):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vt{bit} tx{bit} 0 {level}")
        lines.append(f"rt{bit} tx{bit} t{bit} 1k")
    return lines


def deck(corner, code, temp=None, vdd=None, stop_us=None, supply=None, enable=None,
         outputs=OUTPUTS, initial=None, edges=None, max_step_ns=None, step=None):
    """The oscillator deck, outputs written to clk.txt.  By default every node
    starts at 0 V (uic), the supply ramps up in POWER_UP with en low, en rises
    at EN_RISE, and the run stops at the EDGES-th clk rising edge (or the
    edges-th, at a largest step of max_step_ns); with stop_us it runs to that
    time instead.  supply and enable take PWL pairs (time s, volts).  initial
    maps nets to volts held while an operating point is found (.ic), in place
    of the start from 0 V.  step, a CodeStep, changes the code while running
    and sets when the run stops."""
    vdd = corner.vdd if vdd is None else vdd
    if step is not None and (stop_us is not None or initial):
        raise measure.MeasureError("a code step runs from power-up and stops on its own")
    counted = stop_us is None
    if counted:
        stop_us = GUARD_US
        counting = ["stop when v(edges_done) > 0.5", "run"]
    else:
        counting = ["run"]
    supply = [(0, 0), (POWER_UP, vdd)] if supply is None else supply
    enable = [(0, 0), (EN_RISE, 0), (EN_RISE + 2e-9, vdd)] if enable is None else enable
    lines = [f"pintail-clock oscillator, code {code}", corner.header_at(temp, vdd),
             f".include {corner.netlist_path}", f".include {ROOT}/ip/pc_top.spice",
             "vsup vdd 0 " + pwl(supply),
             "ven enx 0 " + pwl(enable),
             "ren enx en 1k",
             "xwen en 0 cparasitic c=50f",
             "* the reference: a filtered bandgap tap, 10 kohm and 1 pF",
             "vrefs vrx 0 0.3",
             "rref vrx vref 10k",
             "xcref vref 0 cap_cmim w=25.8u l=25.8u"]
    lines += code_sources(code) if step is None else step.sources(code, vdd)
    vectors = " ".join(name if name.startswith("i(") else f"v({name})" for name in outputs)
    lines += [f"xload clk 0 cap_cmim w={CLOCK_LOAD_UM}u l={CLOCK_LOAD_UM}u",
              "xtop vdd 0 en vref t0 t1 t2 t3 t4 t5 t6 clk pc_top"]
    if step is not None:
        lines += step.counter()
    elif counted:
        lines += edge_counter(edges)
    if initial:
        lines.append(".ic " + " ".join(f"v({net})={volts:.4g}" for net, volts in initial.items()))
    saved = vectors + "".join(f" v({name})" for name in ("clk", "xtop.run") if name not in outputs)
    if counted:
        saved += " v(edges_done)"
    lines += [f".save {saved} i(vsup)",
              f".tran {STEP_NS}n {stop_us}u 0 {max_step_ns or MAX_STEP_NS}n" + ("" if initial else " uic"),
              ".control"] + counting + [
              f"wrdata clk.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def other_method(text):
    """The deck with its .option method swapped between trap and gear."""
    for current, other in (("method=trap", "method=gear"), ("method=gear", "method=trap")):
        if current in text:
            return text.replace(current, other), other
    raise measure.MeasureError("the deck names no integration method")


def edge_counter(edges=None, done=None):
    """XSPICE ripple counter on clk, held reset while en is low, that raises
    edges_done at the EDGES-th (or edges-th) rising edge, or when the digital
    net `done` rises if one is given.  It decides only
    when the run stops, with one ngspice stop and no resume (a resume after a
    stop near a fast edge can fail with 'timestep too small'); it drives
    nothing of the macro, and its bridge input draws no current from clk."""
    # bit k of a ripple counter first rises at count 2**k
    edges = EDGES if edges is None else edges
    stages = edges.bit_length()
    if edges < 1 or 1 << (stages - 1) != edges:
        raise measure.MeasureError(f"edge count {edges} is not a power of two")
    lines = ["* run length: count clk rising edges",
             "aclk [clk] [clk_d] clk_bridge",
             ".model clk_bridge adc_bridge(in_low=0.45 in_high=0.55)",
             "aen [en] [en_d] clk_bridge",
             "aoff en_d count_reset count_not",
             ".model count_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
             "aone count_one count_high",
             ".model count_high d_pullup(load=1e-15)",
             "azero count_zero count_low",
             ".model count_low d_pulldown(load=1e-15)",
             ".model count_tff d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 "
             "rise_delay=1e-12 fall_delay=1e-12)"]
    source = "clk_d"
    for stage in range(stages):
        lines.append(f"acount{stage} count_one {source} count_zero count_reset "
                     f"count_q{stage} count_qb{stage} count_tff")
        source = f"count_qb{stage}"
    done = f"count_q{stages - 1}" if done is None else done
    lines += [f"adone [{done}] [edges_done] done_bridge",
              ".model done_bridge dac_bridge(out_low=0 out_high=1)"]
    return lines


class CodeStep:
    """Code changes while running.  At the `edge`-th clk rising edge and
    delays[0] on, the code pins move to codes[0] (1 ns edges, through the
    1 kohm of every code pin); each later change waits `span`, then the
    next clk rising edge and its own delay.  The run stops `span` after the
    last change.  Marker k (vt_step1, vt_step2, ...) rises at change k."""

    def __init__(self, codes, delays, span, edge=EDGES, rise=1e-9):
        codes, delays = list(codes), list(delays)
        if not codes or len(codes) != len(delays):
            raise measure.MeasureError("a code step needs one delay for each new code")
        if any(not 0 <= code <= 127 for code in codes):
            raise measure.MeasureError("a step code is out of range")
        if min(delays) <= 0 or span <= 0 or rise <= 0:
            raise measure.MeasureError("delays, span and edge time must be positive")
        self.codes, self.delays, self.span, self.edge, self.rise = codes, delays, span, edge, rise

    def markers(self):
        return [f"vt_step{index + 1}" for index in range(len(self.codes))]

    def sources(self, old, vdd):
        """Code pin drivers: a bit that changes follows the segments of the
        sequence in which it is set."""
        if not 0 <= old <= 127:
            raise measure.MeasureError(f"code {old} out of range")
        levels = [old] + self.codes
        last = len(self.codes)
        lines = [f".model step_dac dac_bridge(out_low=0 out_high={vdd:g} "
                 f"t_rise={self.rise:g} t_fall={self.rise:g})",
                 ".model step_or d_or(rise_delay=1e-12 fall_delay=1e-12)",
                 ".model step_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
                 ".model step_buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)",
                 ".model step_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)"]
        # segment k holds levels[k]: before change 1, between changes, after the last
        lines.append("astep_nogo1 step_go1 step_seg0 step_not")
        for index in range(1, last):
            lines += [f"astep_nogo{index + 1} step_go{index + 1} step_nogo{index + 1} step_not",
                      f"astep_seg{index} [step_go{index} step_nogo{index + 1}] step_seg{index} step_and"]
        lines.append(f"astep_seg{last} step_go{last} step_seg{last} step_buffer")
        for bit in range(7):
            values = [level >> bit & 1 for level in levels]
            if len(set(values)) == 1:
                lines.append(f"vt{bit} tx{bit} 0 " + ("{vdd}" if values[0] else "0"))
            else:
                high = [f"step_seg{index}" for index, value in enumerate(values) if value]
                if len(high) == 1:
                    lines.append(f"abit{bit} {high[0]} step_bit{bit} step_buffer")
                else:
                    lines.append(f"abit{bit} [{' '.join(high)}] step_bit{bit} step_or")
                lines.append(f"adrive{bit} [step_bit{bit}] [tx{bit}] step_dac")
            lines.append(f"rt{bit} tx{bit} t{bit} 1k")
        return lines

    def counter(self):
        """The change signals step_go1, step_go2, ... and the stop signal
        edges_done, each held once set."""
        lines = edge_counter(self.edge, done="step_stop")
        stages = self.edge.bit_length()
        lines += [".model step_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 "
                  "rise_delay=1e-12 fall_delay=1e-12)",
                  f".model step_span d_buffer(rise_delay={self.span:g} fall_delay=1e-12)",
                  f"aarm1 count_one count_q{stages - 1} count_zero count_zero step_armed1 step_armedb1 step_dff"]
        for index, delay in enumerate(self.delays, start=1):
            if index > 1:
                lines += [f"await{index} step_go{index - 1} step_waited{index} step_span",
                          f"aarm{index} step_waited{index} clk_d count_zero count_zero "
                          f"step_armed{index} step_armedb{index} step_dff"]
            lines += [f"ago{index} step_armed{index} step_go{index} step_delay{index}",
                      f".model step_delay{index} d_buffer(rise_delay={delay:g} fall_delay=1e-12)",
                      f"amark{index} [step_go{index}] [vt_step{index}] done_bridge"]
        last = len(self.delays)
        lines.append(f"astop step_go{last} step_stop step_span")
        return lines


def pwl(pairs):
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in pairs) + ")"


def run_point(corner, code, temp=None, vdd=None, label=None, timeout=spice.TIMEOUT, **options):
    """One transient; returns its waveforms (time, clk, outp, q, vth, run, vdd).
    timeout None leaves the run to its own stop time alone."""
    label = label or f"code{code}"
    text = deck(corner, code, temp, vdd, **options)
    waves, _ = run_deck(text, corner.folder / label, label, len(options.get("outputs", OUTPUTS)),
                        timeout=timeout)
    return waves


def retries(text):
    """The deck and its retries in the order run_deck tries them, each named
    by the method and step it runs on."""
    swapped, other = other_method(text)
    method = "method=gear" if other == "method=trap" else "method=trap"
    step = f"and a {RETRY_STEP_NS} ns step"
    return [(text, method), (swapped, other),
            (smaller_step(text), f"{method} {step}"), (smaller_step(swapped), f"{other} {step}")]


def run_deck(text, folder, label, columns, first=0, timeout=spice.TIMEOUT):
    """Runs an oscillator deck writing clk.txt; returns its waveforms and the
    number of the retry that ran.

    A run that ngspice abandons with 'timestep too small' is run again with
    the other integration method, then with both methods at a smaller largest
    step (each fails on a few points of this circuit that another passes, in
    about one run in ten); the last failure stands."""
    tries = retries(text)
    for attempt in range(first, len(tries)):
        deck_text, name = tries[attempt]
        if attempt > first:
            print(f"# {label}: timestep too small, run again with {name}")
        try:
            spice.run(deck_text, folder, timeout=timeout)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(tries) - 1:
                raise
    return measure.read_columns(folder / "clk.txt", columns), attempt


def smaller_step(text):
    """The deck with its largest time step cut to RETRY_STEP_NS."""
    pattern = r"^(\.tran \S+ \S+ 0 )([0-9.]+)n"
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise measure.MeasureError("the deck's .tran line has no largest step to change")
    step = min(float(found[0][1]), RETRY_STEP_NS)
    return re.sub(pattern, rf"\g<1>{step:g}n", text, flags=re.M)


def frequency(waves, vdd):
    times, clk = waves[0], waves[1]
    return measure.frequency_mhz(times, clk, vdd / 2, PERIODS)


def reversal_figures(waves, vdd):
    """Outp step at each reversal (mV) and decision delays (ns) after start-up."""
    times, _, outp, q, vth = waves[:5]
    settle = times[-1] - SETTLED
    falls = [t for t in measure.crossings(times, q, vdd / 2, "fall") if t > settle]
    rises = [t for t in measure.crossings(times, q, vdd / 2, "rise") if t > settle]
    steps = measure.reversal_steps(times, outp, sorted(falls + rises), gap=4e-9, span=20e-9)
    delays = measure.decision_delays(times, outp, vth, falls, "rise", lookback=40e-9)
    delays += measure.decision_delays(times, outp, vth, rises, "fall", lookback=40e-9)
    return [abs(step) * 1e3 for step in steps], [delay * 1e9 for delay in delays]
