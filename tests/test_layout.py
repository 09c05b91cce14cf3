# ============================================================================
# test_layout.py: netlist reading and finger counts of the drawn core
# ============================================================================
import pytest

from spot.layout import (BLOCKS, Bar, LayoutError, check_fingers, pick_columns, read_subckt,
                         unit_specs)

NETLIST = """* test netlist
.subckt amp IN OUT VDD VSS
XN1  OUT IN  VSS VSS sg13_hv_nmos w=8u l=1u ng=4 as=1p ad=1p ps=1u pd=1u  $ pair
XP1  OUT OUT VDD VDD sg13_hv_pmos w=4u l=2u
+    ng=2
XC   IN  OUT cap_cmim w=10u l=10u
.ends amp
"""


def write(tmp_path, text):
    path = tmp_path / "amp.spice"
    path.write_text(text)
    return path


def test_subckt_devices_and_continuations(tmp_path):
    ports, devices = read_subckt(write(tmp_path, NETLIST), "amp")
    assert ports == ["IN", "OUT", "VDD", "VSS"]
    assert [device.name for device in devices] == ["XN1", "XP1", "XC"]
    assert devices[0].nodes == ["OUT", "IN", "VSS", "VSS"]
    assert devices[1].params["ng"] == "2" and devices[2].kind == "cap"


def test_missing_subckt_fails(tmp_path):
    with pytest.raises(LayoutError):
        read_subckt(write(tmp_path, NETLIST), "nothere")


def test_unknown_model_fails(tmp_path):
    _, devices = read_subckt(write(tmp_path, NETLIST.replace("cap_cmim", "cap_ideal")), "amp")
    with pytest.raises(LayoutError):
        devices[2].kind


def test_fingers_must_add_up(tmp_path):
    _, devices = read_subckt(write(tmp_path, NETLIST), "amp")
    block = {"rows": [("n", "VSS", [("XN1", 2), ("XN1", 2)]),
                      ("p", "VDD", [("XP1", 2)]), ("n", "VSS", [("XC", None)])]}
    check_fingers(block, devices)
    block["rows"][0] = ("n", "VSS", [("XN1", 2), ("XN1", 1)])
    with pytest.raises(LayoutError, match="XN1: 3 fingers"):
        check_fingers(block, devices)


def test_dummy_copies_the_next_transistor(tmp_path):
    _, devices = read_subckt(write(tmp_path, NETLIST), "amp")
    block = {"rows": [("n", "VSS", [("dummy", 1), ("XN1", 4), ("XC", None)])]}
    rows, entries = unit_specs(block, devices)
    (_, _, units), = rows
    assert units[0][1] == "nmosHV_2u_1u_1" and units[0][2] == ("VSS", "VSS", "VSS")
    assert units[1][2] == ("IN", "VSS", "OUT")
    assert entries["nmosHV_8u_1u_4"]["params"]["ng"] == 4


def test_riser_columns_are_distinct():
    bars = [Bar("A", 0, 3, 0, 0.3), Bar("B", 0, 3, 1, 1.3), Bar("C", 0, 3, 2, 2.3)]
    columns = pick_columns(bars)
    assert len(set(columns.values())) == 3


def test_riser_columns_run_out():
    bars = [Bar(net, 0, 0.9, level, level + 0.3) for level, net in enumerate("ABC")]
    with pytest.raises(LayoutError):
        pick_columns(bars)


def test_integrator_rows_draw_every_finger():
    block = BLOCKS["spot_integrator"]
    from spot.layout import ROOT
    _, devices = read_subckt(ROOT / block["netlist"], "spot_integrator")
    check_fingers(block, devices)
