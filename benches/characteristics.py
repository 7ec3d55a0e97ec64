# ----------------------------------------------------------------------------
# characteristics.py  period jitter estimate and idle supply current
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import sys

import numpy

import characteristics_measure as figures
import drift
import measure
import netlist
import oscillator
import stab

# ---------------------------------------------------------------- jitter settings
FIXTURE_L = "1e6"
SWEEP_START = 1e3
SWEEP_STOP = 1e10
SWEEP = f"dec 20 {SWEEP_START:g} {SWEEP_STOP:g}"
BAND_TOP = 1e9          # the comparator's later stages follow nothing faster
RAMP_START = 1e3        # slower ramp-current noise counts as a frequency offset
GRID_PER_PERIOD = 40    # window integration steps within 1/T of frequency
FLAT_GAIN = 0.95        # preamplifier gain at f_osc, at least this share of its low-frequency gain
LEVEL_TOLERANCE = 1e-3  # outp within this of vth at the frozen operating point, V
OP_VECTORS = ("v(outp)", "v(outn)", "v(vth)", "i(vrev_sp)", "i(vsink_sp)", "i(vrev_sn)", "i(vsink_sn)")

# ---------------------------------------------------------------- idle settings
IDLE_TEMP = 125.0
IDLE_SUPPLY = 1.32
EN_FALL = 8e-6
IDLE_STOP_US = 16.0
IDLE_WINDOW = (12e-6, 16e-6)
IDLE_RELATIVE = 0.02
IDLE_FLOOR = 2e-9


# ---------------------------------------------------------------- frozen half period
def move_port(lines, cells_text, instance, port, net):
    """lines with the net on one port of one instance replaced by net."""
    moved, found = [], 0
    for line in lines:
        words = line.split()
        if words[0].lower() != instance:
            moved.append(line)
            continue
        found += 1
        nets = [word for word in words[1:] if "=" not in word]
        cell = nets[-1].lower()
        ports = netlist.subckt_ports(cells_text, cell)
        if port not in ports or len(ports) != len(nets) - 1:
            raise netlist.NetlistError(f"{instance} ({cell}) has no port {port}")
        nets[ports.index(port)] = net
        values = [word for word in words[1:] if "=" in word]
        moved.append(" ".join([words[0]] + nets + values))
    if found != 1:
        raise netlist.NetlistError(f"pc_top holds {found} instances named {instance}")
    return moved


def frozen_deck(corner, code, difference, analyses):
    """pc_top held in phase a at the corner's temperature and supply, with
    outp `difference` above outn at DC and the summing nodes joined at DC."""
    cells_text = corner.netlist_path.read_text()
    wiring, breaks = stab.top_wiring(cells_text)
    wiring = move_port(wiring, cells_text, "xcmp", "inp", "outp_cmp")
    for side in ("sp", "sn"):
        wiring = move_port(wiring, cells_text, "xrev", side, f"{side}_rev")
        wiring = move_port(wiring, cells_text, "xsink", side, f"{side}_sink")
    lines = [f"pintail-clock frozen half period, code {code}", corner.header_at(),
             f".include {corner.netlist_path}",
             "vsup vdd 0 {vdd}",
             "vrefs vrx 0 0.3",
             "rref vrx vref 10k",
             "xcref vref 0 cap_cmim w=25.8u l=25.8u"]
    lines += oscillator.code_sources(code)
    for net, level in stab.LOGIC.items():
        lines += [f"vl_{net} lx_{net} 0 {level}", f"rl_{net} lx_{net} {net} 1k"]
    lines += wiring
    lines.append("* loops closed where bench stab opens them")
    for loop, points in breaks.items():
        for index, (driven, entry, _) in enumerate(points):
            lines.append(f"vjoin_{loop}{index} {entry} {driven} 0")
    lines += ["* currents into the summing nodes, as voltages: ramp_sp - ramp_sn is twice",
              "* the differential current that charges the banks",
              "vrev_sp sp_rev sp 0", "vsink_sp sp_sink sp 0",
              "vrev_sn sn_rev sn 0", "vsink_sn sn_sink sn 0",
              "hsp1 ramp_sp_rev 0 vrev_sp 1", "hsp2 ramp_sp ramp_sp_rev vsink_sp 1",
              "hsn1 ramp_sn_rev 0 vrev_sn 1", "hsn2 ramp_sn ramp_sn_rev vsink_sn 1",
              "* comparator input, and a differential injection into the summing nodes",
              "vcin outp_cmp outp dc 0 ac 1",
              "iinj sn sp dc 0 ac 0",
              "* reversal currents at DC, open in AC, with outp at vth",
              f"lfix0 sp sn {FIXTURE_L}",
              f"lfix1 outp outp_fix {FIXTURE_L}",
              f"vfix outp_fix outn dc {difference:.6f}",
              ".control", "op",
              "wrdata op.txt " + " ".join(OP_VECTORS)]
    lines += analyses
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_analyses():
    """Comparator preamplifier output noise and the differential summing
    current's noise; the preamplifier's gain, and the transfer of a
    differential summing current to its output."""
    lines = []
    preamp = "v(xcmp.p1) - v(xcmp.p2)"
    for number, (name, output) in enumerate((("cmp", "v(xcmp.p1,xcmp.p2)"), ("ramp", "v(ramp_sp,ramp_sn)"))):
        # each noise analysis leaves its spectra in plot noise1, noise3, ...
        lines += [f"noise {output} vcin {SWEEP}", f"setplot noise{2 * number + 1}",
                  f"wrdata noise_{name}.txt onoise_spectrum"]
    lines += [f"ac {SWEEP}", f"let gain_re = real({preamp})", f"let gain_im = imag({preamp})",
              "wrdata gain.txt gain_re gain_im",
              "alter vcin acmag=0", "alter iinj acmag=1",
              f"ac {SWEEP}", f"let transfer_re = real({preamp})", f"let transfer_im = imag({preamp})",
              "wrdata transfer.txt transfer_re transfer_im"]
    return lines


def complex_columns(path):
    frequencies, real, imaginary = measure.read_columns(path, 2)
    return numpy.array(frequencies), numpy.array(real) + 1j * numpy.array(imaginary)


def frozen_spectra(corner, code):
    """Run the frozen decks; returns the op levels and currents, and the
    spectra on one frequency axis."""
    folder = corner.folder / "frozen_levels"
    oscillator.spice.run(frozen_deck(corner, code, 0.0, []), folder)
    outp, outn, vth = measure.read_point(folder / "op.txt", len(OP_VECTORS))[:3]
    difference = 2 * (vth - (outp + outn) / 2)

    folder = corner.folder / "frozen"
    oscillator.spice.run(frozen_deck(corner, code, difference, noise_analyses()), folder)
    levels = dict(zip(OP_VECTORS, measure.read_point(folder / "op.txt", len(OP_VECTORS))))
    if abs(levels["v(outp)"] - levels["v(vth)"]) > LEVEL_TOLERANCE:
        raise measure.MeasureError(f"frozen outp lies {(levels['v(outp)'] - levels['v(vth)']) * 1e3:.2f} mV "
                                   "from vth")
    frequencies, preamp = measure.read_columns(folder / "noise_cmp.txt", 1)
    again, ramp = measure.read_columns(folder / "noise_ramp.txt", 1)
    gain_axis, gain = complex_columns(folder / "gain.txt")
    transfer_axis, transfer = complex_columns(folder / "transfer.txt")
    for axis in (again, gain_axis, transfer_axis):
        if len(axis) != len(frequencies) or numpy.max(numpy.abs(numpy.array(axis) / frequencies - 1)) > 1e-9:
            raise measure.MeasureError("the noise and AC runs of the frozen deck differ in frequency")
    # v(ramp_sp, ramp_sn) is twice the differential current
    ramp_current = numpy.array(ramp) / 2
    return levels, difference, numpy.array(frequencies), numpy.array(preamp), ramp_current, gain, transfer


def ramp_point(corner):
    """Trim at 27 C and 1.2 V, then the trimmed code at the corner's own
    temperature and supply: (code, f_trim, waves there, frequency there)."""
    _, trial, code, f_trim = drift.trim(corner)
    at_trim = (corner.temp, corner.vdd) == (drift.TRIM_TEMP, drift.TRIM_VDD)
    if at_trim:
        waves = trial[(code, drift.TRIM_TEMP, drift.TRIM_VDD)][1]
    else:
        waves = oscillator.run_point(corner, code, label=f"code{code}_corner")
    return code, f_trim, waves, oscillator.frequency(waves, corner.vdd)


def core_view(corner):
    """Wiring capacitors of the pc_ota that the runs simulate, printed."""
    wiring = netlist.wiring_capacitors(corner.netlist_path.read_text(), "pc_ota")
    print(f"core_wiring_caps = {wiring}")


def jitter():
    corner = oscillator.Corner()
    core_view(corner)
    code, f_trim, waves, frequency = ramp_point(corner)
    counts, split = drift.split_point(waves, corner.vdd)
    if split is None:
        raise measure.MeasureError(f"second decisions at code {code}: decisions per period {counts}")
    period = 1e-6 / frequency
    slope = split.slope
    print(f"# trimmed code {code} at 27 C, 1.2 V; jitter at {corner.temp:g} C, {corner.vdd:g} V")

    levels, difference, frequencies, preamp, ramp_current, gain, transfer = frozen_spectra(corner, code)
    current = (levels["i(vrev_sp)"] + levels["i(vsink_sp)"] - levels["i(vrev_sn)"] - levels["i(vsink_sn)"]) / 2
    if not current > 0:
        raise measure.MeasureError(f"the frozen summing current is {current * 1e6:.3f} uA, not into sp")
    low_gain = abs(gain[0])
    at_clock = abs(numpy.interp(1 / period, frequencies, numpy.abs(gain)))
    if not low_gain > 1 or at_clock < FLAT_GAIN * low_gain:
        raise measure.MeasureError(f"preamplifier gain {low_gain:.3g} at {frequencies[0]:g} Hz and {at_clock:.3g} "
                                   "at the clock frequency: no flat band to refer its noise by")

    # comparator-input noise through the preamplifier's band, less the ramp current's share
    total = preamp / low_gain
    integrated = ramp_current * numpy.abs(transfer) / low_gain
    decision, clipped = figures.difference_density(total, integrated)
    start = 1 / period
    band = figures.band_power(frequencies, decision, start, BAND_TOP)
    ramp_share = figures.band_power(frequencies, integrated, start, BAND_TOP) / figures.band_power(
        frequencies, total, start, BAND_TOP)
    above = figures.band_power(frequencies, total, BAND_TOP, SWEEP_STOP) / figures.band_power(
        frequencies, total, start, BAND_TOP)
    crossing = math.sqrt(band) / slope

    window = figures.period_window(period)
    ramp = math.sqrt(figures.weighted_power(frequencies, ramp_current, window, RAMP_START, BAND_TOP,
                                            1 / (GRID_PER_PERIOD * period))) / current
    total_jitter = figures.period_jitter(crossing, ramp)

    print(f"# frozen op: outp {levels['v(outp)']:.4f} V, vth {levels['v(vth)']:.4f} V, outp - outn "
          f"{difference * 1e3:.2f} mV; {clipped} points where the ramp share exceeds the total")
    print(f"# bank capacitance from the ramp: {current / slope * 1e12:.3f} pF each side")
    print(f"code = {code}")
    print(f"f_trim_mhz = {f_trim:.6f}")
    print(f"frequency_mhz = {frequency:.6f}")
    print(f"slope_mv_ns = {slope * 1e-6:.5f}")
    print(f"ramp_ua = {current * 1e6:.4f}")
    print(f"preamp_gain = {low_gain:.4f}")
    print(f"noise_uv = {math.sqrt(band) * 1e6:.2f}")
    print(f"ramp_share_pct = {ramp_share * 100:.2f}")
    print(f"above_band_pct = {above * 100:.2f}")
    print(f"crossing_ps = {crossing * 1e12:.2f}")
    print(f"decision_ps = {math.sqrt(6) * crossing * 1e12:.2f}")
    print(f"ramp_ps = {ramp * 1e12:.2f}")
    print(f"jitter_ps = {total_jitter * 1e12:.2f}")
    print(f"jitter_ppm = {total_jitter / period * 1e6:.1f}")


# ---------------------------------------------------------------- idle current
def idle_point(corner, vdd):
    enable = [(0, 0), (oscillator.EN_RISE, 0), (oscillator.EN_RISE + 2e-9, vdd),
              (EN_FALL, vdd), (EN_FALL + 2e-9, 0)]
    label = f"idle_t{IDLE_TEMP:g}_v{vdd:g}"
    outputs = ("clk", "i(vsup)", "xtop.run")
    text = oscillator.deck(corner, 64, IDLE_TEMP, vdd, stop_us=IDLE_STOP_US, enable=enable, outputs=outputs)
    # trap rings point to point in the supply current once the circuit is quiet
    text, _ = oscillator.other_method(text)
    if "method=gear" not in text:
        raise measure.MeasureError("the idle deck does not run on gear")
    (times, clk, current, run), _ = oscillator.run_deck(text, corner.folder / label, label, len(outputs))
    edges = measure.crossings(times, clk, vdd / 2, "rise")
    if not [edge for edge in edges if edge < EN_FALL]:
        raise measure.MeasureError(f"{label}: clk never rose before en fell")
    late = [edge for edge in edges + measure.crossings(times, clk, vdd / 2, "fall") if edge > IDLE_WINDOW[0]]
    if late:
        raise measure.MeasureError(f"{label}: clk still moves at {late[0] * 1e6:.3f} us")
    if measure.value_at(times, run, IDLE_WINDOW[0]) > vdd / 2:
        raise measure.MeasureError(f"{label}: run is still high in the window")
    # i(vsup) is negative while the source delivers current
    mean, first, second = figures.settled_mean(times, [-value for value in current], *IDLE_WINDOW,
                                               IDLE_RELATIVE, IDLE_FLOOR)
    return mean, first, second


def idle():
    corner = oscillator.Corner()
    core_view(corner)
    supplies = sorted({corner.vdd, IDLE_SUPPLY})
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = dict(zip(supplies, pool.map(lambda vdd: idle_point(corner, vdd), supplies)))
    for vdd, (mean, first, second) in found.items():
        print(f"# en low at {IDLE_TEMP:g} C, {vdd:g} V: {mean * 1e9:.3f} nA from {IDLE_WINDOW[0] * 1e6:g} to "
              f"{IDLE_WINDOW[1] * 1e6:g} us, halves {first * 1e9:.3f} and {second * 1e9:.3f} nA")
    print(f"en_fall_us = {EN_FALL * 1e6:g}")
    for vdd, (mean, _, _) in found.items():
        name = f"idle_{vdd:.2f}".replace(".", "v")
        print(f"{name}_na = {mean * 1e9:.3f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="datasheet characteristics: period jitter or idle current")
    parser.add_argument("--part", choices=("jitter", "idle"), required=True)
    arguments = parser.parse_args()
    try:
        if arguments.part == "jitter":
            jitter()
        else:
            idle()
    except (measure.MeasureError, netlist.NetlistError, oscillator.spice.SimulationError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        sys.exit(1)
