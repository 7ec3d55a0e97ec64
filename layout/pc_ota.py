# ----------------------------------------------------------------------------
# pc_ota.py  drawn layout of the integrator OTA core
# ----------------------------------------------------------------------------
"""Usage: klayout -zz -r layout/pc_ota.py, with KLAYOUT_PATH at the kit's
klayout folder; $PYTHON_EXE layout/pc_ota.py works too. PC_OTA_GDS moves the
output, and PC_OTA_PNG also saves a picture of the layout."""
import os
import struct
import sys
import zlib

import pya

OUT = os.environ.get("PC_OTA_GDS", "build/gds/pc_ota.gds")
PICTURE = os.environ.get("PC_OTA_PNG")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def fail(message):
    print(f"pc_ota.py: {message}", file=sys.stderr)
    sys.exit(1)


# Outside KLayout the kit's PCell library has to be loaded by hand
if pya.Library.library_by_name("SG13_dev") is None:
    sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        fail(f"the kit's PCell library does not load: {error}")

# ---------------------------------------------------------------- rows
# y is the bottom of the devices' active area; the gate bar sits on the
# gate side, and source strips on the rail net run to the rail side.
ROWS = {
    "n2": dict(y=0.0,  gate="top",    rail="vss", rail_y=-1.5),
    "n1": dict(y=9.0,  gate="top",    rail="vss", rail_y=7.5),
    "p1": dict(y=30.5, gate="bottom", rail=None,  rail_y=None),
    "p2": dict(y=39.5, gate="bottom", rail="vdd", rail_y=49.5),
}

# tap rails: name, PCell, x, y (active lower left), length, net
RAILS = [
    ("tap_n2", "ptap1", -16.5, -2.0, 60.5, "vss"),
    ("tap_n1", "ptap1", -16.5,  7.0, 65.5, "vss"),
    ("tap_p1", "ntap1",  -2.5, 36.5, 42.5, "vdd"),
    ("tap_p2", "ntap1",  -2.5, 49.0, 42.5, "vdd"),
]
NWELL = (-3.2, 29.5, 40.7, 50.5)

# ---------------------------------------------------------------- devices
# name, PCell, w, l, ng, row, x, drain, gate, source; strap heights (um above
# the active bottom) for source and drain, None where the strip goes to the
# rail or where the default of half the finger height serves. ng is the drawn
# finger count, which may differ from the schematic's: LVS merges fingers.
DEVICES = [
    # n2: sinks, tail, bias diodes and switches, sources on vss
    ("xm_off_outp",    "nmos", 0.3,  1.0,  1, "n2", -16.0,  "outp",        "en_b",        "vss",       None, None),
    ("xm_off_outn",    "nmos", 0.3,  1.0,  1, "n2", -14.0,  "outn",        "en_b",        "vss",       None, None),
    ("xm_off_inp",     "nmos", 0.3,  1.0,  1, "n2", -12.0,  "inp",         "en_b",        "vss",       None, None),
    ("xm_off_inn",     "nmos", 0.3,  1.0,  1, "n2", -10.0,  "inn",         "en_b",        "vss",       None, None),
    ("xm_off_ncgp",    "nmos", 1.0,  0.13, 1, "n2",  -8.0,  "ncg_p",       "en_b",        "vss",       None, None),
    ("xm_off_ncgn",    "nmos", 1.0,  0.13, 1, "n2",  -6.5,  "ncg_n",       "en_b",        "vss",       None, None),
    ("xm_boost_p",     "nmos", 4.4,  1.0,  1, "n2",  -3.5,  "ncg_p",       "sink_p",      "vss",       None, None),
    ("xm_sink_p",      "nmos", 21.6, 1.0,  4, "n2",  -1.0,  "sink_p",      "vbn",         "vss",       None, None),
    ("xm_tail",        "nmos", 21.6, 1.0,  4, "n2",   5.62, "tail",        "vbn",         "vss",       None, None),
    ("xm_sink_n",      "nmos", 21.6, 1.0,  4, "n2",  12.24, "sink_n",      "vbn",         "vss",       None, None),
    ("xm_boost_n",     "nmos", 4.4,  1.0,  1, "n2",  18.88, "ncg_n",       "sink_n",      "vss",       None, None),
    ("xm_cm_tail",     "nmos", 33.6, 1.0,  6, "n2",  22.0,  "cmfb_tail",   "vbn",         "vss",       None, None),
    ("xm_bias",        "nmos", 5.4,  1.0,  1, "n2",  32.0,  "vbn",         "vbn",         "vss",       None, None),
    ("xm_fbias",       "nmos", 5.4,  1.0,  1, "n2",  34.5,  "vbf",         "vbf",         "vss",       None, None),
    ("xm_pbias_sink",  "nmos", 5.4,  1.0,  1, "n2",  37.0,  "vbp_cascode", "vbf",         "vss",       None, None),
    ("xm_off_vbn",     "nmos", 1.0,  0.13, 1, "n2",  39.5,  "vbn",         "en_b",        "vss",       None, None),
    ("xm_off_vbf",     "nmos", 1.0,  0.13, 1, "n2",  41.0,  "vbf",         "en_b",        "vss",       None, None),
    ("xm_en_n",        "nmos", 0.5,  0.13, 1, "n2",  42.5,  "en_b",        "en",          "vss",       None, None),
    # n1: NMOS cascodes, ABBA input pair with dummies, CMFB pair
    ("xm_ncas_p",      "nmos", 9.45, 0.5,  2, "n1",   0.0,  "outp",        "ncg_p",       "sink_p",    1.2,  3.5),
    ("dummy_in_l",     "nmos", 4.9,  0.5,  1, "n1",   3.5,  "vss",         "vss",         "vss",       None, None),
    ("xm_in_p.a",      "nmos", 4.9,  0.5,  1, "n1",   5.28, "fold_n",      "inp",         "tail",      1.0,  2.45),
    ("xm_in_n.a",      "nmos", 4.9,  0.5,  1, "n1",   7.06, "fold_p",      "inn",         "tail",      1.0,  3.9),
    ("xm_in_n.b",      "nmos", 4.9,  0.5,  1, "n1",   8.84, "fold_p",      "inn",         "tail",      1.0,  3.9),
    ("xm_in_p.b",      "nmos", 4.9,  0.5,  1, "n1",  10.62, "fold_n",      "inp",         "tail",      1.0,  2.45),
    ("dummy_in_r",     "nmos", 4.9,  0.5,  1, "n1",  12.4,  "vss",         "vss",         "vss",       None, None),
    ("xm_ncas_n",      "nmos", 9.45, 0.5,  2, "n1",  15.0,  "outn",        "ncg_n",       "sink_n",    1.2,  3.5),
    ("xm_cm_ref",      "nmos", 16.1, 1.0,  4, "n1",  21.0,  "cmo",         "vcmo",        "cmfb_tail", 1.0,  3.0),
    ("xm_cm_sense",    "nmos", 16.1, 1.0,  4, "n1",  28.0,  "cmfb_dump",   "sense",       "cmfb_tail", 1.0,  3.0),
    ("xm_pbias_ref",   "nmos", 5.4,  1.0,  1, "n1",  36.0,  "vbp_diode",   "vbf",         "vss",       None, None),
    ("xm_pbias_gm",    "nmos", 5.4,  1.0,  1, "n1",  46.0,  "pbias_t",     "vbn",         "vss",       None, None),
    # p1: PMOS cascodes
    ("xm_pcas_p",      "pmos", 38.0, 0.5,  8, "p1",  -2.0,  "outp",        "vbp_cascode", "fold_p",    3.5,  1.2),
    ("xm_pcas_n",      "pmos", 38.0, 0.5,  8, "p1",  11.72, "outn",        "vbp_cascode", "fold_n",    3.5,  1.2),
    # p2: folding sources, boost loads, CMFB loads, bias diode and switches, sources on vdd
    ("xm_fold_p",      "pmos", 49.8, 0.5,  6, "p2",  -1.0,  "fold_p",      "cmi",         "vdd",       None, None),
    ("xm_bload_p",     "pmos", 7.5,  0.5,  1, "p2",   5.8,  "ncg_p",       "vbp_diode",   "vdd",       None, None),
    ("xm_bload_n",     "pmos", 7.5,  0.5,  1, "p2",  10.08, "ncg_n",       "vbp_diode",   "vdd",       None, None),
    ("xm_fold_n",      "pmos", 49.8, 0.5,  6, "p2",  12.48, "fold_n",      "cmi",         "vdd",       None, None),
    ("xm_cm_load",     "pmos", 24.9, 0.5,  3, "p2",  20.0,  "cmo",         "cmo",         "vdd",       None, None),
    ("xm_cm_dump",     "pmos", 24.9, 0.5,  3, "p2",  24.5,  "cmfb_dump",   "cmfb_dump",   "vdd",       None, None),
    ("xm_pbias_diode", "pmos", 8.3,  0.5,  1, "p2",  29.0,  "vbp_diode",   "vbp_diode",   "vdd",       None, None),
    ("xm_en_p",        "pmos", 1.0,  0.13, 1, "p2",  31.5,  "en_b",        "en",          "vdd",       None, None),
    ("xm_off_cmo",     "pmos", 1.0,  0.13, 1, "p2",  33.0,  "cmo",         "en",          "vdd",       None, None),
    ("xm_off_vbp",     "pmos", 1.0,  0.13, 1, "p2",  34.5,  "vbp_diode",   "en",          "vdd",       None, None),
    ("xm_pbias_sdiode", "pmos", 14.3, 0.5, 2, "p2",  36.0,  "vbp_string",  "vbp_string",  "vdd",       None, None),
    ("xm_off_vbs",     "pmos", 1.0,  0.13, 1, "p2",  39.0,  "vbp_string",  "en",          "vdd",       None, None),
]
# The input pair's second device of each side is drawn mirrored (drain strip
# on the left), so that the row reads S D | D S | S D | D S.
MIRRORED = {"xm_in_n.a", "xm_in_p.b"}

# ---------------------------------------------------------------- band
# Metal4 tracks from the bottom of the band up, 0.6 um apart
BAND_Y = 15.5
TRACKS = ["vss", "vbn", "vbf", "inn", "inp", "sense", "igm", "iota", "en_b", "en",
          "ncg_n", "ncg_p", "outn", "outp", "vbp_cascode", "fold_n", "fold_p",
          "vbp_diode", "cmo", "cmfb_dump", "cmi", "vdd", "vbp_string", "pbias_t"]
TRACK_PITCH = 0.6

# Metal3 verticals: net, x, device terminals tapped on the way. A net with
# a track runs on to it.
DROPS = [
    # n2 switches
    ("outp",        -14.47, ["xm_off_outp.d"]),
    ("outn",        -12.47, ["xm_off_outn.d"]),
    ("inp",         -10.47, ["xm_off_inp.d"]),
    ("inn",          -8.47, ["xm_off_inn.d"]),
    ("en_b",        -15.16, ["xm_off_outp.g"]),
    ("ncg_p",        -7.34, ["xm_off_ncgp.d"]),
    ("ncg_n",        -5.84, ["xm_off_ncgn.d"]),
    ("en_b",         -6.6,  ["xm_off_ncgp.g"]),
    # boost amplifiers and sinks
    ("ncg_p",        -1.97, ["xm_boost_p.d"]),
    ("sink_p",       -1.4,  ["xm_sink_p.d", "xm_boost_p.g"]),
    ("sink_p",        1.2,  ["xm_sink_p.d", "xm_ncas_p.s"]),
    ("ncg_n",        20.41, ["xm_boost_n.d"]),
    ("sink_n",       18.46, ["xm_sink_n.d", "xm_boost_n.g"]),
    ("sink_n",       15.86, ["xm_sink_n.d", "xm_ncas_n.s"]),
    ("tail",          8.53, ["xm_tail.d", "xm_in_p.a.s"]),
    # NMOS cascodes
    ("outp",          1.03, ["xm_ncas_p.d"]),
    ("ncg_p",         0.4,  ["xm_ncas_p.g"]),
    ("outn",         16.03, ["xm_ncas_n.d"]),
    ("ncg_n",        16.66, ["xm_ncas_n.g"]),
    # input pair
    ("inp",           5.87, ["xm_in_p.a.g"]),
    ("inn",           7.65, ["xm_in_n.a.g"]),
    ("inn",           9.43, ["xm_in_n.b.g"]),
    ("inp",          11.21, ["xm_in_p.b.g"]),
    ("fold_n",        8.54, ["xm_in_p.a.d"]),
    ("fold_p",       10.32, ["xm_in_n.a.d"]),
    # CMFB
    ("cmfb_tail",    27.0,  ["xm_cm_tail.d", "xm_cm_ref.s"]),
    ("cmo",          24.0,  ["xm_cm_ref.d"]),
    ("cmfb_dump",    31.0,  ["xm_cm_sense.d"]),
    ("sense",        30.22, ["xm_cm_sense.g"]),
    # bias diodes, pbias sink, power-down switches
    ("vbn",          33.53, ["xm_bias.d", "xm_bias.g"]),
    ("vbf",          36.03, ["xm_fbias.d", "xm_fbias.g", "xm_pbias_ref.g"]),
    ("vbp_diode",    37.53, ["xm_pbias_ref.d"]),
    ("pbias_t",      47.53, ["xm_pbias_gm.d"]),
    ("vbn",          46.84, ["xm_pbias_gm.g"]),
    ("vbp_cascode",  38.53, ["xm_pbias_sink.d"]),
    ("vbn",          40.16, ["xm_off_vbn.d"]),
    ("en_b",         40.9,  ["xm_off_vbn.g"]),
    ("vbf",          41.66, ["xm_off_vbf.d"]),
    ("en",           42.905, ["xm_en_n.g"]),
    ("en_b",         43.6,  ["xm_en_n.d"]),
    # PMOS cascodes and folding sources
    ("outp",          0.4,  ["xm_pcas_p.d"]),
    ("fold_p",        2.0,  ["xm_fold_p.d", "xm_pcas_p.s"]),
    ("cmi",           3.2,  ["xm_fold_p.g"]),
    ("vbp_cascode",   4.75, ["xm_pcas_p.g"]),
    ("outn",         16.66, ["xm_pcas_n.d"]),
    ("fold_n",       15.06, ["xm_fold_n.d", "xm_pcas_n.s"]),
    ("cmi",          13.86, ["xm_fold_n.g"]),
    ("vbp_cascode",  12.31, ["xm_pcas_n.g"]),
    # boost loads, CMFB loads, PMOS bias and switches
    ("ncg_p",         6.83, ["xm_bload_p.d"]),
    ("ncg_n",        11.11, ["xm_bload_n.d"]),
    ("vbp_diode",     8.53, ["xm_bload_p.g"]),
    ("cmo",          21.47, ["xm_cm_load.d", "xm_cm_load.g"]),
    ("cmfb_dump",    25.97, ["xm_cm_dump.d", "xm_cm_dump.g"]),
    ("vbp_diode",    30.03, ["xm_pbias_diode.d", "xm_pbias_diode.g"]),
    ("en",           32.6,  ["xm_en_p.g"]),
    ("en_b",         31.7,  ["xm_en_p.d"]),
    ("cmo",          33.66, ["xm_off_cmo.d"]),
    ("vbp_diode",    35.16, ["xm_off_vbp.d"]),
    ("vbp_string",   37.03, ["xm_pbias_sdiode.d", "xm_pbias_sdiode.g", "xm_off_vbs.d"]),
    ("en",           39.405, ["xm_off_vbs.g"]),
]

# Supply verticals at the left edge join the tap rails to the band
SUPPLY_X = -19.0

# ---------------------------------------------------------------- capacitors
# name, side (um), top-plate net, bottom-plate net, x, MIM bottom y. The top
# plate leaves by a TopMetal1 tab to a Metal5 island right of the cap.
CAPS = [
    ("xc_nbias",   11.5, "igm",  "vss",         -17.0, 15.8),
    ("xc_fbias",   11.5, "iota", "vss",           0.0, 15.8),
    ("xc_pbias",   11.5, "vdd",  "vbp_cascode",  16.5, 15.8),
    ("xc_sense_p",  6.3, "outp", "sense",        33.0, 18.0),
    ("xc_sense_n",  6.3, "outn", "sense",        44.5, 17.5),
]

# ---------------------------------------------------------------- resistors
# CMFB sense: two rhigh of 930 um, each as 20 straight segments of 46.5 um
# joined in Metal1; outp, sense and outn heads are at the bottom.
SENSE_X, SENSE_Y, SENSE_PITCH = 55.0, -1.0, 1.4
SENSE_SEGMENTS, SENSE_LENGTH, SENSE_WIDTH = 20, 46.5, 0.5

# pc_runit units: rppd and rhigh of ip/pc_runit.spice side by side,
# joined at the top. a is the rppd bottom head, b the rhigh bottom head.
RUNIT_X, RUNIT_Y, RUNIT_PITCH = -70.0, -3.0, 4.0
# The schematic's rhigh of 0.544 um is off the 5 nm grid; 0.545 um is within
# the 1% that LVS allows.
RPPD = dict(w=0.5, l=36.46)
RHIGH = dict(w=1.0, l=0.545)
RUNITS = [  # name, a, b
    ("xr_nbias1", "igm",     "nbias_1"),
    ("xr_nbias2", "nbias_1", "nbias_2"),
    ("xr_nbias3", "nbias_2", "vbn"),
    ("xr_fbias1", "iota",    "fbias_1"),
    ("xr_fbias2", "fbias_1", "fbias_2"),
    ("xr_fbias3", "fbias_2", "vbf"),
    ("xr_pbias1", "vbp_string", "pbias_t"),
    ("xr_pbias2", "vbp_string", "pbias_t"),
    ("xr_pbias3", "vbp_string", "pbias_t"),
    ("xr_pbias4", "pbias_t", "pbias_1"),
    ("xr_pbias5", "pbias_1", "vbp_cascode"),
    ("xr_pbias6", "pbias_1", "vbp_cascode"),
]

# ports other than supplies are labelled on their Metal4 track; vcmo on its gate strap
PORTS = ["vdd", "vss", "en", "inp", "inn", "outp", "outn", "vcmo", "cmo", "cmi", "iota", "igm"]

# ---------------------------------------------------------------- layers
LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal4.pin": (50, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
WIRE = 0.26      # routing width on Metal2 to Metal4
END = 0.15       # wire end past a via centre: 0.095 half via + 0.05 end cap
VIA = 0.19

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pc_ota")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def hwire(name, x0, x1, y, width=WIRE):
    box(name, min(x0, x1) - END, y - width / 2, max(x0, x1) + END, y + width / 2)


def vwire(name, x, y0, y1, width=WIRE):
    box(name, x - width / 2, min(y0, y1) - END, x + width / 2, max(y0, y1) + END)


def via(level, x, y):
    """Cut between Metal<level> and Metal<level+1>, with small landing pads."""
    half = VIA / 2
    box(f"Via{level}", x - half, y - half, x + half, y + half)
    for metal in (METALS[level - 1], METALS[level]):
        box(metal, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def stack(x, y, low, high):
    """Vias from Metal<low> up to Metal<high>; the pads between are sized for minimum area."""
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        box(METALS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, text, x, y):
    pin = name + ".pin"
    top.shapes(layer[pin]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layer[pin]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        fail(f"the kit's PCell {name} is not available")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def um(value):
    return f"{value:g}u"


# ---------------------------------------------------------------- taps and well
for name, kind, x, y, length, net in RAILS:
    pcell(kind, {"w": um(length), "l": "1u"}, x, y)
    box("Metal1", SUPPLY_X - 0.4, y + 0.2, x + length - 0.08, y + 0.8)
    stack(SUPPLY_X, y + 0.5, 1, 3)
box("NWell", *NWELL)

# ---------------------------------------------------------------- transistors
pads = []        # dict(row, net, x, y, terminal)
for name, kind, w, l, ng, row, x, drain, gate, source, source_y, drain_y in DEVICES:
    y = ROWS[row]["y"]
    pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y)
    height = round(w / ng, 4)
    pitch = l + 0.38
    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    gates = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
    nets = [(source if k % 2 == 0 else drain) for k in range(ng + 1)]
    if name in MIRRORED:
        nets.reverse()
    upward = ROWS[row]["gate"] == "top"
    rail = ROWS[row]["rail"]
    dummy = drain == gate == source == rail

    # gate bar beyond the fingers, one contact a finger
    sign = 1 if upward else -1
    edge = y + height + 0.18 if upward else y - 0.18
    left, right = min(gates[0] - 0.15, gates[0] - l / 2), max(gates[-1] + 0.15, gates[-1] + l / 2)
    box("GatPoly", left, edge, right, edge + sign * 0.36)
    for centre in gates:
        box("Cont", centre - 0.08, edge + sign * 0.1, centre + 0.08, edge + sign * 0.26)
    bar_y = edge + sign * 0.18
    # Strap pads reach away from the gate bar, which keeps them clear of it
    # on the 0.3 um fingers and gives them the minimum metal area.
    reach = (-0.47, 0.145) if upward else (-0.145, 0.47)
    bar_ends = (strips[0] - 0.08, strips[-1] + 0.08) if dummy else (gates[0] - 0.2, gates[-1] + 0.2)
    box("Metal1", bar_ends[0], bar_y - 0.13, bar_ends[1], bar_y + 0.13)

    # strips: to the rail, or a via to a Metal2 pad at the strap height
    rail_y = ROWS[row]["rail_y"]
    for strip, net in zip(strips, nets):
        if net == rail:
            box("Metal1", strip - 0.08, rail_y, strip + 0.08, y if upward else y + height)
            if dummy:
                box("Metal1", strip - 0.08, y + height, strip + 0.08, bar_y)
            continue
        level = source_y if net == source else drain_y
        strap = y + (level if level is not None else height / 2)
        box("Metal1", strip - 0.105, strap + reach[0], strip + 0.105, strap + reach[1])
        via(1, strip, strap)
        box("Metal2", strip - 0.13, strap + reach[0], strip + 0.13, strap + reach[1])
        pads.append(dict(row=row, net=net, x=strip, y=strap, terminal=f"{name}.{'s' if net == source else 'd'}"))
    if dummy:
        continue
    middle = gates[len(gates) // 2]
    via(1, middle, bar_y)
    box("Metal2", middle - 0.3, bar_y - 0.13, middle + 0.3, bar_y + 0.13)
    pads.append(dict(row=row, net=gate, x=middle, y=bar_y, terminal=f"{name}.g"))

# straps: pads at one height and next to each other on one net share a Metal2 run
runs = []
for row in ROWS:
    heights = sorted({pad["y"] for pad in pads if pad["row"] == row})
    for height in heights:
        line = sorted((pad for pad in pads if pad["row"] == row and pad["y"] == height), key=lambda pad: pad["x"])
        for pad in line:
            if runs and runs[-1]["row"] == row and runs[-1]["y"] == height and runs[-1]["net"] == pad["net"]:
                runs[-1]["x1"] = pad["x"]
                runs[-1]["terminals"].add(pad["terminal"])
            else:
                runs.append(dict(row=row, y=height, net=pad["net"], x0=pad["x"], x1=pad["x"], terminals={pad["terminal"]}))


def run_of(terminal, x):
    found = [run for run in runs if terminal in run["terminals"]]
    if not found:
        fail(f"no strap for {terminal}")
    return min(found, key=lambda run: 0 if run["x0"] <= x <= run["x1"] else min(abs(run["x0"] - x), abs(run["x1"] - x)))


def track_y(net):
    return BAND_Y + TRACK_PITCH * TRACKS.index(net)


track_x = {net: [] for net in TRACKS}

# ---------------------------------------------------------------- drops
for net, x, terminals in DROPS:
    levels = []
    for terminal in terminals:
        run = run_of(terminal, x)
        if run["net"] != net:
            fail(f"{terminal} is on {run['net']}, not {net}")
        run["x0"], run["x1"] = min(run["x0"], x), max(run["x1"], x)
        via(2, x, run["y"])
        levels.append(run["y"])
    if net in TRACKS:
        levels.append(track_y(net))
        via(3, x, track_y(net))
        track_x[net].append(x)
    vwire("Metal3", x, min(levels), max(levels))

for run in runs:
    hwire("Metal2", run["x0"], run["x1"], run["y"])

# supply verticals
for net, rail_names in (("vss", ("tap_n2", "tap_n1")), ("vdd", ("tap_p1", "tap_p2"))):
    levels = [y + 0.5 for name, _, _, y, _, _ in RAILS if name in rail_names] + [track_y(net)]
    vwire("Metal3", SUPPLY_X, min(levels), max(levels))
    via(3, SUPPLY_X, track_y(net))
    track_x[net].append(SUPPLY_X)

# ---------------------------------------------------------------- capacitors
for name, side, top_net, bottom_net, x, y in CAPS:
    pcell("cmim", {"w": um(side), "l": um(side)}, x, y)
    box("Metal5", x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
    tab_y = min(max(track_y(top_net), y + 0.9), y + side - 0.9)
    island_x = x + side + 2.0
    box("TopMetal1", x + side - 1.0, tab_y - 0.9, island_x + 0.9, tab_y + 0.9)
    box("TopVia1", island_x - 0.21, tab_y - 0.21, island_x + 0.21, tab_y + 0.21)
    box("Metal5", island_x - 0.5, min(tab_y, track_y(top_net)) - 0.5, island_x + 0.5,
        max(tab_y, track_y(top_net)) + 0.5)
    via(4, island_x, track_y(top_net))
    track_x[top_net].append(island_x)
    bottom_x = x + side / 2
    via(4, bottom_x, track_y(bottom_net))
    track_x[bottom_net].append(bottom_x)


# ---------------------------------------------------------------- resistors
def to_track(x, y, net):
    """From a resistor head in Metal1 up and along Metal3 to the net's track."""
    stack(x, y, 1, 3)
    vwire("Metal3", x, y, track_y(net))
    via(3, x, track_y(net))
    track_x[net].append(x)


# sense: segment k of 0..39; 0..19 outp to sense, 20..39 sense to outn
bottom, summit = SENSE_Y - 0.28, SENSE_Y + SENSE_LENGTH + 0.28
for k in range(2 * SENSE_SEGMENTS):
    pcell("rhigh", {"w": um(SENSE_WIDTH), "l": um(SENSE_LENGTH), "b": 0}, SENSE_X + k * SENSE_PITCH, SENSE_Y)
for k in range(2 * SENSE_SEGMENTS - 1):
    x = SENSE_X + k * SENSE_PITCH
    y = summit if k % 2 == 0 else bottom
    box("Metal1", x + 0.02, y - 0.13, x + SENSE_PITCH + 0.48, y + 0.13)
to_track(SENSE_X + 0.25, bottom, "outp")
to_track(SENSE_X + (SENSE_SEGMENTS - 1) * SENSE_PITCH + 0.95, bottom, "sense")
to_track(SENSE_X + (2 * SENSE_SEGMENTS - 1) * SENSE_PITCH + 0.25, bottom, "outn")

# pc_runit units: a at the rppd bottom head, b at the rhigh bottom head
a_y = RUNIT_Y - 0.28
b_y = RUNIT_Y + RPPD["l"] - RHIGH["l"] - 0.28
mid_y = RUNIT_Y + RPPD["l"] + 0.28
heads = {}
for k, (_, a, b) in enumerate(RUNITS):
    x = RUNIT_X + k * RUNIT_PITCH
    pcell("rppd", {"w": um(RPPD["w"]), "l": um(RPPD["l"]), "b": 0}, x, RUNIT_Y)
    pcell("rhigh", {"w": um(RHIGH["w"]), "l": um(RHIGH["l"]), "b": 0}, x + 2.0, RUNIT_Y + RPPD["l"] - RHIGH["l"])
    box("Metal1", x + 0.02, mid_y - 0.13, x + 2.98, mid_y + 0.13)
    heads.setdefault(a, []).append((x + 0.25, a_y))
    heads.setdefault(b, []).append((x + 2.5, b_y))
for net, points in heads.items():
    points = sorted(points)
    for x, y in points:
        via(1, x, y)
    # chain links in Metal2, from a b head over the gap right of its column
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            hwire("Metal2", x0, x1, y0)
        else:
            bend = x0 + 1.0
            hwire("Metal2", x0, bend, y0)
            vwire("Metal2", bend, y0, y1)
            hwire("Metal2", bend, x1, y1)
    if net in TRACKS:
        to_track(*points[0], net)

# ---------------------------------------------------------------- tracks
for net, xs in track_x.items():
    if xs:
        hwire("Metal4", min(xs), max(xs), track_y(net))

# ---------------------------------------------------------------- ports
for net in PORTS:
    if net == "vdd":
        label("Metal1", net, SUPPLY_X + 1.0, 49.5)
    elif net == "vss":
        label("Metal1", net, SUPPLY_X + 1.0, -1.5)
    elif net in TRACKS:
        label("Metal4", net, min(track_x[net]) + 0.5, track_y(net))
    else:
        run = next(run for run in runs if run["net"] == net)
        label("Metal2", net, (run["x0"] + run["x1"]) / 2, run["y"])

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"pc_ota.py: wrote {OUT}")

# ---------------------------------------------------------------- picture
if PICTURE:
    view = pya.LayoutView()
    view.load_layout(OUT, "sg13g2")
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PICTURE, 1200, 560)

    # a text chunk after the header names the source of the picture
    text = b"Comment\0generated by layout/pc_ota.py from build/gds/pc_ota.gds"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(PICTURE, "rb") as handle:
        picture = handle.read()
    with open(PICTURE, "wb") as handle:
        handle.write(picture[:33] + chunk + picture[33:])
    print(f"pc_ota.py: wrote {PICTURE}")
