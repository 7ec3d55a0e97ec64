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


@pytest.mark.parametrize("name", pdm.BIAS_VALUES)
def test_bias_output_lacking_a_value_stops_the_script(corner, name):
    output = "\n".join(line for line in BIAS_OUTPUT.splitlines() if not line.startswith(name + " "))
    with pytest.raises(SystemExit, match=rf"no {name}\b"):
        pdm.bias_values(output, "test")


@pytest.mark.parametrize("name", ["igm", "tap_lo", "run"])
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


# ---------------------------------------------------------------- igm-fed roles
@pytest.mark.parametrize("scale", [1.367, 0.55])
def test_igm_fed_roles_scale_and_iota_fed_roles_keep_their_budget(scale):
    budget = {role.name: role.current for role in pdm.roles()}
    all_roles = pdm.roles()
    pdm.scale_budget(all_roles, scale)
    scaled = {role.name: role.current for role in all_roles}
    assert {name for name in scaled if scaled[name] == budget[name]} == {"pbias_sink", "pbias_diode"}
    assert scaled["pbias_diode"] == pytest.approx(5e-6)
    assert scaled["fold_source"] == pytest.approx(30e-6 * scale)
    assert scaled["bias_diode"] == pytest.approx(5e-6 * scale)
    assert scaled["input"] == pytest.approx(10e-6 * scale)


# ---------------------------------------------------------------- bias network
def test_bias_network_potentials(corner):
    gates = {"pbias_diode": 0.361, "p_cascode": 0.415, "boost": 0.231, "input": 0.259,
             "cmfb_pair": 0.268}
    pbias, fold, sink, tail, cmfb_tail = pdm.bias_network(gates)
    # 2.5 units of 20 kohm carry 5 uA: 0.25 V below the vbp diode at 1.08 - 0.361 V
    assert pbias == pytest.approx(0.469, abs=1e-9)
    assert fold == pytest.approx(0.884, abs=1e-9)
    assert sink == pytest.approx(0.231, abs=1e-9)
    assert tail == pytest.approx(0.399, abs=1e-9)
    assert cmfb_tail == pytest.approx(0.290, abs=1e-9)


def test_cmfb_pair_drain_sits_one_load_vsg_below_vdd(corner):
    pdm.vgs_of["cmfb_load"] = 0.384
    role = next(role for role in pdm.roles() if role.name == "cmfb_pair")
    assert pdm.drain_of(role, 0.268) == pytest.approx(1.08 - 0.384)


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
