# ----------------------------------------------------------------------------
# delay.py  decision delay from threshold crossing to reversal
# ----------------------------------------------------------------------------
"""Command bench 'delay' of signoff/pintail.toml.

The decision path alone, wired as in pc_top: pc_thr, pc_cmp (and the
powered-down dummy on outn), pc_latch with its 100 fF clk load and pc_rev,
biased by pc_vi.  outp is driven by triangle ramps of 0.64 and 1.16 mV/ns
through the outp impedance: one pc_cap at code 64 to the summing node and
a 5 kohm source resistance for the OTA, 1/gm of its input pair (200 to
235 uS at the reset operating point of the three corners).  Each ramp rises
through tap_hi and falls through tap_lo; t_d runs from outp crossing the
threshold (as it stood just before the decision) to the q edge, t_rev to
the incoming switch gate edge in pc_rev.

At -40, 27 and 125 C, at the corner's process and supply, it prints the
largest and smallest t_d and t_rev, their largest spread over temperature
for one slope and direction, and the largest spread of the mean of the
rising and falling t_d at one slope, the part that enters the period.

The same runs at 1.08, 1.2 and 1.32 V split t_d where the comparator's
inner node ANALOG_NODE crosses vdd/2: the analog part before it and the
CMOS part (rail-to-rail stages, latch, drivers) after it.  The largest
parts and the CMOS part's spread over temperature and supply are printed,
and so is every q edge beyond the one decision in each leg.
"""
import concurrent.futures
import sys

import measure
import oscillator

TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
WORKERS = 2
# drives the comparator's first rail-to-rail inverter
ANALOG_NODE = "xcmp.x"
SLOPES = (0.64e6, 1.16e6)   # V/s, the slow and fast ends of the ramp
CODE = 64
# outp lags the source by the time constant of R_s with C(64), about 30 ns;
# it is measured at 1 MHz at each point
TAU_HZ = 1e6
# switched sinks to ground: 140 and 120 kohm hold 5 uA at 0.70 and 0.60 V
SINK_UNITS = 7
OUTPUT_SINK_UNITS = 6
BEYOND = 0.030              # turnaround past each tap, V
HOLD = 50e-9
EDGE = 1e-9
TRIANGLES = 2               # at each slope; the last one is measured
LOOKBACK = 60e-9
SLOPE_SPAN = 20e-9
SLOPE_TOLERANCE = 0.03
MAX_STEP_NS = 0.2          # 0.05 moves t_d by 3 ps or less
OUTPUTS = ("outp", "vth", "q", "xrev.ga", "xrev.gb", ANALOG_NODE)
LEVELS = ("tap_hi", "tap_lo", "vcmo", "vcmi")


def cells(corner, temp, vdd, levels, source):
    """The decision path and its bias.  source is the outp ramp source;
    levels are the thresholds and common-mode levels at temp and vdd."""
    mirrored = "vrampn rampnx 0 " + oscillator.pwl(
        [(time, 2 * levels["vcmo"] - volts) for time, volts in ramp_pwl(levels, 0.0)])
    lines = [f"pintail-clock decision path at {temp:g} C, {vdd:g} V", corner.header_at(temp, vdd),
             f".include {corner.netlist_path}",
             "vsup vdd 0 {vdd}",
             f"ven enx 0 {vdd:g}",
             "ren enx en 1k",
             "vrefs vrx 0 0.3",
             "rref vrx vref 10k"]
    lines += oscillator.code_sources(CODE)
    lines += [
        "* bias, with the outputs this bench does not use loaded as in their cells",
        "xvi    vdd 0 ena vref vi_gate vi_gate isrc iasrc ithr iota icmp isnk iserv run igm pc_vi"]
    lines += bias_loads()
    lines += [
        "* outp: the ramp through the OTA's 1/gm, the integrating bank to the summing node",
        "vramp rampx 0 " + source,
        "xrs rampx outp 0 rppd w=1u l=19.2u b=0",
        "xcapb sn outp vdd 0 t0 t1 t2 t3 t4 t5 t6 pc_cap",
        "* the summing node, a virtual ground held by the OTA: 100 ohm to its level",
        f"vsum sumx 0 {levels['vcmi']:.4f}",
        "xrsum sumx sn 0 rppd w=20u l=7.7u b=0",
        "* outn: the mirrored ramp through the same resistance",
        mirrored,
        "xrsn rampnx outn 0 rppd w=1u l=19.2u b=0",
        "* reversal switches on nodes of their own, biased by their real currents:",
        "* the ramp source stands in for asrc, asnk and the OTA at outp",
        "xrev   vdd 0 q qb runr isrc snk iasrc asnk sx sx ox ox pc_rev",
    ]
    lines += unit_chain("snk", SINK_UNITS) + unit_chain("asnk", OUTPUT_SINK_UNITS)
    lines += [
        "* threshold and decision",
        "xthr   vdd 0 ithr qs qbs vth vcmo vcmi pc_thr",
        "xcmp   vdd 0 ena outp vth icmp up dn pc_cmp",
        "xcmpd  vdd 0 0 outn vth icmpd upd dnd pc_cmp",
        "xlatch vdd 0 en run dn up q qb qs qbs clk ena runr pc_latch",
        f"xload clk 0 cap_cmim w={oscillator.CLOCK_LOAD_UM}u l={oscillator.CLOCK_LOAD_UM}u",
        "* wire loads of pc_top",
        "xwsn    sn    0 cparasitic c=8f",
        "xwoutp  outp  0 cparasitic c=10f",
        "xwoutn  outn  0 cparasitic c=10f",
        "xwvth   vth   0 cparasitic c=4f",
        "xwq     q     0 cparasitic c=6f",
        "xwqb    qb    0 cparasitic c=6f",
        "xwqs    qs    0 cparasitic c=4f",
        "xwqbs   qbs   0 cparasitic c=4f",
        "xwup    up    0 cparasitic c=3f",
        "xwdn    dn    0 cparasitic c=3f",
        "xwisrc  isrc  0 cparasitic c=5f",
        "xwiasrc iasrc 0 cparasitic c=5f",
        "xwsnk   snk   0 cparasitic c=5f",
        "xwasnk  asnk  0 cparasitic c=5f",
        "xwvcmo  vcmo  0 cparasitic c=4f",
        "xwvcmi  vcmi  0 cparasitic c=4f",
        "xwena   ena   0 cparasitic c=8f",
        "xwrunr  runr  0 cparasitic c=4f",
        "* released, q = 1: the operating point does not converge at slow, -40 C without",
        f".nodeset v(ena)={vdd:g} v(run)={vdd:g} v(q)={vdd:g} v(qb)=0",
    ]
    return lines


def bias_loads():
    """Loads of pc_vi's iota, igm, isnk and iserv as in their cells: the OTA's
    bias strings and diodes, the sink servo's diodes."""
    return ["xliota1 iota liota1 0 pc_runit",
            "xliota2 liota1 liota2 0 pc_runit",
            "xliota3 liota2 lvbf 0 pc_runit",
            "xliotad lvbf lvbf 0 0 sg13_lv_nmos w=5.4u l=1u ng=1",
            "xligm1 igm ligm1 0 pc_runit",
            "xligm2 ligm1 ligm2 0 pc_runit",
            "xligm3 ligm2 lvbn 0 pc_runit",
            "xligmd lvbn lvbn 0 0 sg13_lv_nmos w=5.4u l=1u ng=1",
            "xlisnk  isnk isnk 0 0 sg13_lv_nmos w=2u l=4u ng=2",
            "xliserv iserv iserv 0 0 sg13_lv_nmos w=4u l=2u ng=1"]


def unit_chain(net, units):
    """pc_runit in series from net to ground, the load of a switched sink."""
    nodes = [net] + [f"{net}_{index}" for index in range(1, units)] + ["0"]
    return [f"xl{net}{index} {nodes[index]} {nodes[index + 1]} 0 pc_runit" for index in range(units)]


def levels_deck(corner, temp, vdd):
    """Operating point with outp held between the taps: the tap levels;
    then the lag of outp behind the ramp source as a time constant."""
    guess = {"tap_hi": 0.65, "tap_lo": 0.55, "vcmo": 0.60, "vcmi": 0.70}
    lines = cells(corner, temp, vdd, guess, "dc 0.6 ac 1")
    lines += [".control", "op"]
    lines += [f"let {name} = v({'xthr.' if name.startswith('tap') else ''}{name})" for name in LEVELS]
    lines += ["let run_level = v(run)", "print " + " ".join(LEVELS) + " run_level",
              f"ac lin 1 {TAU_HZ:g} {TAU_HZ:g}",
              f"let tau = -imag(v(outp)) / real(v(outp)) / (2 * pi * {TAU_HZ:g})",
              "print tau", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def legs(levels, slopes=SLOPES):
    """The outp target from its bottom turnaround: (start, stop, slope,
    measured) of each leg; rising legs have a positive slope, and the last
    triangle at each slope is measured."""
    low = levels["tap_lo"] - BEYOND
    high = levels["tap_hi"] + BEYOND
    span = high - low
    found, time = [], HOLD
    for slope in slopes:
        for triangle in range(TRIANGLES):
            for signed in (slope, -slope):
                found.append((time, time + span / slope, signed, triangle == TRIANGLES - 1))
                time += span / slope
    return low, high, found


def ramp_pwl(levels, lead, slopes=SLOPES):
    """Turnaround points of the target, each leg raised by lead times its
    slope.  With lead = tau this is the source, which outp behind R_s and
    C(64) follows from each turnaround on."""
    low, high, found = legs(levels, slopes)
    points = [(0.0, low), (found[0][0], low)]
    for start, stop, slope, _ in found:
        base = low if slope > 0 else high
        points.append((start + EDGE, base + slope * EDGE + lead * slope))
        points.append((stop, base + slope * (stop - start) + lead * slope))
    end = found[-1][1]
    points += [(end + EDGE, low), (end + HOLD, low)]
    return points


def ramp_deck(corner, temp, vdd, levels, slopes=SLOPES):
    points = ramp_pwl(levels, levels["tau"], slopes)
    lines = cells(corner, temp, vdd, levels, oscillator.pwl(points))
    vectors = " ".join(f"v({name})" for name in OUTPUTS)
    lines += [f".save {vectors}",
              f".tran 0.1n {points[-1][0] * 1e9:.1f}n 0 {MAX_STEP_NS}n",
              ".control", "run", f"wrdata ramp.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(output):
    values = oscillator.spice.values(output)
    missing = [name for name in LEVELS + ("run_level", "tau") if name not in values]
    if missing:
        raise measure.MeasureError("operating point lacks " + ", ".join(missing))
    return values


def check_levels(values, vdd, temp):
    where = f"{temp:g} C, {vdd:g} V"
    window = values["tap_hi"] - values["tap_lo"]
    if not 0.05 < window < 0.2:
        raise measure.MeasureError(f"{where}: tap_hi - tap_lo is {window * 1e3:.1f} mV: the bias is not up")
    if values["run_level"] < vdd / 2:
        raise measure.MeasureError(f"{where}: run is low at the operating point")
    if not 10e-9 < values["tau"] < 100e-9:
        raise measure.MeasureError(f"{where}: outp lags the source by {values['tau'] * 1e9:.3g} ns, "
                                   "not about 30 ns")


def leg_edge(times, values, vdd, start, stop, direction, name):
    """The first edge of one sense in a leg."""
    edges = [time for time in measure.crossings(times, values, vdd / 2, direction) if start < time <= stop]
    if not edges:
        raise measure.MeasureError(f"no {direction} edge of {name} in the leg from "
                                   f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return edges[:1]


def delays_at(waves, levels, vdd, temp, slopes=SLOPES):
    """{(slope, direction): (t_d, t_rev, measured slope, analog part, CMOS part)}
    of the last triangle at each slope, and the q edges in every leg."""
    times, outp, vth, q, gate_a, gate_b, node = waves
    where = f"{temp:g} C, {vdd:g} V"
    _, _, found = legs(levels, slopes)
    result, counts = {}, []
    for start, stop, slope, measured in found:
        direction = "rise" if slope > 0 else "fall"
        # rising outp trips on tap_hi: q falls and phase b's gate gb rises
        decided = measure.edges_between(times, q, vdd / 2, start, stop)
        counts.append(len(decided))
        expected = "fall" if slope > 0 else "rise"
        if not decided or decided[0][1] != expected:
            raise measure.MeasureError(f"{where}: q does not {expected} first in the leg from "
                                       f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        q_edge = [decided[0][0]]
        gate_edge = leg_edge(times, gate_b if slope > 0 else gate_a, vdd, start, stop, "rise",
                             "gb" if slope > 0 else "ga")
        if not measured:
            continue
        t_d = measure.decision_delays(times, outp, vth, q_edge, direction, LOOKBACK)[0]
        t_rev = measure.decision_delays(times, outp, vth, gate_edge, direction, LOOKBACK)[0]
        crossing = q_edge[0] - t_d
        seen = measure.slope_before(times, outp, crossing, SLOPE_SPAN)
        if abs(seen / slope - 1) > SLOPE_TOLERANCE:
            raise measure.MeasureError(f"{where}: outp slope {seen * 1e-6:.3f} mV/ns before the crossing, "
                                       f"asked {slope * 1e-6:.3f}")
        analog, cmos = measure.delay_parts(times, node, vdd / 2, start, crossing, q_edge[0])
        result[(abs(slope), direction)] = (t_d, t_rev, seen, analog, cmos)
    return result, counts


def run_point(corner, temp, vdd, slopes=SLOPES):
    """Levels, then the ramps, at one temperature and supply in a folder of its own."""
    folder = corner.folder / f"t{temp:g}_v{vdd:g}"
    output = oscillator.spice.run(levels_deck(corner, temp, vdd), folder / "levels")
    levels = read_levels(output)
    check_levels(levels, vdd, temp)
    oscillator.spice.run(ramp_deck(corner, temp, vdd, levels, slopes), folder / "ramp")
    waves = measure.read_columns(folder / "ramp" / "ramp.txt", len(OUTPUTS))
    return (levels,) + delays_at(waves, levels, vdd, temp, slopes)


def main():
    corner = oscillator.Corner()
    points = [(temp, vdd) for temp in TEMPS for vdd in sorted(set(SUPPLIES) | {corner.vdd})]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(zip(points, pool.map(lambda point: run_point(corner, *point), points)))

    # t_d and t_rev at the corner's supply; the parts of t_d at every point
    by_case, parts, extra = {}, {}, 0
    for (temp, vdd), (levels, result, counts) in runs.items():
        extra += sum(count - 1 for count in counts)
        print(f"# {temp:g} C, {vdd:g} V: tap_hi {levels['tap_hi']:.4f} V, tap_lo {levels['tap_lo']:.4f} V, "
              f"vcmi {levels['vcmi']:.4f} V, tau {levels['tau'] * 1e9:.2f} ns, "
              "decisions per leg " + " ".join(str(count) for count in counts))
        for (slope, direction), (t_d, t_rev, seen, analog, cmos) in sorted(result.items()):
            if vdd == corner.vdd:
                by_case.setdefault((slope, direction), {})[temp] = (t_d, t_rev)
            parts.setdefault((slope, direction), []).append((analog, cmos))
            print(f"# {temp:g} C, {vdd:g} V, {slope * 1e-6:.2f} mV/ns {direction}: t_d {t_d * 1e9:.4f} ns "
                  f"= analog {analog * 1e9:.4f} + CMOS {cmos * 1e9:.4f} ns, "
                  f"t_rev {t_rev * 1e9:.4f} ns, outp slope {seen * 1e-6:.4f} mV/ns")

    t_d = {case: [pair[0] for pair in by_temp.values()] for case, by_temp in by_case.items()}
    t_rev = {case: [pair[1] for pair in by_temp.values()] for case, by_temp in by_case.items()}
    # a period holds rising and falling decisions alike: it counts their mean
    t_mean = {slope: [(by_case[(slope, "rise")][temp][0] + by_case[(slope, "fall")][temp][0]) / 2
                      for temp in TEMPS] for slope in SLOPES}
    every_d = [value for values in t_d.values() for value in values]
    every_rev = [value for values in t_rev.values() for value in values]
    print(f"t_d_ns = {max(every_d) * 1e9:.4f}")
    print(f"t_d_min_ns = {min(every_d) * 1e9:.4f}")
    print(f"t_d_spread_ns = {measure.largest_spread(t_d) * 1e9:.4f}")
    print(f"t_d_mean_spread_ns = {measure.largest_spread(t_mean) * 1e9:.4f}")
    print(f"t_rev_ns = {max(every_rev) * 1e9:.4f}")
    print(f"t_rev_min_ns = {min(every_rev) * 1e9:.4f}")
    print(f"t_rev_spread_ns = {measure.largest_spread(t_rev) * 1e9:.4f}")

    analog = {case: [pair[0] for pair in pairs] for case, pairs in parts.items()}
    cmos = {case: [pair[1] for pair in pairs] for case, pairs in parts.items()}
    print(f"# analog part spread over temperature and supply {measure.largest_spread(analog) * 1e9:.4f} ns")
    print(f"t_d_analog_ns = {max(max(values) for values in analog.values()) * 1e9:.4f}")
    print(f"t_d_cmos_ns = {max(max(values) for values in cmos.values()) * 1e9:.4f}")
    print(f"t_d_cmos_spread_ns = {measure.largest_spread(cmos) * 1e9:.4f}")
    print(f"extra_decisions = {extra}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, oscillator.spice.SimulationError) as error:
        print(f"delay: {error}", file=sys.stderr)
        sys.exit(1)
