# ----------------------------------------------------------------------------
# stab.py  loop gains of the four feedback loops
# ----------------------------------------------------------------------------
"""Command bench 'stab' of signoff/pintail.toml.

The blocks are wired by ip/pc_top.spice itself, less the latch, whose
outputs are held at phase a, released (q = 1, qb = 0, runr = 1, ena = 1).
Each loop is opened at one point where pc_top joins two ports: V-to-I at
vo/vg of pc_vi, CMFB at cmo/cmi of pc_ota, input servo at svo/svg of
pc_sink, and the integrator's differential loop at the OTA inputs (inp/inn
from sp/sn).  Each point holds a probe: a 0 V source in series and a
current source into the input side, both excited only in AC.  Two AC runs
per loop, one by each source, give the loop gain by double injection:
exact with the break's real loading on both sides, and closed at DC, so
the other loops and the operating point are those of the running circuit.

Frozen mid-ramp, the summing nodes and the outputs carry the reversal
currents with no DC path through the capacitors.  A 1 MH inductor across
sp/sn and one across outp/outn carry them at DC (sp = sn, outp = outn:
the instant the outputs cross) and are open from a few Hz up; they carry
no common-mode current, so the common-mode loops see nothing of them.
The integrator's loop has no DC gain of its own (sp and sn reach ground
only through the servo's averaging resistors): it is a band-pass, read
from its mid-band peak up.

Every loop is run at codes 0 and 127 and the lower margin is printed.  The
CMFB sense network (averaging resistors, bypass capacitors and the
amplifier's gate load) is printed as its lag at the CMFB crossover and as
the single pole with that lag.  At the operating point every OTA device
and every bias output device carrying current, diodes aside, must keep Vds
above Vdsat; sat_violations counts those that do not.
"""
import sys

import measure
import netlist
import oscillator

CODES = (0, 127)
FIXTURE_L = "1e6"
LEAST_CURRENT = 50e-9
SWEEP = "dec 40 100 10g"
BAND_PASS = ("int",)
# loop: the input ports opened, each (cell, port, sign of its injection)
BREAKS = {
    "vi": (("pc_vi", "vg", 1),),
    "cmfb": (("pc_ota", "cmi", 1),),
    "servo": (("pc_sink", "svg", 1),),
    "int": (("pc_ota", "inp", 1), ("pc_ota", "inn", -1)),
}
# latch outputs in phase a, released
LOGIC = {"q": "{vdd}", "qb": "0", "qs": "{vdd}", "qbs": "0", "runr": "{vdd}", "ena": "{vdd}"}
LATCH_INPUTS = ("vdd", "vss", "en", "run", "sb", "rb")
FIXTURES = (("sp", "sn"), ("outp", "outn"))
OP_NODES = ("sp", "sn", "outp", "outn", "vcmo", "vcmi", "vth", "xota.sense", "cmfb", "servo",
            "vi_gate", "xvi.vs", "xvi.vp", "xsink.cm", "xota.tail", "xota.fold_p", "xota.fold_n",
            "xota.vbn", "iota", "xota.vbp_cascode", "snk", "asnk", "isrc", "iasrc")
SENSE = ("xota.sense", "outp", "outn")


# ---------------------------------------------------------------- wiring
def top_wiring(cells_text, top=None):
    """pc_top's instance lines at the top level, the latch left out, each
    break's input port moved onto a net of its own.  Returns the lines and
    {loop: [(driven net, input net, sign)]}.  top is ip/pc_top.spice's text
    unless given."""
    top = (oscillator.ROOT / "ip" / "pc_top.spice").read_text() if top is None else top
    body, inside, ports = [], False, None
    for line in netlist.logical_lines(top):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == "pc_top":
            inside, ports = True, [word.lower() for word in words[2:]]
            continue
        if head.startswith(".ends") and inside:
            break
        if inside:
            body.append(line)
    if not body or "vss" not in ports:
        raise netlist.NetlistError("ip/pc_top.spice has no pc_top body")
    lines, breaks, latches = [], {loop: [] for loop in BREAKS}, 0
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            lines.append(" ".join("0" if word.lower() == "vss" else word for word in words))
            continue
        nets = [word for word in words[1:] if "=" not in word]
        cell = nets[-1].lower()
        nets = ["0" if net.lower() == "vss" else net for net in nets[:-1]]
        if cell == "pc_latch":
            latches += 1
            latch_nets = dict(zip(netlist.subckt_ports(cells_text, cell), nets))
            continue
        for loop, opened in BREAKS.items():
            for opened_cell, port, sign in opened:
                if opened_cell != cell:
                    continue
                ports_of_cell = netlist.subckt_ports(cells_text, cell)
                if port not in ports_of_cell:
                    raise netlist.NetlistError(f"{cell} has no port {port}")
                index = ports_of_cell.index(port)
                driven = nets[index]
                nets[index] = f"{driven}_in"
                breaks[loop].append((driven, nets[index], sign))
        values = [word for word in words[1:] if "=" in word]
        lines.append(" ".join([words[0]] + nets + [cell] + values))
    if latches != 1:
        raise netlist.NetlistError(f"pc_top holds {latches} latches, expected one")
    used = {word.lower() for line in lines for word in line.split()[1:]}
    for net in LOGIC:
        if net not in used:
            raise netlist.NetlistError(f"latch output {net} drives nothing in pc_top")
    for port, net in latch_nets.items():
        if port not in LATCH_INPUTS and net.lower() in used and net.lower() not in LOGIC:
            raise netlist.NetlistError(f"latch output {port} drives {net} in pc_top, which the bench does not hold")
    for loop, opened in BREAKS.items():
        if len(breaks[loop]) != len(opened):
            raise netlist.NetlistError(f"loop {loop}: {len(breaks[loop])} break points in pc_top, "
                                       f"expected {len(opened)}")
    return lines, breaks


def probe_names(loop, index):
    return f"vprobe_{loop}{index}", f"iprobe_{loop}{index}"


# ---------------------------------------------------------------- deck
def loop_deck(corner, code, device_probes):
    cells_text = corner.netlist_path.read_text()
    wiring, breaks = top_wiring(cells_text)
    lines = [f"pintail-clock loop gains, code {code}", corner.header_at(),
             f".include {corner.netlist_path}",
             "vsup vdd 0 {vdd}",
             "vrefs vrx 0 0.3",
             "rref vrx vref 10k"]
    lines += oscillator.code_sources(code)
    for net, level in LOGIC.items():
        lines += [f"vl_{net} lx_{net} 0 {level}", f"rl_{net} lx_{net} {net} 1k"]
    lines += wiring
    lines.append("* probes: 0 V in series, a current into the input side")
    for loop, points in breaks.items():
        for index, (driven, entry, _) in enumerate(points):
            voltage, current = probe_names(loop, index)
            lines += [f"{voltage} {entry} {driven} dc 0 ac 0", f"{current} 0 {entry} dc 0 ac 0"]
    lines.append("* reversal currents at DC, open in AC")
    for index, (one, other) in enumerate(FIXTURES):
        lines.append(f"lfix{index} {one} {other} {FIXTURE_L}")
    lines += [".control", "op",
              "wrdata op.txt " + " ".join([f"v({node})" for node in OP_NODES] + ["i(vsup)"]
                                          + list(device_probes))]
    for loop, points in breaks.items():
        vectors = []
        for index, (driven, entry, _) in enumerate(points):
            vectors += [f"v({driven})", f"v({entry})", f"i({probe_names(loop, index)[0]})"]
        vectors += [f"v({node})" for node in SENSE]
        for kind, position in (("v", 0), ("i", 1)):
            sources = [probe_names(loop, index)[position] for index in range(len(points))]
            # one parameter an alter: ngspice drops the rest of the line
            for source, (_, _, sign) in zip(sources, points):
                lines += [f"alter {source} acmag=1", f"alter {source} acphase={0 if sign > 0 else 180}"]
            lines.append(f"ac {SWEEP}")
            names = []
            for number, vector in enumerate(vectors):
                lines += [f"let re{number} = real({vector})", f"let im{number} = imag({vector})"]
                names += [f"re{number}", f"im{number}"]
            lines.append(f"wrdata {loop}_{kind}.txt " + " ".join(names))
            lines += [f"alter {source} acmag=0" for source in sources]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", breaks


# ---------------------------------------------------------------- reading
def read_run(path, count):
    columns = measure.read_columns(path, 2 * count)
    vectors = [[complex(re, im) for re, im in zip(columns[1 + 2 * n], columns[2 + 2 * n])]
               for n in range(count)]
    return columns[0], vectors


def loop_gain(folder, loop, points):
    """Frequencies, loop gain T and the sense network's response."""
    count = 3 * len(points) + len(SENSE)
    frequencies, by_voltage = read_run(folder / f"{loop}_v.txt", count)
    again, by_current = read_run(folder / f"{loop}_i.txt", count)
    if again != frequencies:
        raise measure.MeasureError(f"{folder}: the two injections of {loop} differ in frequency")
    signs = [sign for _, _, sign in points]

    def weighted(vectors, offset):
        return [sum(sign * vectors[3 * index + offset][step] for index, sign in enumerate(signs))
                for step in range(len(frequencies))]

    driven, entry = weighted(by_voltage, 0), weighted(by_voltage, 1)
    through = weighted(by_current, 2)
    gain = measure.double_injection(driven, entry, through, len(points))
    sense, outp, outn = by_voltage[-3:]
    response = [s / ((p + n) / 2) for s, p, n in zip(sense, outp, outn)]
    return frequencies, gain, response


def from_peak(frequencies, values):
    """The record from its largest magnitude up."""
    start = max(range(len(values)), key=lambda index: abs(values[index]))
    return frequencies[start:], values[start:]


def saturation_probes(corner):
    """(device, [vds, vdss, ids probes]) of every OTA device and bias output
    device.  Diode-connected devices are left out: Vds = Vgs keeps them
    saturated, while PSP's Vdsat of a weakly inverted diode can exceed its Vgs."""
    text = corner.netlist_path.read_text()
    schematic = (oscillator.ROOT / "ip" / "pc_ota.spice").read_text()
    target = {device["name"]: device for device in netlist.devices(text, "pc_ota")}
    mapping = netlist.match(netlist.devices(schematic, "pc_ota"), list(target.values()))
    chosen = [("xota.", target[hit]) for hits in mapping.values() for hit in hits]
    outputs = {"isrc", "iasrc", "ithr", "iota", "isnk", "iserv", "icmp", "igm"}
    sources = [("xvi.", device) for device in netlist.devices(text, "pc_vi") if device["d"] in outputs]
    if len(sources) < len(outputs):
        raise measure.MeasureError(f"pc_vi has {len(sources)} output devices, expected {len(outputs)}")
    sinks = [("xsink.", device) for device in netlist.devices(text, "pc_sink")
             if device["d"] in ("snk", "asnk")]
    if len(sinks) < 2:
        raise measure.MeasureError("pc_sink has no devices draining snk and asnk")
    chosen += sources + sinks
    return [(path + device["name"],
             [netlist.probe(path, device["name"], device["model"], quantity) for quantity in ("vds", "vdss", "ids")])
            for path, device in chosen if device["d"] != device["g"]]


def operating_point(folder, devices):
    """Node levels (V), supply current (A) and {device: Vds - Vdsat (V)} of
    every checked device carrying current."""
    flat = [probe for _, probes in devices for probe in probes]
    values = measure.read_point(folder / "op.txt", len(OP_NODES) + 1 + len(flat))
    levels = dict(zip(OP_NODES, values))
    supply = values[len(OP_NODES)]
    found = dict(zip(flat, values[len(OP_NODES) + 1:]))
    margins = {}
    for name, (vds, vdss, ids) in devices:
        if abs(found[ids]) > LEAST_CURRENT:
            margins[name] = abs(found[vds]) - abs(found[vdss])
    return levels, supply, margins


# ---------------------------------------------------------------- main
def main():
    corner = oscillator.Corner()
    devices = saturation_probes(corner)
    flat = [probe for _, probes in devices for probe in probes]
    margins, crossovers, lags, violations, least = {}, {}, {}, set(), {}
    for code in CODES:
        folder = corner.folder / f"code{code}"
        deck, breaks = loop_deck(corner, code, flat)
        oscillator.spice.run(deck, folder)
        levels, supply, saturation = operating_point(folder, devices)
        print(f"# code {code} operating point (V): "
              + ", ".join(f"{node} {level:.4f}" for node, level in levels.items()))
        print(f"# code {code} supply current {-supply * 1e6:.2f} uA")
        if not saturation:
            raise measure.MeasureError(f"code {code}: no checked device carries current")
        violations.update(name for name, margin in saturation.items() if margin < 0)
        name = min(saturation, key=saturation.get)
        if not least or saturation[name] < least["margin"]:
            least = {"device": name, "margin": saturation[name], "code": code}
        for loop, points in breaks.items():
            frequencies, gain, sense = loop_gain(folder, loop, points)
            kept, gain = from_peak(frequencies, gain) if loop in BAND_PASS else (frequencies, gain)
            crossover, margin = measure.phase_margin(kept, gain)
            print(f"# code {code} {loop}: |T| {abs(gain[0]):.1f} at {kept[0]:.3g} Hz, "
                  f"crossover {crossover / 1e6:.4f} MHz, margin {margin:.2f} deg")
            key = (loop, code)
            margins[key], crossovers[key] = margin, crossover
            if loop == "cmfb":
                lags[code] = measure.lag_degrees(frequencies, sense, crossover)
    for name in sorted(violations):
        print(f"# out of saturation at the operating point: {name}")
    print(f"# least Vds - Vdsat: {least['device']} at code {least['code']}")

    def worst(loop):
        return min(((margins[(loop, code)], crossovers[(loop, code)]) for code in CODES))

    for loop in ("int", "cmfb", "servo", "vi"):
        print(f"f_{loop}_mhz = {worst(loop)[1] / 1e6:.4f}")
    print(f"pm_int_deg = {worst('int')[0]:.2f}")
    print(f"pm_cmfb_deg = {worst('cmfb')[0]:.2f}")
    print(f"pm_servo_deg = {worst('servo')[0]:.2f}")
    print(f"pm_vi_deg = {worst('vi')[0]:.2f}")
    code = max(lags, key=lags.get)
    sense_lag = lags[code]
    print(f"sense_lag_deg = {sense_lag:.3f}")
    if sense_lag >= 90:
        # the lag row judges this case; the figure stays printed
        print(f"# sense network lags {sense_lag:.1f} deg at the CMFB crossover: more than one pole")
    elif sense_lag > 0:
        pole = measure.equivalent_pole_hz(crossovers[("cmfb", code)], sense_lag)
        print(f"sense_pole_mhz = {pole / 1e6:.4f}")
        print(f"sense_pole_ratio = {pole / crossovers[('cmfb', code)]:.3f}")
    else:
        print("# sense network leads at the CMFB crossover: no equivalent pole")
    print(f"sat_margin_mv = {least['margin'] * 1e3:.1f}")
    print(f"sat_violations = {len(violations)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, oscillator.spice.SimulationError) as error:
        print(f"stab: {error}", file=sys.stderr)
        sys.exit(1)
