# ----------------------------------------------------------------------------
# tail.py  frequency sensitivity to the integrator OTA's tail current
# ----------------------------------------------------------------------------
"""Command bench 'tail' of signoff/pintail.toml.

Runs the oscillator at code 64, at the corner's own temperature and supply,
three times: on the cells as given, and on copies of them in which the
OTA's tail device (xm_tail of pc_ota, found by its nets) is 0.8 and 1.2
times as wide.  With the output-side current copies of pc_rev carrying the
capacitor current, the OTA's gm should barely move the frequency.  Prints
the three frequencies and the larger change in percent.
"""
import copy
import re
import sys

import measure
import netlist
import oscillator

CODE = 64
FACTORS = {"low": 0.8, "high": 1.2}
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def tail_names(text):
    """Names of pc_ota's tail devices in text, matched to the schematic's xm_tail by their nets."""
    schematic = (oscillator.ROOT / "ip" / "pc_ota.spice").read_text()
    reference = [device for device in netlist.devices(schematic, "pc_ota") if device["name"] == "xm_tail"]
    if len(reference) != 1:
        raise netlist.NetlistError("ip/pc_ota.spice has no single xm_tail")
    return netlist.match(reference, netlist.devices(text, "pc_ota"))["xm_tail"]


def scale_width(text, cell, names, factor):
    """text with the w= of each named device of subcircuit cell times factor."""
    lines = text.splitlines()
    inside, pending, scaled = False, None, set()
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            continue
        if head.startswith(".ends"):
            inside = False
        if not inside:
            continue
        if head in names:
            pending = head
        elif not head.startswith("+"):
            pending = None
        if pending and pending not in scaled:
            match = re.search(r"\bw\s*=\s*([0-9.]+(?:e[-+]?[0-9]+)?)([mun]?)\b", line, re.I)
            if match:
                metres = float(match.group(1)) * UNITS[match.group(2).lower()] * factor
                lines[index] = line[:match.start()] + f"w={metres * 1e6:.6g}u" + line[match.end():]
                scaled.add(pending)
    missing = set(names) - scaled
    if missing:
        raise netlist.NetlistError(f"no w= found for {', '.join(sorted(missing))} in {cell}")
    return "\n".join(lines) + "\n"


def main():
    corner = oscillator.Corner()
    text = corner.netlist_path.read_text()
    names = tail_names(text)
    frequencies = {}
    waves = oscillator.run_point(corner, CODE, label="nominal")
    frequencies["nominal"] = oscillator.frequency(waves, corner.vdd)
    for label, factor in FACTORS.items():
        patched = copy.copy(corner)
        patched.netlist_path = corner.folder / f"cells_tail_{label}.spice"
        patched.netlist_path.write_text(scale_width(text, "pc_ota", names, factor))
        waves = oscillator.run_point(patched, CODE, label=f"tail_{label}")
        frequencies[label] = oscillator.frequency(waves, corner.vdd)
        print(f"# tail width x{factor:g}: {frequencies[label]:.6f} MHz")

    shifts = [measure.error_pct(frequencies[label], frequencies["nominal"]) for label in FACTORS]
    print(f"f_nominal_mhz = {frequencies['nominal']:.6f}")
    print(f"f_tail_low_mhz = {frequencies['low']:.6f}")
    print(f"f_tail_high_mhz = {frequencies['high']:.6f}")
    print(f"tail_shift_pct = {max(abs(shift) for shift in shifts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, oscillator.spice.SimulationError) as error:
        print(f"tail: {error}", file=sys.stderr)
        sys.exit(1)
