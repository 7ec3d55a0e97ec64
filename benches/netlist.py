# ----------------------------------------------------------------------------
# netlist.py  find a cell's transistors by their terminal nets
# ----------------------------------------------------------------------------
"""Reads the MOS devices of one subcircuit from a SPICE netlist, and maps the
devices of the hand-written schematic onto those of another netlist of the
same cell (an extracted one renames devices but keeps net names)."""
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, cell):
    """Port names of subcircuit `cell`, lower case."""
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"subcircuit {cell} not found")


def body(text, cell):
    """Logical lines of subcircuit `cell` between its .subckt and .ends."""
    lines, inside, seen = [], False, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, seen = True, True
            continue
        if head.startswith(".ends") and inside:
            inside = False
            continue
        if inside:
            lines.append(line)
    if not seen:
        raise NetlistError(f"subcircuit {cell} not found")
    return lines


def wiring_capacitors(text, cell):
    """Capacitor elements (C lines) in subcircuit `cell`: an extractor's
    wiring capacitance. The project's schematics draw every capacitor as a
    kit subcircuit (cap_cmim or cparasitic), so they hold none."""
    return sum(1 for line in body(text, cell) if line.split()[0].lower().startswith("c"))


def devices(text, cell):
    """MOS devices of subcircuit `cell`: a list of dicts with name, model and
    nets d, g, s, b (lower case)."""
    found = []
    for line in body(text, cell):
        words = line.split()
        if words[0].startswith("."):
            continue
        nets_and_model = [word for word in words[1:] if "=" not in word]
        models = [word.lower() for word in nets_and_model if word.lower() in MOS_MODELS]
        if not models:
            continue
        if len(nets_and_model) < 5:
            raise NetlistError(f"device line with too few nets: {line}")
        d, g, s, b = (net.lower() for net in nets_and_model[:4])
        found.append({"name": words[0].lower(), "model": models[0], "d": d, "g": g, "s": s, "b": b})
    if not found:
        raise NetlistError(f"subcircuit {cell} has no MOS device")
    return found


def match(reference, target):
    """For each reference device, the target devices with the same model, gate
    and drain/source nets (either way round).  A reference device with no
    match raises NetlistError."""
    mapping = {}
    for device in reference:
        pair = {device["d"], device["s"]}
        hits = [other["name"] for other in target
                if other["model"] == device["model"] and other["g"] == device["g"]
                and {other["d"], other["s"]} == pair]
        if not hits:
            raise NetlistError(f"device {device['name']} ({device['model']}, d={device['d']} "
                               f"g={device['g']} s={device['s']}) not found in the netlist")
        mapping[device["name"]] = hits
    return mapping


def probe(path, name, model, quantity):
    """ngspice operating-point vector of a kit MOS inside instance path `path`."""
    if not re.fullmatch(r"[a-z0-9_.]+", path + name):
        raise NetlistError(f"unexpected characters in {path}{name}")
    inner = "n" + model
    return f"@n.{path}{name}.{inner}[{quantity}]"
