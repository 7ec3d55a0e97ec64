# ----------------------------------------------------------------------------
# test_netlist.py  device mapping by terminal nets
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import netlist  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_devices_with_continuation_and_params():
    found = netlist.devices(read("ota_schematic.spice"), "pc_ota")
    assert [device["name"] for device in found] == ["xmin", "xmload", "xmtail"]
    assert found[0] == {"name": "xmin", "model": "sg13_lv_nmos", "d": "out", "g": "inp", "s": "tail", "b": "vss"}


def test_renamed_and_split_devices_are_found_by_nets():
    mapping = netlist.match(netlist.devices(read("ota_schematic.spice"), "pc_ota"),
                            netlist.devices(read("ota_extracted.spice"), "pc_ota"))
    assert mapping == {"xmin": ["x0", "x1"], "xmload": ["x2"], "xmtail": ["x3"]}


def test_missing_device_fails():
    with pytest.raises(netlist.NetlistError, match="xmtail"):
        netlist.match(netlist.devices(read("ota_schematic.spice"), "pc_ota"),
                      netlist.devices(read("ota_missing.spice"), "pc_ota"))


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.devices(read("ota_schematic.spice"), "pc_cmp")


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices("+ w=1u\n.subckt pc_ota a b\n.ends\n", "pc_ota")


def test_probe_names_the_inner_model():
    assert netlist.probe("xota.", "xmin", "sg13_lv_nmos", "vds") == "@n.xota.xmin.nsg13_lv_nmos[vds]"


def test_switch_halves_map_by_gate_with_terminals_swapped_and_split():
    mapping = netlist.match(netlist.devices(read("switch_schematic.spice"), "pc_rev"),
                            netlist.devices(read("switch_extracted.spice"), "pc_rev"))
    assert mapping == {"xinvp": ["x3"], "xinvn": ["x4"], "xs1n": ["x0"], "xs1p": ["x1", "x2"]}


def test_switch_half_with_the_wrong_gate_fails():
    swapped = read("switch_extracted.spice").replace("X0 sp q src", "X0 sp qb src")
    with pytest.raises(netlist.NetlistError, match="xs1n"):
        netlist.match(netlist.devices(read("switch_schematic.spice"), "pc_rev"),
                      netlist.devices(swapped, "pc_rev"))


def test_ports_of_a_subcircuit_in_order():
    text = ".subckt cell a b\n+ c w=1\nx1 a b c other\n.ends cell\n"
    assert netlist.subckt_ports(text, "CELL") == ["a", "b", "c"]


def test_ports_of_a_missing_subcircuit_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.subckt_ports(".subckt other a\n.ends other\n", "cell")


def test_wiring_capacitors_tell_the_extracted_view():
    assert netlist.wiring_capacitors(read("ota_extracted.spice"), "pc_ota") == 1
    assert netlist.wiring_capacitors(read("ota_schematic.spice"), "pc_ota") == 0
    assert netlist.wiring_capacitors((ROOT / "ip" / "pc_ota.spice").read_text(), "pc_ota") == 0


def test_wiring_capacitors_of_a_missing_cell_fail():
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.wiring_capacitors(read("ota_extracted.spice"), "pc_cmp")
