# ============================================================================
# test_layout.py: netlist reading and finger counts of the drawn core
# ============================================================================
import gdstk
import pytest

from spot.layout import (ACTIV, BLOCKS, GATPOLY, METAL1, ROOT, TRACK_PITCH, Bar, LayoutError,
                         channel_order, check_fingers, mos_unit, pick_columns, read_subckt,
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


def test_long_bar_and_reach_reach_the_unit(tmp_path):
    _, devices = read_subckt(write(tmp_path, NETLIST), "amp")
    block = {"rows": [("n", "VSS", [("XN1", 4)])],
             "long_bars": {"XN1": 4.2}, "source_reach": {"XN1": 2.4}}
    rows, _ = unit_specs(block, devices)
    assert rows[0][2][0][3] == {"least_bar": 4.2, "source_reach": 2.4}
    del block["source_reach"]
    rows, _ = unit_specs(block, devices)
    assert rows[0][2][0][3] == {"least_bar": 4.2}


@pytest.mark.parametrize("block_name", sorted(BLOCKS))
def test_block_rows_draw_every_finger(block_name):
    block = BLOCKS[block_name]
    _, devices = read_subckt(ROOT / block["netlist"], block_name)
    check_fingers(block, devices)


# ---------------------------------------------------------------- shielded risers

def columns_of(bars, columns):
    return {bar.net: round(columns[index] / TRACK_PITCH) for index, bar in enumerate(bars)}


def test_guarded_riser_keeps_both_neighbours_free():
    bars = [Bar("A", 0, 3.6, 0, 0.3), Bar("SH", 0, 3.6, 1, 1.3), Bar("B", 0, 3.6, 2, 2.3)]
    picked = columns_of(bars, pick_columns(bars, guarded=["SH"]))
    for net in ("A", "B"):
        assert abs(picked[net] - picked["SH"]) >= 2


def test_guarded_riser_needs_three_columns():
    bars = [Bar("SH", 0, 1.5, 0, 0.3)]
    with pytest.raises(LayoutError, match="SH"):
        pick_columns(bars, guarded=["SH"])
    assert len(pick_columns(bars)) == 1


def test_shield_net_may_rise_beside_a_guarded_riser():
    bars = [Bar("SH", 0, 2.4, 0, 0.3), Bar("VSS", 0, 2.4, 1, 1.3)]
    picked = columns_of(bars, pick_columns(bars, guarded=["SH"]))
    assert abs(picked["VSS"] - picked["SH"]) == 1
    bars[1] = Bar("B", 0, 2.4, 1, 1.3)
    with pytest.raises(LayoutError, match="B"):
        pick_columns(bars, guarded=["SH"])


def test_drives_take_the_ends_of_their_bars():
    bars = [Bar("SMP", 0, 6.0, 0, 0.3), Bar("SHB", 0, 6.0, 1, 1.3), Bar("SH", 0, 6.0, 2, 2.3)]
    picked = columns_of(bars, pick_columns(bars, ["SH"], {"SMP": "first", "SHB": "last"}))
    assert picked["SMP"] == 1 and picked["SHB"] == 9
    assert picked["SMP"] < picked["SH"] - 1 < picked["SH"] + 1 < picked["SHB"]
    swapped = columns_of(bars, pick_columns(bars, ["SH"], {"SMP": "last", "SHB": "first"}))
    assert swapped["SMP"] == 9 and swapped["SHB"] == 1


def test_channel_order_shields_and_drives():
    order = channel_order(["VSS", "SHB", "SH", "ACQ", "SMP"], ["SH"],
                          {"SMP": "first", "SHB": "last"})
    assert order == [("SMP", None), ("ACQ", None), (None, "SH"), ("SH", None), (None, "SH"),
                     ("VSS", None), ("SHB", None)]
    assert channel_order(["B", "A"]) == [("A", None), ("B", None)]


def fake_nmos():
    """A one-finger transistor with the shapes that mos_unit reads."""
    cell = gdstk.Cell("fake_nmos")
    for layer, (x0, y0, x1, y1) in ((ACTIV, (0, 0, 1.5, 0.5)), (GATPOLY, (0.5, -0.18, 1.0, 0.68)),
                                    (METAL1, (0.1, 0.05, 0.3, 0.45)),
                                    (METAL1, (1.2, 0.05, 1.4, 0.45))):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return cell


def test_source_reach_rises_left_of_the_gate_bar():
    pcell = fake_nmos()
    plain = mos_unit("plain", pcell, "SHB", "SH", "GATE")
    gate, source, drain = plain.bars
    assert (source.x0, source.x1) == (gate.x0, gate.x1) == (drain.x0, drain.x1)
    reached = mos_unit("reached", pcell, "SHB", "SH", "GATE", source_reach=2.4)
    gate, source, drain = reached.bars
    assert source.net == "SH" and source.x1 == pytest.approx(gate.x0)
    assert source.x0 == pytest.approx(gate.x0 - 2.4)
    assert reached.overhang == pytest.approx(plain.overhang + 2.4)
    assert source.y1 < drain.y0 < gate.y0
