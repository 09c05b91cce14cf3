# ============================================================================
# test_layout.py: netlist reading and finger counts of the drawn core
# ============================================================================
import re

import gdstk
import pytest

from spot.layout import (ACTIV, BLOCKS, GATPOLY, METAL1, METAL2, METAL5, MIM, ROOT, TOP_METAL1,
                         TRACK_PITCH, Bar, LayoutError, array_members, array_spec, cap_array_unit,
                         channel_order, check_fingers, mos_unit, pick_columns, read_subckt, um,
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


def test_channel_order_puts_a_net_beside_another():
    order = channel_order(["CB", "INN", "OUT", "VSS"], ["INN"], beside={"CB": "OUT"})
    assert order == [(None, "INN"), ("INN", None), (None, "INN"), ("OUT", None), ("CB", None),
                     ("VSS", None)]
    # a missing neighbour leaves the order alone
    assert channel_order(["CB", "VSS"], beside={"CB": "OUT"}) == [("CB", None), ("VSS", None)]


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


# ============================================================================
# Unit capacitor arrays
# ============================================================================

def array_netlist(units=6, dummies=14, dummy_nodes="VSS VSS", size="5u"):
    lines = ["* array netlist", ".subckt amp IN OUT VSS"]
    lines += [f"XC{index} IN OUT cap_cmim w={size} l={size}" for index in range(1, units + 1)]
    lines += [f"XCD{index} {dummy_nodes} cap_cmim w={size} l={size}"
              for index in range(1, dummies + 1)]
    return "\n".join(lines + [".ends amp", ""])


def array_devices(tmp_path, **changes):
    return read_subckt(write(tmp_path, array_netlist(**changes)), "amp")[1]


def test_array_spec_names_shape_and_nets(tmp_path):
    variant, nets, entry = array_spec("XC", 3, array_devices(tmp_path))
    assert variant == "array_2x3*cap_5u_5u"
    assert nets == ("IN", "OUT", "VSS")
    assert entry["pcell"] == "cmim" and entry["params"] == {"w": "5u", "l": "5u"}


@pytest.mark.parametrize("changes, message", [
    ({"dummies": 13}, "13 dummies"),
    ({"units": 7}, "do not fill"),
    ({"dummy_nodes": "VSS OUT"}, "both plates on one net"),
    ({"dummy_nodes": "IN IN"}, "neither plate"),
    ({"units": 0}, "no units"),
])
def test_array_spec_refuses_a_broken_array(tmp_path, changes, message):
    with pytest.raises(LayoutError, match=message):
        array_spec("XC", 3, array_devices(tmp_path, **changes))


def test_array_units_must_be_equal(tmp_path):
    text = array_netlist().replace("XC4 IN OUT cap_cmim w=5u", "XC4 IN OUT cap_cmim w=5.5u")
    _, devices = read_subckt(write(tmp_path, text), "amp")
    with pytest.raises(LayoutError, match="XC4: not the size"):
        array_spec("XC", 3, devices)


PATTERN = {"pattern": ["BBB", "BFF"], "units": {"F": "XF", "B": "XB"}, "feeds": {"F": (2, 1),
                                                                                "B": (1, 2)}}


def pattern_netlist(first=2, second=4, dummies=14):
    lines = ["* patterned array netlist", ".subckt amp IN OUT VSS"]
    lines += [f"XF{index} IN OUT cap_cmim w=5u l=5u" for index in range(1, first + 1)]
    lines += [f"XB{index} CB OUT cap_cmim w=5u l=5u" for index in range(1, second + 1)]
    lines += [f"XFD{index} VSS VSS cap_cmim w=5u l=5u" for index in range(1, dummies + 1)]
    return "\n".join(lines + [".ends amp", ""])


def test_pattern_array_spec_names_each_group(tmp_path):
    _, devices = read_subckt(write(tmp_path, pattern_netlist()), "amp")
    variant, nets, _ = array_spec("XF", PATTERN, devices)
    assert variant == "array_2x3*cap_5u_5u"
    assert nets == ("CB", "IN", "OUT", "VSS")
    units, dummies = array_members("XF", devices, PATTERN)
    assert len(units) == 6 and len(dummies) == 14


@pytest.mark.parametrize("changes, message", [
    ({"first": 3}, "3 units XF, the pattern has 2"),
    ({"second": 3}, "3 units XB, the pattern has 4"),
    ({"dummies": 12}, "12 dummies"),
])
def test_pattern_array_spec_refuses_a_broken_array(tmp_path, changes, message):
    _, devices = read_subckt(write(tmp_path, pattern_netlist(**changes)), "amp")
    with pytest.raises(LayoutError, match=message):
        array_spec("XF", PATTERN, devices)


def test_pattern_array_splits_the_top_plates():
    top, bottom = fake_stacks()
    unit = cap_array_unit("array", fake_plate(), top, bottom, 2, 3, {"F": "IN", "B": "CB"},
                          "OUT", "VSS", pattern=PATTERN["pattern"], feeds=PATTERN["feeds"])
    bottoms = plate_groups(unit.cell, METAL5)
    tops = plate_groups(unit.cell, TOP_METAL1)
    xs = sorted({x for x, _ in tops})
    ys = sorted({y for _, y in tops})
    # bottom plates of all six units joined, top plates in the pattern's two groups
    assert len({bottoms[(x, y)] for x in xs[1:-1] for y in ys[1:-1]}) == 1
    first = {tops[(x, ys[1])] for x in xs[2:4]}
    second = {tops[(x, y)] for x, y in [(xs[1], ys[1])] + [(x, ys[2]) for x in xs[1:4]]}
    assert len(first) == 1 and len(second) == 1 and first != second
    assert sorted(bar.net for bar in unit.bars) == ["CB", "IN", "OUT", "VSS"]


@pytest.mark.parametrize("pattern, feeds, message", [
    (["FBBF", "FFBB"], {"F": (1, 1), "B": (2, 2)}, "not joined by neighbours"),
    (["FFB", "BBB"], {"F": (2, 2), "B": (1, 1)}, "not between two of its plates"),
    (["FFB", "BBB"], {"F": (1, 2)}, "need a net and a feed each"),
])
def test_pattern_array_refuses_what_straps_cannot_join(pattern, feeds, message):
    top, bottom = fake_stacks()
    with pytest.raises(LayoutError, match=message):
        cap_array_unit("array", fake_plate(), top, bottom, 2, len(pattern[0]),
                       {"F": "IN", "B": "CB"},
                       "OUT", "VSS", pattern=pattern, feeds=feeds)


def test_array_counts_every_unit_and_dummy_as_drawn(tmp_path):
    devices = array_devices(tmp_path)
    block = {"rows": [("n", "VSS", [("XC", None)])], "arrays": {"XC": 3}}
    check_fingers(block, devices)
    (_, _, units), = unit_specs(block, devices)[0]
    assert units == [("XC_0_0", "array_2x3*cap_5u_5u", ("IN", "OUT", "VSS"), {})]
    extra = read_subckt(write(tmp_path, array_netlist().replace(
        ".ends", "XCX IN OUT cap_cmim w=5u l=5u\n.ends")), "amp")[1]
    with pytest.raises(LayoutError, match="XCX: drawn 0 times"):
        check_fingers(block, extra)


def fake_cell(name, shapes):
    cell = gdstk.Cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return cell


def fake_plate(size=5.0):
    """A cmim as the kit's PCell draws it: MIM, Metal5 0.6 around it, TopMetal1
    inset."""
    return fake_cell("plate", [(MIM, (0, 0, size, size)),
                               (METAL5, (-0.6, -0.6, size + 0.6, size + 0.6)),
                               (TOP_METAL1, (0.5, 0.5, size - 0.5, size - 0.5))])


def fake_stacks():
    top = fake_cell("stack_top", [(METAL2, (-0.35, -0.3, 0.35, 0.3)),
                                  (METAL5, (-0.73, -0.73, 0.73, 0.73)),
                                  (TOP_METAL1, (-1.05, -1.05, 1.05, 1.05))])
    bottom = fake_cell("stack_bottom", [(METAL2, (-0.35, -0.3, 0.35, 0.3)),
                                        (METAL5, (-0.35, -0.3, 0.35, 0.3))])
    return top, bottom


def islands(cell, layer):
    """Joined regions of one layer in the flattened cell."""
    flat = cell.copy(cell.name + "_flat").flatten()
    shapes = [polygon for polygon in flat.polygons
              if (polygon.layer, polygon.datatype) == layer]
    return gdstk.boolean(shapes, [], "or")


def plate_groups(cell, layer):
    """For every MIM plate, the index of the region of layer that holds its
    centre."""
    regions = islands(cell, layer)
    groups = {}
    for polygon in islands(cell, MIM):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        found = [index for index, region in enumerate(regions) if region.contain(centre)]
        assert len(found) == 1
        groups[(round(centre[0], 3), round(centre[1], 3))] = found[0]
    return groups


def test_array_draws_units_inside_a_ring_of_dummies():
    top, bottom = fake_stacks()
    unit = cap_array_unit("array", fake_plate(), top, bottom, 2, 3, "IN", "OUT", "VSS")
    for layer in (METAL5, TOP_METAL1):
        groups = plate_groups(unit.cell, layer)
        assert len(groups) == 4 * 5
        xs = sorted({x for x, _ in groups})
        ys = sorted({y for _, y in groups})
        assert len(xs) == 5 and len(ys) == 4
        # one pitch in both directions, so every plate sees the same neighbours
        assert {round(b - a, 3) for a, b in zip(xs, xs[1:])} == {7.4}
        assert {round(b - a, 3) for a, b in zip(ys, ys[1:])} == {7.4}
        inner = {groups[(x, y)] for x in xs[1:-1] for y in ys[1:-1]}
        ring = {groups[(x, y)] for x in xs for y in ys if x in (xs[0], xs[-1])
                or y in (ys[0], ys[-1])}
        assert len(inner) == 1 and len(ring) == 1 and inner != ring
    assert sorted(bar.net for bar in unit.bars) == ["IN", "OUT", "VSS"]


def test_array_needs_room_for_its_feeds():
    top, bottom = fake_stacks()
    with pytest.raises(LayoutError, match="at least 2 rows and 3 columns"):
        cap_array_unit("array", fake_plate(), top, bottom, 2, 2, "IN", "OUT", "VSS")


def test_integrator_feedback_capacitor_is_the_drawn_array():
    from spot.layout import ROOT
    block = BLOCKS["spot_integrator"]
    shape = block["arrays"]["XCF"]
    _, devices = read_subckt(ROOT / block["netlist"], "spot_integrator")
    units, dummies = array_members("XCF", devices)
    bank, _ = array_members("XCB", devices)
    variant, nets, _ = array_spec("XCF", shape, devices)
    rows, columns = (int(count) for count in variant[6:].split("*")[0].split("x"))
    assert len(units) == 9 and len(bank) == 27
    assert rows * columns == len(units) + len(bank)
    assert len(dummies) == 2 * (rows + columns) + 4
    assert nets == ("CB", "INN", "OUT", "VSS")
    # the second range is set by unit counts alone
    assert {(unit.params["w"], unit.params["l"]) for unit in units + bank} == {("4.815u", "4.815u")}
    # C_F's units about the array's centre, within 1/18 of a pitch in each axis
    places = [(column, row) for row, line in enumerate(shape["pattern"])
              for column, letter in enumerate(line) if letter == "F"]
    for axis, size in ((0, columns), (1, rows)):
        centroid = sum(place[axis] for place in places) / len(places)
        assert abs(centroid - (size - 1) / 2) <= 1 / 18 + 1e-9
    # the kit's cap_cmim at typical: 1.5 fF/um2 and 40 aF/um of edge
    total = sum(1.5e-15 * um(unit.params["w"]) * um(unit.params["l"])
                + 2 * (um(unit.params["w"]) + um(unit.params["l"])) * 40e-18 for unit in units)
    assert total == pytest.approx(320e-15, rel=0.01)
    for bench in ("channel.sp", "noise.sp"):
        text = (ROOT / "benches" / bench).read_text()
        formula = re.search(r"^\.param cf = \{(.*)\}$", text, re.M)[1]
        assert eval(formula.replace("cap_carea", "1.5e-15")) == pytest.approx(total, rel=1e-6)


def test_drawn_integrator_holds_every_unit_and_dummy(tmp_path):
    from spot.layout import ROOT, draw
    top = draw("spot_integrator", tmp_path)
    _, devices = read_subckt(ROOT / BLOCKS["spot_integrator"]["netlist"], "spot_integrator")
    units, dummies = array_members("XCF", devices, BLOCKS["spot_integrator"]["arrays"]["XCF"])
    bank, _ = array_members("XCB", devices)
    for layer, expected in ((METAL5, [len(dummies), len(units)]),
                            (TOP_METAL1, [len(units) - len(bank), len(bank), len(dummies)])):
        groups = plate_groups(top, layer)
        assert len(groups) == len(units) + len(dummies)
        sizes = {}
        for group in groups.values():
            sizes[group] = sizes.get(group, 0) + 1
        assert sorted(sizes.values()) == sorted(expected)
