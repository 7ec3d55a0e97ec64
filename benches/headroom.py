# ----------------------------------------------------------------------------
# headroom.py  integrator OTA margins at the swing extremes
# ----------------------------------------------------------------------------
"""Command bench 'headroom' of signoff/pintail.toml.

1. The oscillator at code 64 from start-up: full clk cycles in a 2 us window
   after release, the output-difference peaks, the summing-node level, and
   the vth settling after each q edge in that window.
2. pc_ota alone, biased by pc_vi and pc_thr, swept open loop in its input
   difference (inp swept, inn held, both from vcmi): at each measured swing
   extreme, DC gain and Vds - Vdsat of every OTA transistor that carries
   50 nA or more there.
3. pc_thr, pc_rev and pc_cap at the measured node levels, in each phase and
   in reset: the on-resistance of each switch, 1 / (sum of gds of its
   halves), the worst of the levels where it is on; and R_on * C_i of each
   trim bit, from the lead of its unit's node with top held and bot moving.

Transistors are found by their terminal nets in $SIGNOFF_NETLIST, so the
bench reads extracted blocks as well.  Only osc_cycles, vds_margin_mv and
gain_db are judged; the other figures are diagnostic.
"""
import math
import re
import sys

import measure
import netlist
import oscillator

CODE = 64
WINDOW = 2e-6
RELEASE_GUARD = 0.3e-6
SWEEP_MV = 30.0          # the OTA's own offset passes 10 mV in some mismatch samples
SWEEP_STEP_UV = 10.0
LEAST_CURRENT = 50e-9
SETTLE_TOLERANCE = 1e-3
SETTLE_GUARD = 10e-9
TAU_FREQUENCY = 10e6
LOAD_UNITS = 5
OUTPUTS = ("clk", "xtop.outp", "xtop.outn", "xtop.run", "xtop.q", "xtop.vth", "xtop.sp")

# switch: (cell, instance in the decks, schematic devices, phase where it is on)
SWITCHES = {
    "thr_hi": ("pc_thr", "xthr", ("xmhn", "xmhp"), "a"),
    "thr_lo": ("pc_thr", "xthr", ("xmln", "xmlp"), "b"),
    "rev_s1": ("pc_rev", "xrev", ("xs1n", "xs1p"), "a"),
    "rev_s2": ("pc_rev", "xrev", ("xs2n", "xs2p"), "b"),
    "rev_s3": ("pc_rev", "xrev", ("xs3n", "xs3p"), "a"),
    "rev_s4": ("pc_rev", "xrev", ("xs4n", "xs4p"), "b"),
    "rev_o1": ("pc_rev", "xrev", ("xo1n", "xo1p"), "a"),
    "rev_o2": ("pc_rev", "xrev", ("xo2n", "xo2p"), "b"),
    "rev_o3": ("pc_rev", "xrev", ("xo3n", "xo3p"), "a"),
    "rev_o4": ("pc_rev", "xrev", ("xo4n", "xo4p"), "b"),
    "reset_sum": ("pc_rev", "xrev", ("xr1n", "xr1p"), "reset"),
    "reset_out": ("pc_rev", "xrev", ("xr2n", "xr2p"), "reset"),
}
SWITCHES.update({f"trim{bit}": ("pc_cap", "xcap", (f"xt{bit}",), "a") for bit in range(7)})
TRIM_BITS = 7
UNIT_NODES = [f"n{bit}" for bit in range(TRIM_BITS)]


def mapped(corner, cell):
    """{schematic device: [(netlist device, model)]} of one cell, by terminal nets."""
    reference = netlist.devices((oscillator.ROOT / "ip" / f"{cell}.spice").read_text(), cell)
    target = netlist.devices(corner.netlist_path.read_text(), cell)
    mapping = netlist.match(reference, target)
    models = {device["name"]: device["model"] for device in target}
    return {name: [(hit, models[hit]) for hit in hits] for name, hits in mapping.items()}


def bias_lines(corner, title):
    """Supply, reference and the bias blocks shared by the block decks."""
    lines = [title, corner.header_at(), f".include {corner.netlist_path}",
             "vsup vdd 0 {vdd}",
             "vrefs vrx 0 0.3",
             "rref vrx vref 10k",
             "xvi vdd 0 vdd vref vig vig isrc iasrc ithr iota icmp isnk iserv run igm pc_vi",
             "* loads of the other bias outputs"]
    for output in ("isrc", "iasrc", "isnk", "iserv", "icmp"):
        nets = [output] + [f"{output}_{index}" for index in range(1, LOAD_UNITS)] + ["0"]
        lines += [f"xl{output}{index} {nets[index]} {nets[index + 1]} 0 pc_runit"
                  for index in range(LOAD_UNITS)]
    return lines


def op_values(output):
    """Every '@device[param] = number' line of an ngspice output."""
    pattern = r"^\s*(@\S+)\s*=\s*([-+0-9.eE]+)\s*$"
    return {match.group(1).lower(): float(match.group(2)) for match in re.finditer(pattern, output, re.M)}


# ---------------------------------------------------------------- oscillator
def oscillation(corner):
    stop_us = oscillator.START_US + (RELEASE_GUARD + WINDOW) * 1e6
    waves = oscillator.run_point(corner, CODE, label="oscillator", stop_us=stop_us, outputs=OUTPUTS)
    times, clk, outp, outn, run, q, vth, sp = waves
    half = corner.vdd / 2
    released = measure.crossings(times, run, half, "rise")
    if not released:
        raise measure.MeasureError("run never rises")
    start = released[0] + RELEASE_GUARD
    stop = start + WINDOW
    if stop > times[-1]:
        raise measure.MeasureError(f"record ends at {times[-1] * 1e6:.2f} us, before the window "
                                   f"({start * 1e6:.2f} to {stop * 1e6:.2f} us)")
    rises = [time for time in measure.crossings(times, clk, half, "rise") if start <= time <= stop]
    cycles = max(len(rises) - 1, 0)
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    vod = [outp[index] - outn[index] for index in inside]
    levels = {
        "vod_high": max(vod), "vod_low": min(vod),
        "out_high": max(max(outp[index], outn[index]) for index in inside),
        "out_low": min(min(outp[index], outn[index]) for index in inside),
        "sum": sum(sp[index] for index in inside) / len(inside),
    }
    edges = sorted(time for direction in ("rise", "fall")
                   for time in measure.crossings(times, q, half, direction) if start <= time <= stop)
    settle = measure.settling_times(times, vth, edges, SETTLE_TOLERANCE, SETTLE_GUARD) if len(edges) > 1 else []
    return cycles, levels, settle


# ---------------------------------------------------------------- open-loop sweep
def sweep_deck(corner, devices):
    probes = []
    for hits in devices.values():
        for hit, model in hits:
            for quantity in ("vds", "vdss", "ids"):
                probes.append(netlist.probe("xota.", hit, model, quantity))
    step = SWEEP_STEP_UV * 1e-6
    lines = bias_lines(corner, "pc_ota open-loop sweep at the swing extremes")
    lines += ["* reversal held in phase a",
              "xthr vdd 0 ithr vdd 0 vth vcmo vcmi pc_thr",
              "* inputs from the summing-node level: inp swept, inn held",
              "vinp inp vcmi 0",
              "vinn inn vcmi 0",
              "xota vdd 0 vdd inp inn outp outn vcmo cm cm iota igm pc_ota",
              ".save v(outp) v(outn) " + " ".join(probes),
              f".dc vinp {-SWEEP_MV * 1e-3} {SWEEP_MV * 1e-3} {step}",
              ".control", "run",
              "wrdata sweep.txt v(outp) v(outn) " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def open_loop(corner, devices, levels):
    """Margins {device@extreme: mV} of conducting devices, and gains {extreme: dB}."""
    text, probes = sweep_deck(corner, devices)
    folder = corner.folder / "sweep"
    oscillator.spice.run(text, folder)
    columns = measure.read_columns(folder / "sweep.txt", 2 + len(probes))
    vid, outp, outn = columns[0], columns[1], columns[2]
    vod = [p - n for p, n in zip(outp, outn)]
    traces = dict(zip(probes, columns[3:]))

    margins, currents, gains = {}, {}, {}
    for label, target in (("high", levels["vod_high"]), ("low", levels["vod_low"])):
        crossing = measure.crossings(vid, vod, target, "rise")
        if len(crossing) != 1:
            raise measure.MeasureError(f"output difference {target:.4f} V not reached once in the sweep")
        at = crossing[0]
        half = 2 * SWEEP_STEP_UV * 1e-6
        slope = (measure.value_at(vid, vod, at + half) - measure.value_at(vid, vod, at - half)) / (2 * half)
        if slope <= 0:
            raise measure.MeasureError(f"output difference falls with the input at the {label} extreme")
        gains[label] = 20 * math.log10(slope)
        print(f"# {label} extreme: vod {target * 1e3:.1f} mV at vid {at * 1e3:.3f} mV, "
              f"outp {measure.value_at(vid, outp, at):.4f} V, outn {measure.value_at(vid, outn, at):.4f} V")
        for name, hits in devices.items():
            for hit, model in hits:
                key = f"{name}@{label}" if len(hits) == 1 else f"{name}.{hit}@{label}"
                read = {quantity: measure.value_at(vid, traces[netlist.probe("xota.", hit, model, quantity)], at)
                        for quantity in ("vds", "vdss", "ids")}
                margins[key] = (abs(read["vds"]) - abs(read["vdss"])) * 1e3
                currents[key] = read["ids"]
    return measure.conducting_margins(margins, currents, LEAST_CURRENT), gains


# ---------------------------------------------------------------- switches
def switch_deck(corner, state, levels, probes):
    """pc_thr, pc_rev and pc_cap with their nets held at the measured levels.
    state: 'a' (q = 1), 'b' (q = 0) or 'reset' (run = 0); out: output level."""
    phase_a = state != "b"
    run = state != "reset"
    lines = bias_lines(corner, f"switch on-resistance, state {state}")
    lines += oscillator.code_sources(127)
    high, low = "{vdd}", "0"
    lines += [f"vq qx 0 {high if phase_a else low}", "rq qx q 1k",
              f"vqb qbx 0 {low if phase_a else high}", "rqb qbx qb 1k",
              f"vrun runx 0 {high if run else low}", "rrun runx runr 1k",
              "xthr vdd 0 ithr q qb vth vcmo vcmi pc_thr",
              "* summing and output nets at the measured levels",
              f"vsum sum 0 {levels['sum']:.5f}",
              f"vout out 0 {levels['out']:.5f}",
              "xrev vdd 0 q qb runr sum sum out out sum sum out out pc_rev",
              "* one trim array at code 127, top held, bot driven with a small signal",
              "vbot bot out dc 0 ac 1",
              "xcap sum bot vdd 0 t0 t1 t2 t3 t4 t5 t6 pc_cap",
              ".control", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += [f"ac lin 3 {TAU_FREQUENCY / 2:g} {TAU_FREQUENCY * 1.5:g}"]
    ratios = []
    for node in UNIT_NODES:
        lines += [f"let {node}_re = real(v(xcap.{node}) / v(bot))",
                  f"let {node}_im = imag(v(xcap.{node}) / v(bot))"]
        ratios += [f"{node}_re", f"{node}_im"]
    lines += ["wrdata units.txt " + " ".join(ratios), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_figures(corner, maps, levels):
    """{switch: worst on-resistance (ohm)} and {bit: time constant (s)}."""
    halves = {}
    for switch, (cell, instance, names, _) in SWITCHES.items():
        halves[switch] = [netlist.probe(f"{instance}.", hit, model, "gds")
                          for name in names for hit, model in maps[cell][name]]
    probes = sorted({probe for group in halves.values() for probe in group})
    runs = {"a_low": ("a", levels["out_low"]), "a_high": ("a", levels["out_high"]),
            "b_low": ("b", levels["out_low"]), "b_high": ("b", levels["out_high"]),
            "reset": ("reset", (levels["out_low"] + levels["out_high"]) / 2)}
    conductances = {}
    taus = None
    for label, (state, out) in runs.items():
        folder = corner.folder / f"switches_{label}"
        output = oscillator.spice.run(switch_deck(corner, state, dict(levels, out=out), probes), folder)
        found = op_values(output)
        missing = [probe for probe in probes if probe not in found]
        if missing:
            raise measure.MeasureError(f"{folder}: no value printed for {missing[0]}")
        conductances[label] = found
        if label == "a_low":
            taus = unit_time_constants(folder)
    resistances = {}
    for switch, (_, _, _, phase) in SWITCHES.items():
        states = [[conductances[label][probe] for probe in halves[switch]]
                  for label, (state, _) in runs.items() if state == phase]
        resistances[switch] = measure.worst_on_resistance(states)
    return resistances, taus


def unit_time_constants(folder):
    """R_on * C_i of each bit: with top held, bot moving, the unit's node
    leads bot by j*2*pi*f*R_on*C_i."""
    columns = measure.read_columns(folder / "units.txt", 2 * TRIM_BITS)
    frequencies = columns[0]
    index = min(range(len(frequencies)), key=lambda row: abs(frequencies[row] - TAU_FREQUENCY))
    taus = {}
    for bit in range(TRIM_BITS):
        response = complex(columns[1 + 2 * bit][index], columns[2 + 2 * bit][index])
        taus[bit] = measure.lead_time_constant(frequencies[index], response)
    return taus


def main():
    corner = oscillator.Corner()
    maps = {cell: mapped(corner, cell) for cell in ("pc_ota", "pc_thr", "pc_rev", "pc_cap")}
    cycles, levels, settle = oscillation(corner)
    margins, gains = open_loop(corner, maps["pc_ota"], levels)
    resistances, taus = switch_figures(corner, maps, levels)

    worst, margin = measure.least_margin(margins)
    print(f"# least margin at {worst}")
    print(f"# levels: sum {levels['sum']:.4f} V, outputs {levels['out_low']:.4f} to {levels['out_high']:.4f} V")
    print(f"osc_cycles = {cycles}")
    print(f"vds_margin_mv = {margin:.2f}")
    print(f"gain_db = {min(gains.values()):.2f}")
    print(f"gain_high_db = {gains['high']:.2f}")
    print(f"gain_low_db = {gains['low']:.2f}")
    print(f"swing_high_mv = {levels['vod_high'] * 1e3:.2f}")
    print(f"swing_low_mv = {levels['vod_low'] * 1e3:.2f}")
    if settle:
        print(f"# vth settling after {len(settle)} q edges: "
              + " ".join(f"{value * 1e9:.2f}" for value in settle) + " ns")
        print(f"vth_settle_ns = {max(settle) * 1e9:.3f}")
    else:
        print("# vth settling: fewer than two q edges in the window")
    for switch, resistance in resistances.items():
        print(f"ron_{switch}_ohm = {resistance:.1f}")
    for bit, tau in taus.items():
        print(f"# bit {bit}: C_i = tau / R_on = {tau / resistances[f'trim{bit}'] * 1e15:.1f} fF")
        print(f"tau_bit{bit}_ns = {tau * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, oscillator.spice.SimulationError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
