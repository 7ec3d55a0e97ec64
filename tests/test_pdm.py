# ----------------------------------------------------------------------------
# test_pdm.py  corner arithmetic of the OTA potential distribution
# ----------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import pdm  # noqa: E402
import spice  # noqa: E402

NETLIST = """\
.subckt pc_ota vdd vss vbn
* xm_bias w=99u l=9u ng=9 in a comment is not the device
xm_bias_copy vbn  vbn  vss vss sg13_lv_nmos w=7.7u  l=2u ng=3
xm_bias   vbn  vbn  vss vss sg13_lv_nmos w=5.4u  l=1u ng=1
xm_tail   tail   vbn vss  vss sg13_lv_nmos w=21.6u l=0.5u   ng=4
xm_loose  tail   vbn vss  vss sg13_lv_nmos w=2u l=1u
.ends
"""

BIAS_OUTPUT = """\
No. of Data Rows : 1
igm = 6.8335551996e-06
iota = 5.0912446192e-06
unit = 1.9791230011e+04
vcmo = 5.5751382712e-01
vcmi = 6.5755780026e-01
tap_hi = 6.0753726400e-01
tap_lo = 5.0749039807e-01
run = 1.0799939909e+00
Note: Simulation executed from .control section
"""

# exponential sweep, so the log interpolation of gate_for is exact
SLOPE = 0.040
FLOOR = 1e-9


def sweep(vgs):
    return FLOOR * np.exp(np.asarray(vgs) / SLOPE)


@pytest.fixture
def corner(monkeypatch):
    """tt, 125 C, 1.08 V with the levels of pc_thr measured there."""
    for name, value in (("PROCESS", "tt"), ("TEMP", 125.0), ("VDD", 1.08),
                        ("VCMO", 0.558), ("VCMI", 0.658)):
        monkeypatch.setattr(pdm, name, value)
    monkeypatch.setattr(pdm, "vgs_of", {})


# ---------------------------------------------------------------- device sizes
def test_size_is_read_in_metres_with_width_and_length_apart():
    assert pdm.size_in(NETLIST, "xm_tail", "test") == pytest.approx((21.6e-6, 0.5e-6, 4), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_size_takes_the_exact_instance_not_a_longer_name(order):
    lines = NETLIST.splitlines()
    copy, bias = lines[2], lines[3]
    text = "\n".join(lines[:2] + [copy, bias][::order] + lines[4:]) + "\n"
    assert pdm.size_in(text, "xm_bias", "test") == pytest.approx((5.4e-6, 1e-6, 1), rel=1e-12)
    assert pdm.size_in(text, "xm_bias_copy", "test") == pytest.approx((7.7e-6, 2e-6, 3), rel=1e-12)


def test_netlist_without_the_device_stops_the_script():
    with pytest.raises(SystemExit, match="xm_fold_p.*test"):
        pdm.size_in(NETLIST, "xm_fold_p", "test")


def test_device_without_finger_count_stops_the_script():
    with pytest.raises(SystemExit, match="xm_loose"):
        pdm.size_in(NETLIST, "xm_loose", "test")


def test_built_netlist_without_the_device_stops_the_script():
    with pytest.raises(SystemExit, match="ip/pc_ota.spice"):
        pdm.device_size("pc_ota", "xm_absent")


# ---------------------------------------------------------------- bias run
def test_bias_values_are_read_from_the_output(corner):
    found = pdm.bias_values(BIAS_OUTPUT, "test")
    assert found["igm"] == pytest.approx(6.8335551996e-06, rel=1e-9)
    assert found["iota"] == pytest.approx(5.0912446192e-06, rel=1e-9)
    assert found["tap_hi"] == pytest.approx(0.60753726400, rel=1e-9)
    assert found["tap_lo"] == pytest.approx(0.50749039807, rel=1e-9)
    assert found["unit"] == pytest.approx(19791.230011, rel=1e-9)


@pytest.mark.parametrize("name", pdm.BIAS_VALUES)
def test_bias_output_lacking_a_value_stops_the_script(corner, name):
    output = "\n".join(line for line in BIAS_OUTPUT.splitlines() if not line.startswith(name + " "))
    with pytest.raises(SystemExit, match=rf"no {name}\b"):
        pdm.bias_values(output, "test")


@pytest.mark.parametrize("name", ["igm", "iota", "unit", "tap_lo", "run"])
def test_bias_output_holding_nan_stops_the_script(corner, name):
    output = "\n".join(f"{name} = nan" if line.startswith(name + " ") else line
                       for line in BIAS_OUTPUT.splitlines())
    with pytest.raises(SystemExit):
        pdm.bias_values(output, "test")


@pytest.mark.parametrize("run, igm", [
    (0.02, 6.8e-6),      # run low
    (0.50, 6.8e-6),      # run below vdd / 2 = 0.54 V
    (1.08, 2e-8),        # igm starved
    (1.08, -6.8e-6),     # igm of the wrong sign
    (1.08, 25e-6),       # igm runaway
])
def test_stopped_pc_vi_stops_the_script(corner, run, igm):
    output = BIAS_OUTPUT.replace("run = 1.0799939909e+00", f"run = {run:e}")
    output = output.replace("igm = 6.8335551996e-06", f"igm = {igm:e}")
    with pytest.raises(SystemExit, match="not running"):
        pdm.bias_values(output, "test")


@pytest.mark.parametrize("iota", [2e-8, -5.09e-6, 25e-6])
def test_starved_or_runaway_iota_stops_the_script(corner, iota):
    output = BIAS_OUTPUT.replace("iota = 5.0912446192e-06", f"iota = {iota:e}")
    with pytest.raises(SystemExit, match="not running"):
        pdm.bias_values(output, "test")


@pytest.mark.parametrize("unit", [9.9e3, 40.1e3, 1.9791e+07, -1.9791e+04])
def test_unit_far_from_20_kohm_stops_the_script(corner, unit):
    output = BIAS_OUTPUT.replace("unit = 1.9791230011e+04", f"unit = {unit:e}")
    with pytest.raises(SystemExit, match="pc_runit reads"):
        pdm.bias_values(output, "test")


def test_bias_deck_reads_the_unit_from_the_iota_chain(corner):
    deck = pdm.corner_bias_deck()
    assert "let unit = (v(iota_in) - v(vbf)) / iota / 3" in deck
    assert deck.count(" pc_runit") >= 6 and "xliota_in2 iota_in_2 vbf 0 pc_runit" in deck
    assert "print igm iota unit " in deck


def test_running_pc_vi_just_above_half_supply_passes(corner):
    output = BIAS_OUTPUT.replace("run = 1.0799939909e+00", "run = 0.60")
    assert pdm.bias_values(output, "test")["run"] == pytest.approx(0.60)


# ---------------------------------------------------------------- device operating points
def test_operating_points_go_to_their_own_device(monkeypatch, corner):
    devices = [("a", "n", 1e-6, 2e-6, 0.5, 0.4, 0.0), ("b", "p", 1e-6, 2e-6, 0.5, 0.6, 1.08)]
    values = {"a": (1e-6, 0.30), "b": (-3e-6, -0.35)}
    lines = []
    for label, kind, *_ in devices[::-1]:
        name = pdm.device_name(label, kind)
        ids, vth = values[label]
        lines += [f"{name}[ids] = {ids:e}", f"{name}[vth] = {vth:e}", f"{name}[vdss] = 1.5e-01",
                  f"{name}[gm] = 2.0e-05", f"{name}[gds] = 1.0e-07"]
    monkeypatch.setattr(spice, "run", lambda deck, folder: "\n".join(lines) + "\n")
    found = pdm.simulate(devices, "test", "test")
    assert found["a"]["ids"] == pytest.approx(1e-6) and found["a"]["vth"] == pytest.approx(0.30)
    assert found["b"]["ids"] == pytest.approx(-3e-6) and found["b"]["vth"] == pytest.approx(-0.35)


@pytest.mark.parametrize("value", [None, "nan"])
def test_operating_point_missing_or_nan_raises(monkeypatch, corner, value):
    name = pdm.device_name("a", "n")
    lines = [f"{name}[{p}] = 1e-06" for p in ("ids", "vth", "vdss", "gm", "gds") if p != "vdss"]
    if value is not None:
        lines.append(f"{name}[vdss] = {value}")
    monkeypatch.setattr(spice, "run", lambda deck, folder: "\n".join(lines) + "\n")
    with pytest.raises(KeyError):
        pdm.simulate([("a", "n", 1e-6, 2e-6, 0.5, 0.4, 0.0)], "test", "test")


def test_pmos_device_name_and_deck_body():
    assert pdm.device_name("x", "p") == "@n.xx.nsg13_lv_pmos"
    deck = pdm.bias_deck([("x", "p", 0.5e-6, 2e-6, 0.6, 0.7, 1.08)], "test")
    assert "xx d0 g0 s0 vdd sg13_lv_pmos" in deck
    assert "print @n.xx.nsg13_lv_pmos[vdss]" in deck


# ---------------------------------------------------------------- gate from a sweep
def test_gate_is_read_where_the_sweep_carries_the_current():
    ids = sweep(pdm.VGS_GRID)
    assert pdm.gate_for("a", FLOOR * math.exp(0.300 / SLOPE), ids) == pytest.approx(0.300, abs=1e-6)
    # twice the current sits SLOPE * ln 2 = 27.7 mV higher
    assert pdm.gate_for("a", 2 * FLOOR * math.exp(0.300 / SLOPE), ids) == pytest.approx(
        0.300 + SLOPE * math.log(2), abs=1e-6)


@pytest.mark.parametrize("vgs", [0.02, 0.90])
def test_current_outside_the_sweep_stops_the_script(vgs):
    with pytest.raises(SystemExit, match="cannot carry"):
        pdm.gate_for("a", FLOOR * math.exp(vgs / SLOPE), sweep(pdm.VGS_GRID))


@pytest.mark.parametrize("spoil", ["falling", "flat", "nan"])
def test_sweep_that_does_not_rise_stops_the_script(spoil):
    ids = sweep(pdm.VGS_GRID)
    current = FLOOR * math.exp(0.300 / SLOPE)
    # ends kept in range, so only the shape of the sweep is at fault
    if spoil == "falling":
        ids = ids[::-1].copy()
        ids[0], ids[-1] = ids[-1], ids[0]
    elif spoil == "flat":
        ids[80] = ids[79]
    else:
        ids[80] = np.nan
    with pytest.raises(SystemExit, match="cannot carry"):
        pdm.gate_for("a", current, ids)


def test_gates_are_solved_on_the_right_side_of_each_source(monkeypatch, corner):
    """A fake sweep whose |Id| follows |Vgs|; a gate on the wrong side of a PMOS source falls."""
    def fake(grid, folder, title):
        table = {}
        for label, kind, length, width, vd, vg, vs, count in grid:
            vgs = vg - vs if kind == "n" else vs - vg
            if label.startswith("diode"):
                assert vd == vg
            sign = 1.0 if kind == "n" else -1.0
            table[label] = {"ids": sign * float(sweep(vgs))}
        return table

    monkeypatch.setattr(pdm, "simulate", fake)
    devices = [("n_dev", "n", 1e-6, 2e-6, 1, FLOOR * math.exp(0.25 / SLOPE), 0.1, 0.6),
               ("p_dev", "p", 1e-6, 2e-6, 1, FLOOR * math.exp(0.40 / SLOPE), 1.08, 0.5),
               ("diode", "p", 1e-6, 2e-6, 1, FLOOR * math.exp(0.35 / SLOPE), 1.08, None)]
    gates = pdm.solve_gates(devices, "test")
    assert gates["n_dev"] == pytest.approx(0.25, abs=1e-6)
    assert gates["p_dev"] == pytest.approx(0.40, abs=1e-6)
    assert gates["diode"] == pytest.approx(0.35, abs=1e-6)


def test_held_gate_moves_the_source_and_skips_a_reversed_drain(monkeypatch, corner):
    """A PMOS cascode with its gate at 0.42 V and drain at 0.6925 V: sources from 0.70 V only."""
    seen = {}

    def fake(grid, folder, title):
        table = {}
        for label, kind, length, width, vd, vg, vs, count in grid:
            seen[label] = (vd, vg, vs)
            sign = 1.0 if kind == "n" else -1.0
            table[label] = {"ids": sign * float(sweep(abs(vs - vg)))}
        return table

    monkeypatch.setattr(pdm, "simulate", fake)
    current = FLOOR * math.exp(0.43 / SLOPE)
    gates = pdm.solve_gates([("cas", "p", 0.5e-6, 28.5e-6, 3, current, 0.86, 0.6925, 0.42),
                             ("pair", "n", 1e-6, 16.1e-6, 2, current, 0.22, 0.69, 0.60)], "test")
    assert gates["cas"] == pytest.approx(0.43, abs=1e-6)
    assert gates["pair"] == pytest.approx(0.43, abs=1e-6)
    cascode = [value for label, value in seen.items() if label.startswith("cas_")]
    assert all(vg == 0.42 and vd == 0.6925 and vs > 0.6975 for vd, vg, vs in cascode)
    assert min(vs for vd, vg, vs in cascode) == pytest.approx(0.70, abs=1e-9)
    pair = [value for label, value in seen.items() if label.startswith("pair_")]
    assert len(pair) == len(pdm.VGS_GRID)
    assert all(vg == 0.60 and vs < 0.60 for vd, vg, vs in pair)


def test_held_gate_with_no_room_for_the_source_stops_the_script(monkeypatch, corner):
    monkeypatch.setattr(pdm, "simulate", lambda grid, folder, title: {})
    with pytest.raises(SystemExit, match="cas cannot carry.*no sweep"):
        pdm.solve_gates([("cas", "p", 0.5e-6, 28.5e-6, 3, 20e-6, 0.86, 1.30, 0.42)], "test")


def test_gate_is_read_on_a_shortened_sweep():
    part = pdm.VGS_GRID[40:]
    assert pdm.gate_for("a", FLOOR * math.exp(0.500 / SLOPE), sweep(part), part) == pytest.approx(
        0.500, abs=1e-6)
    with pytest.raises(SystemExit, match="cannot carry"):
        pdm.gate_for("a", FLOOR * math.exp(0.200 / SLOPE), sweep(part), part)


def test_held_gate_of_each_role(monkeypatch, corner):
    monkeypatch.setattr(pdm, "nodes", dict(pdm.nodes, vbp_cascode=0.418))
    by_name = {role.name: role for role in pdm.roles()}
    assert pdm.held_gate(by_name["p_cascode"]) == pytest.approx(0.418)
    assert pdm.held_gate(by_name["input"]) == pytest.approx(0.658)
    assert pdm.held_gate(by_name["cmfb_pair"]) == pytest.approx(0.558)
    assert pdm.held_gate(by_name["n_cascode"]) is None
    assert pdm.held_gate(by_name["string_diode"]) is None


# ---------------------------------------------------------------- igm-fed roles
@pytest.mark.parametrize("igm_scale, iota_scale", [(1.367, 1.139), (1.139, 1.367), (0.55, 1.0)])
def test_igm_fed_roles_follow_igm_and_iota_fed_roles_iota(igm_scale, iota_scale):
    budget = {role.name: role.current for role in pdm.roles()}
    all_roles = pdm.roles()
    pdm.scale_budget(all_roles, igm_scale, iota_scale)
    scaled = {role.name: role.current for role in all_roles}
    assert {name for name in scaled if scaled[name] == budget[name]} >= {
        "pbias_diode", "string_diode", "boost"}
    assert scaled["fold_source"] == pytest.approx(30e-6 * igm_scale)
    assert scaled["bias_diode"] == pytest.approx(5e-6 * igm_scale)
    assert scaled["pbias_gm"] == pytest.approx(5e-6 * igm_scale)
    assert scaled["flat_diode"] == pytest.approx(5e-6 * iota_scale)
    assert scaled["pbias_sink"] == pytest.approx(5e-6 * iota_scale)


def test_finger_fed_roles_carry_their_fingers():
    all_roles = pdm.roles()
    fingers = {"pbias_ref": 6.57e-6, "pbias_gm": 8.16e-6, "pbias_sink": 5.75e-6,
               "boost_load": 6.07e-6}
    pdm.feed_fingers(all_roles, fingers)
    by_name = {role.name: role for role in all_roles}
    assert by_name["string_diode"].current == pytest.approx(13.91e-6)
    assert by_name["pbias_diode"].current == pytest.approx(6.57e-6)
    assert by_name["boost"].current == pytest.approx(6.07e-6)
    assert by_name["pbias_sink"].current == pytest.approx(5e-6)


def test_missing_finger_current_raises():
    with pytest.raises(KeyError):
        pdm.feed_fingers(pdm.roles(),
                         {"pbias_ref": 6e-6, "pbias_sink": 5e-6, "boost_load": 6e-6})


def test_finger_currents_are_magnitudes_at_each_finger_drain(monkeypatch, corner):
    monkeypatch.setattr(pdm, "nodes", dict(pdm.nodes, vbp_diode=0.699, pbias_t=0.588,
                                           vbp_cascode=0.418, ncg=0.556))
    pdm.vgs_of.update({"pbias_ref": 0.226, "pbias_gm": 0.247, "pbias_sink": 0.226,
                       "boost_load": 0.381})
    all_roles = pdm.roles()
    for role in all_roles:
        role.width, role.fingers = 5.4e-6, 1
    pdm.place(all_roles)
    seen = {}

    def fake(rows, folder, title):
        table = {}
        for label, kind, length, width, vd, vg, vs, count in rows:
            seen[label] = (vd, vg, vs)
            table[label] = {"ids": -6.07e-6 if label == "boost_load" else 5e-6 + vd * 1e-6}
        return table

    monkeypatch.setattr(pdm, "simulate", fake)
    found = pdm.finger_currents(all_roles, "test")
    assert set(found) == set(pdm.FINGERS)
    assert found["boost_load"] == pytest.approx(6.07e-6)
    assert found["pbias_gm"] == pytest.approx(5.588e-6)
    assert seen["pbias_ref"] == pytest.approx((0.699, 0.226, 0.0))
    assert seen["pbias_sink"] == pytest.approx((0.418, 0.226, 0.0))
    assert seen["boost_load"] == pytest.approx((0.556, 1.08 - 0.381, 1.08))


# ---------------------------------------------------------------- shared gates and drains
def test_shared_gates_at_the_corner_take_vbf_or_vbn(corner):
    pdm.vgs_of.update({"bias_diode": 0.247, "flat_diode": 0.226, "cmfb_load": 0.387,
                       "pbias_diode": 0.381})
    pdm.share_gates(pdm.CHECK_GATES)
    assert pdm.vgs_of["pbias_sink"] == 0.226 and pdm.vgs_of["pbias_ref"] == 0.226
    assert pdm.vgs_of["pbias_gm"] == 0.247 and pdm.vgs_of["n_sink"] == 0.247
    assert pdm.vgs_of["fold_source"] == 0.387 and pdm.vgs_of["boost_load"] == 0.381


def test_sharing_a_gate_that_was_not_solved_raises(corner):
    pdm.vgs_of.update({"bias_diode": 0.247, "cmfb_load": 0.387, "pbias_diode": 0.381})
    with pytest.raises(KeyError):
        pdm.share_gates(pdm.CHECK_GATES)


def test_drains_sit_on_their_bias_nodes(monkeypatch, corner):
    monkeypatch.setattr(pdm, "nodes", {"cmo": 0.693, "vbp_diode": 0.699, "pbias_t": 0.588,
                                       "vbp_cascode": 0.418, "ncg": 0.556, "vbp_string": 0.680})
    all_roles = pdm.roles()
    pdm.place(all_roles)
    drains = {role.name: role.drain for role in all_roles}
    assert drains["cmfb_pair"] == 0.693
    assert drains["pbias_ref"] == 0.699 and drains["pbias_gm"] == 0.588
    assert drains["pbias_sink"] == 0.418
    assert drains["boost"] == 0.556 and drains["boost_load"] == 0.556
    assert drains["fold_source"] == pytest.approx(pdm.FOLD)


def test_drain_on_a_missing_node_raises(monkeypatch, corner):
    monkeypatch.setattr(pdm, "nodes", {"cmo": 0.693})
    with pytest.raises(KeyError):
        pdm.place(pdm.roles())


def test_cmfb_load_is_a_diode():
    load = next(role for role in pdm.roles() if role.name == "cmfb_load")
    assert load.diode and load.drain is None


# ---------------------------------------------------------------- cascode string
STRING_NETLIST = """\
xr_pbias1 vbp_string pbias_t      vss pc_runit
xr_pbias2 vbp_string pbias_t      vss pc_runit
xr_pbias3 vbp_string pbias_t      vss pc_runit
xr_pbias4 pbias_t    pbias_1      vss pc_runit
xr_pbias5 pbias_1    vbp_cascode  vss pc_runit
xr_pbias6 pbias_1    vbp_cascode  vss pc_runit
xr_nbias1 igm        nbias_1      vss pc_runit
xm_pbias_gm    pbias_t     vbn vss vss sg13_lv_nmos w=5.4u l=1u ng=1
xr_sense_p outp sense vss rhigh w=0.5u l=930u b=0
"""


@pytest.mark.parametrize("order", [1, -1])
def test_string_units_as_built(order):
    text = "\n".join(STRING_NETLIST.splitlines()[::order]) + "\n"
    assert pdm.string_units(text, "test") == pytest.approx((1 / 3, 1.5), rel=1e-12)


def test_string_units_follow_a_changed_string():
    # two in parallel on top, then three in series
    text = "\n".join(["xr1 vbp_string pbias_t vss pc_runit", "xr2 pbias_t vbp_string vss pc_runit",
                      "xr3 pbias_t a vss pc_runit", "xr4 a b vss pc_runit",
                      "xr5 vbp_cascode b vss pc_runit"]) + "\n"
    assert pdm.string_units(text, "test") == pytest.approx((0.5, 3.0), rel=1e-12)


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("xr_pbias5 pbias_1    vbp_cascode", "xr_pbias5 pbias_1    pbias_2"),
    lambda text: text.replace("xr_pbias4 pbias_t    pbias_1", "xr_pbias4 pbias_t    pbias_9"),
    lambda text: text + "xr_pbias7 pbias_1 spare vss pc_runit\n",
    lambda text: text.replace("pbias_t ", "pbias_x ", 3),
    lambda text: "",
])
def test_broken_or_branching_string_stops_the_script(spoil):
    with pytest.raises(SystemExit, match="no single chain.*test"):
        pdm.string_units(spoil(STRING_NETLIST), "test")


def test_built_netlist_has_the_string():
    assert pdm.string_units() == pytest.approx((1 / 3, 1.5), rel=1e-12)


@pytest.mark.parametrize("sink, gm, bottom_drop", [(5e-6, 7e-6, 0.150), (7e-6, 5e-6, 0.210)])
def test_string_drops(sink, gm, bottom_drop):
    top, bottom = pdm.string_drops(1 / 3, 1.5, sink, gm, 20e3)
    assert top == pytest.approx(0.080, abs=1e-12)
    assert bottom == pytest.approx(bottom_drop, abs=1e-12)


# ---------------------------------------------------------------- bias network
GATES = {"string_diode": 0.400, "pbias_diode": 0.381, "p_cascode": 0.424, "cmfb_load": 0.387,
         "boost": 0.245, "n_cascode": 0.311, "input": 0.261, "cmfb_pair": 0.268}


def test_bias_network_potentials(corner):
    fingers = {"pbias_sink": 6e-6, "pbias_gm": 9e-6}
    found = pdm.bias_network(GATES, fingers, 20e3, 1 / 3, 1.5)
    # 15 uA on a third of 20 kohm is 0.100 V, 6 uA on 30 kohm 0.180 V, under 1.08 - 0.400 V
    assert found["vbp_string"] == pytest.approx(0.680, abs=1e-9)
    assert found["pbias_t"] == pytest.approx(0.580, abs=1e-9)
    assert found["vbp_cascode"] == pytest.approx(0.400, abs=1e-9)
    assert found["fold"] == pytest.approx(0.824, abs=1e-9)
    assert found["vbp_diode"] == pytest.approx(0.699, abs=1e-9)
    assert found["cmo"] == pytest.approx(0.693, abs=1e-9)
    assert found["sink"] == pytest.approx(0.245, abs=1e-9)
    assert found["ncg"] == pytest.approx(0.556, abs=1e-9)
    assert found["tail"] == pytest.approx(0.397, abs=1e-9)
    assert found["cmfb_tail"] == pytest.approx(0.290, abs=1e-9)


def test_bias_network_with_the_fingers_swapped_moves_the_folding_node(corner):
    # the flat finger crosses both drops: 9 uA on it lowers vbp_cascode by 3 uA * 30 kohm
    found = pdm.bias_network(GATES, {"pbias_sink": 9e-6, "pbias_gm": 6e-6}, 20e3, 1 / 3, 1.5)
    assert found["vbp_cascode"] == pytest.approx(0.310, abs=1e-9)
    assert found["fold"] == pytest.approx(0.734, abs=1e-9)


def test_bias_network_without_a_gate_raises(corner):
    gates = {name: value for name, value in GATES.items() if name != "p_cascode"}
    with pytest.raises(KeyError):
        pdm.bias_network(gates, {"pbias_sink": 6e-6, "pbias_gm": 9e-6}, 20e3, 1 / 3, 1.5)


def test_assigned_nodes_from_the_output_inward(monkeypatch, corner):
    monkeypatch.setattr(pdm, "FOLD", 0.86)
    monkeypatch.setattr(pdm, "SINK", 0.24)
    pdm.vgs_of.update({"p_cascode": 0.534, "cmfb_load": 0.500, "pbias_diode": 0.507,
                       "string_diode": 0.510, "n_cascode": 0.425})
    found = pdm.assigned_nodes()
    assert found["vbp_cascode"] == pytest.approx(0.326)
    assert found["pbias_t"] == pytest.approx(0.326 + 1.5 * 20e3 * 5e-6)
    assert found["vbp_string"] == pytest.approx(1.08 - 0.510)
    assert found["vbp_diode"] == pytest.approx(1.08 - 0.507)
    assert found["cmo"] == pytest.approx(0.580)
    assert found["ncg"] == pytest.approx(0.665)


# ---------------------------------------------------------------- settling
@pytest.mark.parametrize("fold, sink, moved", [(0.845, 0.2455, 0.003), (0.8425, 0.2495, 0.0045)])
def test_settle_reports_the_largest_move_and_takes_the_potentials(monkeypatch, corner, fold, sink,
                                                                   moved):
    for name, value in (("FOLD", 0.842), ("SINK", 0.245), ("TAIL", 0.397), ("CMFB_TAIL", 0.290)):
        monkeypatch.setattr(pdm, name, value)
    monkeypatch.setattr(pdm, "nodes", {"vbp_cascode": 0.418, "ncg": 0.556})
    found = {"fold": fold, "sink": sink, "tail": 0.397, "cmfb_tail": 0.290, "vbp_cascode": 0.4182,
             "ncg": 0.556}
    assert pdm.settle(found) == pytest.approx(moved, abs=1e-12)
    assert (pdm.FOLD, pdm.SINK) == (fold, sink)
    assert pdm.nodes["vbp_cascode"] == 0.4182


@pytest.mark.parametrize("vbp_string, ncg, moved", [(0.683, 0.5555, 0.003), (0.6805, 0.5595, 0.0035)])
def test_settle_nodes_reports_the_largest_move(monkeypatch, vbp_string, ncg, moved):
    monkeypatch.setattr(pdm, "nodes", {"vbp_string": 0.680, "ncg": 0.556})
    assert pdm.settle_nodes({"vbp_string": vbp_string, "ncg": ncg}) == pytest.approx(moved, abs=1e-12)
    assert pdm.nodes == {"vbp_string": vbp_string, "ncg": ncg}


def fake_corner(monkeypatch, wobble):
    """Stand-ins for the sweeps and the netlist: gates fixed, or swinging by wobble."""
    calls = []
    monkeypatch.setattr(pdm, "device_size", lambda cell, name: (5.4e-6, 1e-6, 1))
    monkeypatch.setattr(pdm, "string_units", lambda text=None, where="": (1 / 3, 1.5))

    def solve(entries, folder):
        calls.append(folder)
        swing = wobble * (-1) ** len(calls)
        gates = dict(GATES, bias_diode=0.247, flat_diode=0.226)
        gates["string_diode"] += swing
        return {entry[0]: gates[entry[0]] for entry in entries}

    def rows(devices, folder, title):
        return {label: {"ids": 1e-6, "vth": 0.2, "vdss": 0.1, "gm": 1e-5, "gds": 1e-7}
                for label, *_ in devices}

    monkeypatch.setattr(pdm, "solve_gates", solve)
    monkeypatch.setattr(pdm, "finger_currents",
                        lambda all_roles, folder: {"pbias_ref": 6e-6, "pbias_gm": 9e-6,
                                                   "pbias_sink": 6e-6, "boost_load": 6e-6})
    monkeypatch.setattr(pdm, "simulate", rows)
    for name in ("FOLD", "SINK", "TAIL", "CMFB_TAIL", "OUT_LO", "OUT_HI", "TAP_HI", "TAP_LO"):
        monkeypatch.setattr(pdm, name, getattr(pdm, name))
    monkeypatch.setattr(pdm, "nodes", dict(pdm.nodes))
    monkeypatch.setattr(pdm, "finger_found", {})
    return calls


BIAS = {"igm": 6.83e-6, "iota": 5.09e-6, "unit": 20e3, "vcmo": 0.558, "vcmi": 0.658,
        "tap_hi": 0.608, "tap_lo": 0.508}


def test_check_settles_on_the_bias_network(monkeypatch, corner):
    calls = fake_corner(monkeypatch, 0.0)
    all_roles = pdm.check(BIAS)
    assert len(calls) == 2
    assert pdm.nodes["cmo"] == pytest.approx(0.693, abs=1e-9)
    assert pdm.nodes["vbp_cascode"] == pytest.approx(0.400, abs=1e-9)
    assert pdm.FOLD == pytest.approx(0.824, abs=1e-9) and pdm.SINK == pytest.approx(0.245)
    by_name = {role.name: role for role in all_roles}
    assert by_name["string_diode"].current == pytest.approx(15e-6)
    assert by_name["p_cascode"].source == pytest.approx(0.824, abs=1e-9)
    assert by_name["pbias_sink"].drain == pytest.approx(0.400, abs=1e-9)
    assert by_name["fold_source"].current == pytest.approx(30e-6 * 6.83 / 5)
    assert pdm.finger_found["pbias_gm"] == 9e-6


def test_check_that_does_not_settle_stops_the_script(monkeypatch, corner):
    calls = fake_corner(monkeypatch, 0.002)
    with pytest.raises(SystemExit, match="still moved 4.00 mV in round 12"):
        pdm.check(BIAS)
    assert len(calls) == pdm.ROUNDS


# ---------------------------------------------------------------- terminals and margins
@pytest.mark.parametrize("kind, source, vds, expected", [
    ("n", 0.24, None, (0.54, 0.54, 0.24)),
    ("p", 1.08, None, (0.54, 0.78, 1.08)),
    ("n", 0.24, 0.10, (0.34, 0.54, 0.24)),
    ("p", 1.08, 0.10, (0.98, 0.78, 1.08)),
])
def test_terminals_follow_the_polarity(kind, source, vds, expected):
    role = pdm.Role("r", kind, 1.0, 1e-6, source, 0.54)
    assert pdm.terminals(role, 0.30, vds) == pytest.approx(expected)


def test_diode_drain_is_its_gate():
    role = pdm.Role("r", "p", 1.0, 1e-6, 1.08, None, diode=True)
    assert pdm.terminals(role, 0.38) == pytest.approx((0.70, 0.70, 1.08))


def row_columns(line):
    fields = line.split()
    return dict(zip(("role", "type", "L_um", "W_um", "ng", "Id_uA", "Vgs", "Vth", "Vov", "Vds",
                     "Vdsat", "margin", "gm/Id"), fields))


def test_margin_is_vds_less_vdsat_for_each_polarity(corner):
    # n_low: Vds 0.15 under Vdsat 0.18, the margin must come out negative
    specs = (("n_case", "n", 0.24, 0.54, 0.30, 0.18, 20e-6),
             ("p_case", "p", 0.86, 0.652, 0.415, 0.17, -20e-6),
             ("n_low", "n", 0.24, 0.39, 0.30, 0.18, 20e-6),
             ("p_diode", "p", 1.08, None, 0.38, 0.16, -5e-6))
    all_roles = []
    for name, kind, source, drain, vgs, vdsat, ids in specs:
        role = pdm.Role(name, kind, 0.5, abs(ids), source, drain, diode=drain is None)
        role.width, role.fingers = 10e-6, 1
        role.result = {"ids": ids, "vth": vgs - 0.08, "vdss": vdsat, "gm": 12.5 * abs(ids)}
        pdm.vgs_of[name] = vgs
        all_roles.append(role)
    rows = {row_columns(line)["role"]: row_columns(line) for line in pdm.role_rows(all_roles)[1:]}
    assert rows["n_case"]["Vds"] == "0.300" and rows["n_case"]["margin"] == "0.120"
    assert rows["p_case"]["Vds"] == "0.208" and rows["p_case"]["margin"] == "0.038"
    assert rows["n_low"]["margin"] == "-0.030"
    assert rows["p_diode"]["Vds"] == "0.380" and rows["p_diode"]["margin"] == "0.220"
    assert rows["p_case"]["Vov"] == "0.080" and rows["p_case"]["Id_uA"] == "20.00"
    assert rows["p_case"]["gm/Id"] == "12.5"


# ---------------------------------------------------------------- switches
@pytest.mark.parametrize("overdrives, verdict", [
    ({"n": 0.20, "p": 0.10}, "met"),
    ({"n": 0.10, "p": 0.20}, "met"),
    ({"n": 0.14, "p": 0.10}, "short"),
    ({"n": 0.10, "p": 0.14}, "short"),
    ({"p": 0.150}, "met"),
    ({"p": 0.149}, "short"),
])
def test_switch_passes_on_its_better_half(overdrives, verdict):
    assert pdm.switch_verdict(overdrives) == verdict


@pytest.mark.parametrize("width, count", [(0.3e-6, 1), (10e-6, 1), (10.01e-6, 2), (49.8e-6, 5)])
def test_fingers_of_at_most_10_um(width, count):
    assert pdm.fingers(width) == count


# ---------------------------------------------------------------- command line
def test_corner_options_are_read():
    options = pdm.arguments(["--process", "tt", "--temp", "125", "--vdd", "1.08"])
    assert (options.process, options.temp, options.vdd) == ("tt", 125.0, 1.08)
    options = pdm.arguments(["--temp", "-40"])
    assert (options.process, options.temp, options.vdd) == pdm.BINDING


@pytest.mark.parametrize("argv", [
    ["--process", "nokit"],
    ["--temp", "hot"],
    ["--temp", "nan"],
    ["--temp", "inf"],
    ["--vdd", "1,08"],
    ["--vdd", "nan"],
])
def test_bad_corner_options_exit_non_zero(argv):
    with pytest.raises(SystemExit) as stop:
        pdm.arguments(argv)
    assert stop.value.code != 0


@pytest.mark.parametrize("argv", [["--process", "nokit"], ["--temp", "hot"]])
def test_script_refuses_a_bad_corner_before_any_run(argv):
    result = subprocess.run([sys.executable, "design/pdm.py"] + argv, cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "invalid" in result.stderr


@pytest.mark.parametrize("process, temp, vdd, folder", [
    ("tt", 125.0, 1.08, "tt_125C_1.08V"),
    ("ff", -40.0, 1.32, "ff_-40C_1.32V"),
])
def test_corner_folder_and_command_line(monkeypatch, process, temp, vdd, folder):
    for name, value in (("PROCESS", process), ("TEMP", temp), ("VDD", vdd)):
        monkeypatch.setattr(pdm, name, value)
    assert pdm.corner_folder() == folder
    assert pdm.command_line() == (f"python3 design/pdm.py --process {process} --temp {temp:g} "
                                  f"--vdd {vdd:g}")


def test_binding_corner_command_has_no_options(monkeypatch):
    for name, value in zip(("PROCESS", "TEMP", "VDD"), pdm.BINDING):
        monkeypatch.setattr(pdm, name, value)
    assert pdm.command_line() == "python3 design/pdm.py"


# ---------------------------------------------------------------- sizing
BUILT = {"xm_boost_p": (4.4e-6, 1e-6, 1), "xm_bload_p": (7.5e-6, 0.5e-6, 1),
         "xm_pbias_diode": (8.3e-6, 0.5e-6, 1), "xm_pbias_sdiode": (14.3e-6, 0.5e-6, 1)}


def weak_inversion(width, length, vgs, vds):
    """Weak-inversion stand-in: 1e-7 A per square at Vth 0.3 V, e-fold in 40 mV, 10 %/V of Vds."""
    return width / length * 1e-7 * math.exp((vgs - 0.3) / 0.04) * (1 + 0.1 * vds)


def fake_devices(devices, folder, title):
    table = {}
    for label, kind, length, width, vd, vg, vs, *rest in devices:
        sign = 1.0 if kind == "n" else -1.0
        vgs, vds = sign * (vg - vs), sign * (vd - vs)
        ids = weak_inversion(width, length, vgs, vds)
        table[label] = {"ids": sign * ids, "vth": 0.3, "vdss": 0.1, "gm": ids / 0.04,
                        "gds": 0.1 * ids}
    return table


def test_sizing_with_stand_in_devices(monkeypatch, corner):
    for name, value in (("PROCESS", "ss"), ("TEMP", -40.0), ("VCMO", 0.60), ("VCMI", 0.70)):
        monkeypatch.setattr(pdm, name, value)
    monkeypatch.setattr(pdm, "simulate", fake_devices)
    monkeypatch.setattr(pdm, "device_size", lambda cell, name: BUILT[name])
    monkeypatch.setattr(pdm, "string_units", lambda text=None, where="": (1 / 3, 1.5))
    monkeypatch.setattr(pdm, "nodes", dict(pdm.nodes))
    monkeypatch.setattr(pdm, "finger_found", {})
    all_roles = pdm.roles()
    pdm.size(all_roles)
    by_name = {role.name: role for role in all_roles}
    # the CMFB load, a diode at 0.36 V, carries 15 uA
    width = 0.5e-6 * 15e-6 / weak_inversion(1.0, 1.0, 0.36, 0.36)
    assert by_name["cmfb_load"].width == pytest.approx(width, abs=0.08e-6)
    assert by_name["fold_source"].width == pytest.approx(2 * by_name["cmfb_load"].width)
    assert by_name["string_diode"].width == 14.3e-6 and by_name["boost"].width == 4.4e-6
    # each diode carries what its fingers carry at their drains
    fingers = pdm.finger_found
    assert by_name["string_diode"].current == pytest.approx(fingers["pbias_sink"] + fingers["pbias_gm"])
    assert by_name["boost"].current == pytest.approx(fingers["boost_load"])
    vgs = 0.3 + 0.04 * math.log(fingers["pbias_ref"] / weak_inversion(8.3, 0.5, 0.3, 0.0)
                                / (1 + 0.1 * pdm.vgs_of["pbias_diode"]))
    assert pdm.vgs_of["pbias_diode"] == pytest.approx(vgs, abs=1e-3)
    assert pdm.nodes["vbp_diode"] == pytest.approx(1.08 - pdm.vgs_of["pbias_diode"])
    assert by_name["pbias_ref"].drain == pytest.approx(pdm.nodes["vbp_diode"], abs=1e-3)


# ---------------------------------------------------------------- tables
def test_gate_entry_holds_the_gate_only_when_asked():
    role = pdm.Role("r", "p", 0.5, 20e-6, 0.84, 0.61)
    role.width, role.fingers = 38e-6, 4
    assert pdm.gate_entry(role) == (("r", "p", 0.5e-6, 38e-6, 4, 20e-6, 0.84, 0.61))
    assert pdm.gate_entry(role, gate=0.418)[-1] == 0.418 and len(pdm.gate_entry(role, gate=0.418)) == 9
    diode = pdm.Role("d", "p", 0.5, 5e-6, 1.08, None, diode=True)
    diode.width = 8.3e-6
    assert pdm.gate_entry(diode)[7] is None


def test_check_table_footer_names_the_string(monkeypatch, tmp_path, corner):
    monkeypatch.setattr(pdm, "TABLES", tmp_path)
    monkeypatch.setattr(pdm, "string_units", lambda text=None, where="": (1 / 3, 1.5))
    monkeypatch.setattr(pdm, "finger_found", {"pbias_ref": 6.57e-6, "pbias_gm": 9e-6,
                                              "pbias_sink": 6e-6, "boost_load": 6.07e-6})
    monkeypatch.setattr(pdm, "nodes", {"cmo": 0.693, "vbp_diode": 0.699, "vbp_string": 0.680,
                                       "pbias_t": 0.580, "vbp_cascode": 0.400, "ncg": 0.556})
    pdm.vgs_of.update({"bias_diode": 0.247, "flat_diode": 0.226})
    pdm.write_check([], dict(BIAS, unit=20e3))
    text = (tmp_path / "pc_ota.txt").read_text()
    assert "# string: 0.33 unit at 15.00 uA drops 0.100 V, 1.50 units at 6.00 uA drop 0.180 V" in text
    assert "boost on 6.07 uA" in text and "pc_runit 20.00 kohm" in text
    assert "iota 5.09 uA, x1.018" in text and "igm 6.83 uA, x1.366" in text
    assert "vbp_cascode 0.400" in text


def test_sizing_table_footer_compares_the_string(monkeypatch, tmp_path, corner):
    monkeypatch.setattr(pdm, "TABLES", tmp_path)
    monkeypatch.setattr(pdm, "FOLD", 0.86)
    monkeypatch.setattr(pdm, "string_units", lambda text=None, where="": (1 / 3, 1.5))
    monkeypatch.setattr(pdm, "finger_found", {"pbias_ref": 5.78e-6, "pbias_gm": 6e-6,
                                              "pbias_sink": 5e-6, "boost_load": 5.14e-6})
    monkeypatch.setattr(pdm, "nodes", {"cmo": 0.580, "vbp_diode": 0.573, "vbp_string": 0.570,
                                       "pbias_t": 0.476, "vbp_cascode": 0.326, "ncg": 0.665})
    pdm.vgs_of.update({"bias_diode": 0.365, "boost": 0.371})
    boost = pdm.Role("boost", "n", 1.0, 5.14e-6, 0.0, None)
    monkeypatch.setattr(pdm, "role_rows", lambda all_roles: ["# rows"])
    pdm.write_ota([boost])
    text = (tmp_path / "pc_ota.txt").read_text()
    # needed 0.244 V; built 11 uA on 6.67 kohm and 5 uA on 30 kohm, 0.223 V: fold 21 mV higher
    assert "p_cascode_bias drop  0.244 V    48.8 kohm  2.44 units, built 2.23: folding node 0.881 V" in text
    assert "sink_drain     boost Vgs  0.371 V at 5.14 uA from its load: sink drain 0.371 V" in text
