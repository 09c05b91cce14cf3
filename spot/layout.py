# ============================================================================
# layout.py: drawn core, placement and straight wiring with gdstk
# ============================================================================
"""python -m spot.layout BLOCK [--out build/layout]: draws spot_integrator or
spot_sink from the devices of its netlist. The devices are the kit's PCells,
made by KLayout (spot/pcells.py); this module places them in rows, joins
their gates, sources and drains with bars, and wires the nets with straight
Metal2 tracks and Metal3 risers."""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- layers (IHP SG13G2)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICK_OXIDE = (44, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)

# ---------------------------------------------------------------- rules, um
CONT_SIZE = 0.16
CONT_PITCH = 0.34
VIA_SIZE = 0.19
VIA_PITCH = 0.41
BAR = 0.30          # Metal2 bar height: a via with 0.055 around it
TRACK = 0.30        # Metal2 track and Metal3 riser width
TRACK_PITCH = 0.60
GRID = 0.005


class LayoutError(ValueError):
    """A netlist or placement that the layout cannot draw."""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


# ============================================================================
# Netlist
# ============================================================================

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    @property
    def kind(self):
        if self.model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            return "mos"
        if self.model == "cap_cmim":
            return "cap"
        if self.model in ("rhigh", "rppd", "rsil"):
            return "res"
        raise LayoutError(f"{self.name}: no layout for model {self.model}")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise LayoutError(f"not a number: {text}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    suffix = match[2].lower()
    if suffix not in scale:
        raise LayoutError(f"unknown suffix in {text}")
    return float(match[1]) * scale[suffix]


def read_subckt(path, name):
    """Devices and ports of subcircuit name in a hand-written netlist."""
    return parse_subckt(Path(path).read_text(), name, str(path))


def parse_subckt(text, name, source="netlist"):
    """Devices and ports of subcircuit name in netlist text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            devices.append(Device(words[0], positional[:-1], positional[-1], params))
    if ports is None:
        raise LayoutError(f"{source}: no subcircuit {name}")
    return ports, devices


# ============================================================================
# Kit cells
# ============================================================================

def make_pcells(entries, folder):
    """Runs KLayout once for every PCell variant that entries name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spec, gds = folder / "pcells.json", folder / "pcells.gds"
    spec.write_text(json.dumps(entries, indent=1))
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                      / "ihp-sg13g2" / "libs.tech" / "klayout")
    result = subprocess.run(["klayout", "-zz", "-rd", f"spec={spec}", "-rd", f"out={gds}",
                             "-r", str(ROOT / "spot" / "pcells.py")],
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not gds.exists():
        raise LayoutError(f"KLayout failed on the PCells:\n{result.stdout}{result.stderr}")
    return {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}


def shapes_on(cell, layer):
    """Bounding boxes of cell's polygons on layer, as (x0, y0, x1, y1)."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(found)


def um(text):
    return round(number(text) * 1e6, 4)


def micron_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# ============================================================================
# Transistor units
# ============================================================================

@dataclass
class Bar:
    """A Metal2 bar of one net, where risers may land."""
    net: str
    x0: float
    x1: float
    y0: float
    y1: float


@dataclass
class Unit:
    """Fingers of one device (or a dummy) drawn as one PCell with its bars."""
    name: str
    cell: gdstk.Cell
    width: float
    bottom: float
    top: float
    bars: list = field(default_factory=list)
    overhang: float = 0.3


def mos_unit(name, pcell, gate, source, drain, least_bar=2.4, source_reach=0.0):
    """Adds the gate bar (poly, contacts, Metal1, vias, Metal2) above the
    fingers, the source bar (Metal1 strips run down, vias, Metal2) below them
    and a drain bar of Metal2 across their middle. Even strips are the
    source, odd ones the drain. With source_reach the source bar runs that
    far left of the others and rises only there, so that its riser crosses
    neither the gate nor the drain bar."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    activ = [shape for shape in shapes_on(pcell, ACTIV) if shape[3] - shape[1] > 0.31]
    x_left, y_bottom, x_right, y_top = activ[0]
    gates = shapes_on(pcell, GATPOLY)
    strips = sorted(shapes_on(pcell, METAL1))
    poly_top = max(shape[3] for shape in gates)
    poly_left, poly_right = gates[0][0], gates[-1][2]

    # gate bar
    box(cell, GATPOLY, poly_left, poly_top - 0.01, poly_right, poly_top + 0.46)
    x = poly_left + 0.07
    while x + CONT_SIZE <= poly_right - 0.07 + 1e-6:
        box(cell, CONT, x, poly_top + 0.15, x + CONT_SIZE, poly_top + 0.31)
        x += CONT_PITCH
    box(cell, METAL1, poly_left, poly_top + 0.10, poly_right, poly_top + 0.36)
    gate_y = poly_top + 0.23
    # a bar spans at least three riser columns
    overhang = max(0.3, (least_bar - (x_right - x_left)) / 2)
    bar_left, bar_right = x_left - overhang, x_right + overhang
    vias_along(cell, VIA1, poly_left + 0.05, poly_right - 0.05, gate_y)
    box(cell, METAL2, bar_left, gate_y - BAR / 2, bar_right, gate_y + BAR / 2)
    bars = [Bar(gate, bar_left, bar_right, gate_y - BAR / 2, gate_y + BAR / 2)]

    # source bar: even strips run down past the poly ends
    source_y = y_bottom - 0.18 - 0.55
    sources = strips[0::2]
    for x0, y0, x1, y1 in sources:
        box(cell, METAL1, x0, source_y - 0.13, x1, y0 + 0.01)
    left, right = sources[0][0], sources[-1][2]
    if right - left < VIA_SIZE + 0.1:
        middle = (left + right) / 2
        left, right = middle - (VIA_SIZE + 0.1) / 2, middle + (VIA_SIZE + 0.1) / 2
    box(cell, METAL1, left, source_y - 0.13, right, source_y + 0.13)
    vias_along(cell, VIA1, left + 0.05, right - 0.05, source_y)
    box(cell, METAL2, bar_left - source_reach, source_y - BAR / 2, bar_right,
        source_y + BAR / 2)
    riser_right = bar_left if source_reach else bar_right
    bars.append(Bar(source, bar_left - source_reach, riser_right, source_y - BAR / 2,
                    source_y + BAR / 2))

    # drain bar across the middle, a via on every odd strip
    drain_y = snap((y_bottom + y_top) / 2)
    for x0, y0, x1, y1 in strips[1::2]:
        middle = (x0 + x1) / 2
        box(cell, METAL1, middle - 0.105, drain_y - 0.145, middle + 0.105, drain_y + 0.145)
        via_at(cell, VIA1, middle, drain_y)
    box(cell, METAL2, bar_left, drain_y - BAR / 2, bar_right, drain_y + BAR / 2)
    bars.append(Bar(drain, bar_left, bar_right, drain_y - BAR / 2, drain_y + BAR / 2))
    return Unit(name, cell, x_right - x_left, source_y - BAR / 2, gate_y + BAR / 2, bars,
                overhang + source_reach)


def cap_unit(name, caps, stack_top, stack_bottom, top_net, bottom_net):
    """Equal cap_cmim plates side by side, bottom plates joined on Metal5 and
    top plates by a TopMetal1 strap, both brought down via stacks on the left
    to Metal2 bars."""
    cell = gdstk.Cell(name)
    mim = shapes_on(caps[0], (36, 0))[0]
    width, height = mim[2] - mim[0], mim[3] - mim[1]
    stack_x, first = 1.2, 3.6
    pitch = width + 1.2
    for index, cap in enumerate(caps):
        cell.add(gdstk.Reference(cap, (snap(first + index * pitch - mim[0]), snap(-mim[1]))))
    right = first + len(caps) * pitch - 1.2

    # bottom plates down at a quarter of the height, top plates at three quarters
    low, high = snap(height / 4), snap(3 * height / 4)
    box(cell, (67, 0), stack_x - 0.35, low - 0.5, first - 0.59, low + 0.5)
    cell.add(gdstk.Reference(stack_bottom, (stack_x, low)))
    box(cell, (126, 0), stack_x - 1.05, high - 1.05, right - 0.37, high + 1.05)
    cell.add(gdstk.Reference(stack_top, (stack_x, high)))

    # Each stack carries its own vias, so the bar that takes a riser runs
    # beside the stack and not over it.
    bars = []
    for y, net in ((low, bottom_net), (high, top_net)):
        box(cell, METAL2, stack_x - 0.35, y - BAR / 2, stack_x + 3.3, y + BAR / 2)
        bars.append(Bar(net, stack_x + 0.9, stack_x + 3.3, y - BAR / 2, y + BAR / 2))
    return Unit(name, cell, right + 0.6, -1.2, height + 0.6, bars, 0.0)


# ---------------------------------------------------------------- unit capacitor arrays
PLATE_SPACE = 2.4       # MIM to MIM, for TopMetal1 of two nets and a via pad in a gap
BRIDGE = (0.4, 1.4)     # Metal5 bridges, from a plate's lower or left MIM edge
STRAP = 1.64            # TopMetal1 strap width, flush with the plate's upper or right edge


def cap_array_unit(name, plate, stack_top, stack_bottom, rows, columns, top_net, bottom_net,
                   dummy_net, pattern=None, feeds=None):
    """rows x columns equal cap_cmim plates inside a ring of dummy plates of
    the same size, all on one pitch. The active plates are joined by Metal5
    bridges (bottom plates) and TopMetal1 straps (top plates) across the gaps
    between them, and the dummies the same way around the ring. Each net goes
    down a via stack to a Metal2 wire that runs up a column gap, under the
    ring, to a bar above the array.

    With a pattern (one string a row, top row first, one letter a plate) the
    top plates form one group a letter, top_net maps each letter to its net,
    and feeds gives each letter's gap as the (column, row) of the plate left
    of it, counted from 1 at the lower left. Every group must be joined
    through its own neighbours, since straps cannot cross."""
    if rows < 2 or columns < 3:
        raise LayoutError(f"{name}: an array needs at least 2 rows and 3 columns, "
                          f"not {rows} x {columns}")
    if pattern is None:
        pattern, top_net, feeds = ["A" * columns] * rows, {"A": top_net}, {"A": (1, rows)}
    label = {(column, row): pattern[rows - row][column - 1]
             for column in range(1, columns + 1) for row in range(1, rows + 1)}
    check_pattern(name, label, top_net, feeds, rows, columns)
    cell = gdstk.Cell(name)
    mim = shapes_on(plate, MIM)[0]
    top_plate = shapes_on(plate, TOP_METAL1)[0]
    width, height = mim[2] - mim[0], mim[3] - mim[1]
    inset = (top_plate[0] - mim[0], top_plate[1] - mim[1],
             top_plate[2] - mim[0], top_plate[3] - mim[1])
    pitch_x, pitch_y = width + PLATE_SPACE, height + PLATE_SPACE

    def corner(column, row):
        return snap(0.6 + column * pitch_x), snap(row * pitch_y)

    for column in range(columns + 2):
        for row in range(rows + 2):
            x, y = corner(column, row)
            cell.add(gdstk.Reference(plate, (snap(x - mim[0]), snap(y - mim[1]))))

    def join_across(first, second, strap=True, bridge=True):
        """TopMetal1 strap and Metal5 bridge between two neighbouring plates."""
        (x0, y0), (x1, y1) = corner(*first), corner(*second)
        if y0 == y1:
            if strap:
                box(cell, TOP_METAL1, x0 + inset[2] - 0.1, y0 + inset[3] - STRAP,
                    x1 + inset[0] + 0.1, y0 + inset[3])
            if bridge:
                box(cell, METAL5, x0 + width + 0.5, y0 + BRIDGE[0], x1 - 0.5, y0 + BRIDGE[1])
        else:
            if strap:
                box(cell, TOP_METAL1, x0 + inset[2] - STRAP, y0 + inset[3] - 0.1,
                    x0 + inset[2], y1 + inset[1] + 0.1)
            if bridge:
                box(cell, METAL5, x0 + BRIDGE[0], y0 + height + 0.5, x0 + BRIDGE[1], y1 - 0.5)

    # Active plates: each group's top plates are joined along the rows and
    # then by as few upward straps as join it, leftmost first, because every
    # strap over a bottom plate's rim adds to its capacitance. The bottom
    # plates are joined along the rows, but not across a gap that takes a
    # feed, and up the first column; a part of a row that this leaves apart
    # is joined up the last column, or else the first that reaches it.
    feed_gaps = {(column, row) for column, row in feeds.values()}
    top_groups, bottom_groups = {place: place for place in label}, {place: place for place in label}

    def root(groups, place):
        while groups[place] != place:
            place = groups[place]
        return place

    def merge(groups, first, second):
        groups[root(groups, first)] = root(groups, second)

    for (column, row), letter in sorted(label.items(), key=lambda item: item[0][::-1]):
        if column < columns:
            strap = label[(column + 1, row)] == letter
            bridge = (column, row) not in feed_gaps
            join_across((column, row), (column + 1, row), strap=strap, bridge=bridge)
            if strap:
                merge(top_groups, (column, row), (column + 1, row))
            if bridge:
                merge(bottom_groups, (column, row), (column + 1, row))
    straps, bridges = set(), set()
    for row in range(1, rows):
        for column in range(1, columns + 1):
            low, high = (column, row), (column, row + 1)
            if label[low] == label[high] and root(top_groups, low) != root(top_groups, high):
                merge(top_groups, low, high)
                straps.add(low)
    for column in [1, columns] + list(range(2, columns)):
        for row in range(1, rows):
            low, high = (column, row), (column, row + 1)
            if column == 1 or root(bottom_groups, low) != root(bottom_groups, high):
                merge(bottom_groups, low, high)
                bridges.add(low)
    for row in range(1, rows):
        for column in range(1, columns + 1):
            if (column, row) in straps or (column, row) in bridges:
                join_across((column, row), (column, row + 1), strap=(column, row) in straps,
                            bridge=(column, row) in bridges)

    # each group down through a TopVia1 on the strap of its feed gap
    feed_points = []
    for letter, (column, row) in sorted(feeds.items()):
        x_top = corner(column, 0)[0] + width + PLATE_SPACE / 2
        top_via_y = corner(0, row)[1] + inset[3] - STRAP / 2
        top_stack_y = snap(top_via_y - 0.85)
        box(cell, METAL5, x_top - 0.35, top_stack_y - 0.305, x_top + 0.35, top_via_y + 0.31)
        box(cell, TOP_VIA1, x_top - 0.21, top_via_y - 0.21, x_top + 0.21, top_via_y + 0.21)
        cell.add(gdstk.Reference(stack_bottom, (snap(x_top), top_stack_y)))
        feed_points.append((x_top, top_stack_y, top_net[letter]))
    x_bottom = corner(columns - 1, 0)[0] + width + PLATE_SPACE / 2
    bottom_stack_y = snap(corner(0, rows)[1] + sum(BRIDGE) / 2)
    cell.add(gdstk.Reference(stack_bottom, (snap(x_bottom), bottom_stack_y)))
    feed_points.append((x_bottom, bottom_stack_y, bottom_net))

    # dummy ring, shorted once above its upper right corner
    ring = ([(column, 0) for column in range(columns + 2)]
            + [(columns + 1, row) for row in range(1, rows + 2)]
            + [(column, rows + 1) for column in range(columns, -1, -1)]
            + [(0, row) for row in range(rows, 0, -1)])
    for first, second in zip(ring, ring[1:] + ring[:1]):
        first, second = sorted((first, second), key=lambda place: (place[1], place[0]))
        join_across(first, second)
    x_ring, y_ring = corner(columns + 1, rows + 1)
    x_dummy = snap(x_ring + width / 2)
    dummy_stack_y = snap(y_ring + height + 0.6 + 0.73 + 0.2)
    box(cell, METAL5, x_dummy - 0.73, y_ring + height + 0.5, x_dummy + 0.73, dummy_stack_y + 0.73)
    box(cell, TOP_METAL1, x_dummy - 1.05, y_ring + inset[3] - 0.1, x_dummy + 1.05,
        dummy_stack_y + 1.05)
    cell.add(gdstk.Reference(stack_top, (snap(x_dummy), dummy_stack_y)))

    # Metal2 up the column gaps to the bars
    bar_y = snap(dummy_stack_y + 1.2)
    bars = []
    for x, y, net in feed_points + [(x_dummy, dummy_stack_y, dummy_net)]:
        box(cell, METAL2, x - TRACK / 2, y, x + TRACK / 2, bar_y)
        box(cell, METAL2, x - 1.2, bar_y - BAR / 2, x + 1.2, bar_y + BAR / 2)
        bars.append(Bar(net, x - 1.2, x + 1.2, bar_y - BAR / 2, bar_y + BAR / 2))
    right = corner(columns + 1, 0)[0] + width + 0.6
    return Unit(name, cell, right, -1.2, bar_y + BAR / 2, bars, 0.0)


def check_pattern(name, label, top_net, feeds, rows, columns):
    """Every letter of the pattern has a net and a feed gap between two of its
    own plates in a row, its plates touch one another, and no two feeds, nor
    the bottom plates' feed, share a gap."""
    letters = set(label.values())
    if letters != set(top_net) or letters != set(feeds):
        raise LayoutError(f"{name}: the letters {sorted(letters)} need a net and a feed each")
    gaps = [(columns - 1, rows)]
    for letter, (column, row) in sorted(feeds.items()):
        if label.get((column, row)) != letter or label.get((column + 1, row)) != letter:
            raise LayoutError(f"{name}: the feed of {letter} is not between two of its plates")
        if (column, row) in gaps:
            raise LayoutError(f"{name}: the feed of {letter} shares a gap")
        gaps.append((column, row))
    for letter in letters:
        places = {place for place, mark in label.items() if mark == letter}
        reached, edge = set(), [min(places)]
        while edge:
            column, row = edge.pop()
            if (column, row) in reached:
                continue
            reached.add((column, row))
            edge += [place for place in ((column + 1, row), (column - 1, row), (column, row + 1),
                                         (column, row - 1)) if place in places]
        if reached != places:
            raise LayoutError(f"{name}: the plates of {letter} are not joined by neighbours")


def res_unit(name, resistor, first, second):
    """A straight kit resistor standing upright, its lower contact on a bar
    below it and its upper contact on a bar above it."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(resistor))
    pads = shapes_on(resistor, METAL1)
    x_left = min(pad[0] for pad in pads)
    x_right = max(pad[2] for pad in pads)
    middle = (x_left + x_right) / 2
    bars = []
    for pad, net in zip(sorted(pads, key=lambda pad: pad[1]), (first, second)):
        y = (pad[1] + pad[3]) / 2
        via_at(cell, VIA1, middle, y)
        box(cell, METAL2, middle - 1.2, y - BAR / 2, middle + 1.2, y + BAR / 2)
        bars.append(Bar(net, middle - 1.2, middle + 1.2, y - BAR / 2, y + BAR / 2))
    low = min(bar.y0 for bar in bars)
    high = max(bar.y1 for bar in bars)
    overhang = 1.2 - (x_right - x_left) / 2
    return Unit(name, cell, x_right - x_left, low, high, bars, overhang)


def via_at(cell, layer, x, y):
    box(cell, layer, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def vias_along(cell, layer, x0, x1, y):
    """A row of vias centred on y between x0 and x1 (at least one)."""
    count = max(1, int((x1 - x0 - VIA_SIZE) / VIA_PITCH) + 1)
    span = (count - 1) * VIA_PITCH + VIA_SIZE
    # on the grid, so that every via keeps its exact width
    start = snap((x0 + x1) / 2 - span / 2)
    for index in range(count):
        left = start + index * VIA_PITCH
        box(cell, layer, left, y - VIA_SIZE / 2, left + VIA_SIZE, y + VIA_SIZE / 2)


# ============================================================================
# Rows
# ============================================================================

UNIT_GAP = 1.2      # between the Activ of neighbouring units
TAP_GAP = 0.9       # from a unit's outer bar to the tap's Activ


@dataclass
class Row:
    cell: gdstk.Cell
    height: float
    bars: list


def tap_strip(cells, kind, length):
    """A ptap1 (n rows) or ntap1 (p rows) strip of length um."""
    name = tap_entries(kind, length)["name"]
    if name not in cells:
        raise LayoutError(f"PCell {name} was not made")
    return cells[name]


def tap_entries(kind, length):
    pcell = "ptap1" if kind == "n" else "ntap1"
    height = "0.78u" if kind == "n" else "1u"
    return {"name": f"{kind}tap_{micron_text(length)}", "pcell": pcell,
            "params": {"w": micron_text(length), "l": height}}


def unit_offsets(units):
    """Each unit's x in its row, and the row's length: Activ apart by
    UNIT_GAP, bars apart by 0.4 um."""
    offsets, x = [], 0.0
    for position, unit in enumerate(units):
        if position:
            x += max(UNIT_GAP, units[position - 1].overhang + unit.overhang + 0.4)
        x = snap(x)
        offsets.append(x)
        x += unit.width
    return offsets, snap(x)


def row_length(units):
    return unit_offsets(units)[1]


def build_row(name, kind, body, units, cells):
    """Units left to right between two tap strips of the body net."""
    row = gdstk.Cell(name)
    bars = []
    bottom = min(unit.bottom for unit in units)
    top = max(unit.top for unit in units)
    offsets, length = unit_offsets(units)
    for x, unit in zip(offsets, units):
        row.add(gdstk.Reference(unit.cell, (x, 0)))
        for bar in unit.bars:
            bars.append(Bar(bar.net, bar.x0 + x, bar.x1 + x, bar.y0, bar.y1))
    strip = tap_strip(cells, kind, length)
    tap_height = 0.78 if kind == "n" else 1.0
    # vias inside the strip's own Metal1, with room for the Via1 end rule
    strip_metal = shapes_on(strip, METAL1)
    via_left = max(0.2, min(shape[0] for shape in strip_metal) + 0.05)
    via_right = min(length - 0.2, max(shape[2] for shape in strip_metal) - 0.05)
    for y in (bottom - TAP_GAP - tap_height, top + TAP_GAP):
        row.add(gdstk.Reference(strip, (0, snap(y))))
        middle = y + tap_height / 2
        vias_along(row, VIA1, via_left, via_right, middle)
        box(row, METAL2, -0.3, middle - BAR / 2, length + 0.3, middle + BAR / 2)
        bars.append(Bar(body, -0.3, length + 0.3, middle - BAR / 2, middle + BAR / 2))
    low, high = bottom - TAP_GAP - tap_height, top + TAP_GAP + tap_height
    # one thick-oxide region for the row, since separate ones must keep 0.86 um apart
    box(row, THICK_OXIDE, -0.9, low - 0.9, length + 0.9, high + 0.9)
    if kind == "p":
        box(row, NWELL, -0.8, low - 0.8, length + 0.8, high + 0.8)
    return Row(row, high - low, bars), low


# ============================================================================
# Blocks
# ============================================================================
# Each row: its kind (n or p), its body net, and its units left to right as
# (device, fingers). A unit named "dummy" copies the device after it in finger
# width and length, with every terminal on the body net. A unit named in
# "arrays" is drawn as the netlist's capacitors NAME1, NAME2, ... in that many
# columns, or in the places of a pattern's letters, inside a ring of the
# dummies NAMED1, NAMED2, ...

BLOCKS = {
    "spot_integrator": {
        "netlist": "spice/spot_integrator.spice",
        # room for the risers beside INN's guarded ones
        "long_bars": {"XTGN": 4.2, "XTGP": 4.2, "XRGN": 4.2, "XRGP": 4.2, "XBSN": 4.2, "XBSP": 4.2},
        # The range ratio counts every femtofarad between OUT and the plates'
        # top nets. INN is shielded, so that its wiring adds almost nothing
        # to C_F, and CB runs beside OUT, so that the bank's wiring adds
        # three times C_F's plus four times the INN-CB coupling, which CB
        # carries into C_F while it is shorted to OUT in the first range.
        "shield": ["INN"],
        "beside": {"CB": "OUT"},
        "rows": [
            ("n", "VSS", [("XRSN1", None), ("XRSP1", None), ("XRSP2", None), ("XRSN2", None),
                          ("XRBF1", None), ("XRBF2", None), ("XRBF3", None), ("XRBF4", None),
                          ("XRBF5", None), ("XRBF6", None), ("XRBF7", None), ("XRBF8", None),
                          ("XRBF9", None), ("XRBF10", None), ("XRBF11", None), ("XRBF12", None),
                          ("XRBF13", None), ("XRBF14", None), ("XRBF15", None), ("XRBF16", None)]),
            ("n", "VSS", [("dummy", 1), ("XSINKN", 5), ("XSINKP", 5), ("XSINKP", 5),
                          ("XSINKN", 5), ("dummy", 1), ("XSSWN", 4), ("XSSWP", 4), ("XTGN", 1),
                          ("XBFN", 1), ("XBFM", 1)]),
            ("n", "VSS", [("dummy", 1), ("XNCASN", 4), ("XNCASP", 4), ("XNCASP", 4),
                          ("XNCASN", 4), ("dummy", 1)]),
            ("p", "TAIL", [("dummy", 1), ("XINN", 4), ("XINP", 4), ("XINP", 5), ("XINN", 5),
                           ("XINN", 5), ("XINP", 5), ("XINP", 4), ("XINN", 4), ("dummy", 1)]),
            ("p", "VDD", [("XTAIL", 8), ("XTSW", 4), ("XHEAD", 2), ("XBFQ", 1), ("XBFP", 1),
                          ("dummy", 1), ("XPSRCN", 2),
                          ("XPSRCP", 2), ("XPSRCP", 2), ("XPSRCN", 2), ("dummy", 1),
                          ("XPCASN", 2), ("XPCASP", 2), ("XPCASP", 2), ("XPCASN", 2)]),
            ("p", "VDD", [("XTGP", 1), ("XRGP", 1), ("XBSP", 1)]),
            ("n", "VSS", [("XCF", None), ("XRGN", 1), ("XBSN", 1)]),
        ],
        "arrays": {
            # C_F's nine units (F) inside the second range's bank (B), their
            # centroid 1/18 of a pitch from the array's centre in each
            # axis, the least that nine units in a 6 x 6 array allow
            "XCF": {"pattern": ["BBBBBB",
                                "BBBBFB",
                                "BFFFFB",
                                "BFFBFB",
                                "BFBBBB",
                                "BBBBBB"],
                    "units": {"F": "XCF", "B": "XCB"},
                    "feeds": {"F": (3, 4), "B": (1, 6)}},
        },
    },
    "spot_sink": {
        "netlist": "spice/spot_sink.spice",
        "shield": ["GATE", "MG", "SH"],
        "long_bars": {"XSHN": 4.2, "XSAN": 5.4, "XSQN": 4.2, "XSQP": 4.2},
        "source_reach": {"XSHN": 2.4},
        "drives": {"SMP": "first", "SHB": "last"},
        "rows": [
            ("n", "VSS", [("dummy", 1), ("XMAS", 2), ("XOUT", 2), ("XOUT", 2), ("XMAS", 2),
                          ("dummy", 1), ("XRAMP", 2), ("XRREAD", 1), ("XMSW", 1), ("XOSW", 1)]),
            ("n", "VSS", [("dummy", 1), ("XMASC", 2), ("XOUTC", 2), ("XOUTC", 2), ("XMASC", 2),
                          ("dummy", 1), ("XCBN", 1), ("XCBSW", 1), ("XCD", 1), ("XABN", 1),
                          ("XABEN", 1), ("XADOFF", 1)]),
            ("n", "VSS", [("XRMAS1", None), ("XROUT1", None), ("XRMAS2", None), ("XROUT2", None),
                          ("XROUT3", None), ("XRMAS3", None), ("XROUT4", None), ("XRMAS4", None),
                          ("XRC1", None), ("XRC2", None),
                          ("XRC3", None), ("XRC4", None), ("XALD", 1), ("XALO", 1)]),
            ("p", "VDD", [("dummy", 1), ("XAIP", 5), ("XAIN", 5), ("XAIN", 5), ("XAIP", 5),
                          ("XAIP", 5), ("XAIN", 5), ("XAIN", 5), ("XAIP", 5), ("dummy", 1)]),
            ("p", "VDD", [("XATAIL", 2), ("XATACQ", 8), ("XATSW", 2)]),
            ("p", "VDD", [("XABP", 1), ("XABOFF", 1), ("XCBP", 1), ("XCBM", 1), ("XSIP", 1),
                          ("XSQP", 1)]),
            ("n", "VSS", [("XSQN", 1), ("XSIN", 1), ("XSAN", 1), ("XCS", None), ("XSHN", 1),
                          ("XCSHB", None)]),
            ("n", "VSS", [("XCG1+XCG2", None)]),
            ("n", "VSS", [("XCG3+XCG4", None)]),
            ("n", "VSS", [("XCM1+XCM2", None)]),
        ],
    },
}


STACKS = {
    "stack_m2_tm1": {"name": "stack_m2_tm1", "pcell": "via_stack",
                     "params": {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2,
                                "vn_rows": 2, "vt1_columns": 2, "vt1_rows": 2}},
    "stack_m2_m5": {"name": "stack_m2_m5", "pcell": "via_stack",
                    "params": {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2,
                               "vn_rows": 2}},
}


def make_unit(name, variant, nets, cells, options=None):
    if variant.startswith("rhigh_") or variant.startswith("rppd_"):
        return res_unit(name, cells[variant], *nets[:2])
    if variant.startswith("array_"):
        shape, plate = variant[6:].split("*")
        rows, columns = (int(count) for count in shape.split("x"))
        options = dict(options or {})
        *tops, bottom_net, dummy_net = nets
        letters = options.pop("letters", None)
        top_net = dict(zip(letters, tops)) if letters else tops[0]
        return cap_array_unit(name, cells[plate], cells["stack_m2_tm1"], cells["stack_m2_m5"],
                              rows, columns, top_net, bottom_net, dummy_net, **options)
    if variant.startswith("cmim_"):
        plates, kind = variant.split("*")
        return cap_unit(name, [cells[kind]] * int(plates[5:]), cells["stack_m2_tm1"],
                        cells["stack_m2_m5"], *nets)
    return mos_unit(name, cells[variant], *nets, **(options or {}))


def array_members(key, devices, shape=None):
    """The capacitors KEY1, KEY2, ... and the dummies KEYD1, KEYD2, ... of an
    array, in the netlist's order. A patterned array's units are those of
    every group that it names."""
    keys = sorted(set(shape["units"].values())) if isinstance(shape, dict) else [key]
    units = [device for name in keys for device in devices
             if re.fullmatch(rf"{re.escape(name)}\d+", device.name)]
    dummies = [device for device in devices if re.fullmatch(rf"{re.escape(key)}D\d+", device.name)]
    return units, dummies


def array_spec(key, shape, devices):
    """The PCell variant and nets of an array, after checking that its units
    are equal capacitors, each group in parallel, and that a full ring of
    dummies of the same size, each shorted, surrounds them. shape is the
    number of columns, or a pattern with the unit names of each letter
    (cap_array_unit); the nets are then each letter's top plate in
    alphabetical order, the bottom plate and the dummies'."""
    units, dummies = array_members(key, devices, shape)
    if not units:
        raise LayoutError(f"{key}: no units {key}1, {key}2, ... in the netlist")
    first = units[0]
    for device in units + dummies:
        if device.kind != "cap":
            raise LayoutError(f"{device.name}: an array holds capacitors only")
        if (device.params.get("w"), device.params.get("l")) != (first.params.get("w"),
                                                                first.params.get("l")):
            raise LayoutError(f"{device.name}: not the size of {first.name}")
    if isinstance(shape, dict):
        pattern = shape["pattern"]
        rows, columns = len(pattern), len(pattern[0])
        if any(len(line) != columns for line in pattern):
            raise LayoutError(f"{key}: the pattern's rows differ in length")
        tops = []
        for letter, name in sorted(shape["units"].items()):
            group = array_members(name, devices)[0]
            count = sum(line.count(letter) for line in pattern)
            if len(group) != count:
                raise LayoutError(f"{key}: {len(group)} units {name}, the pattern has {count}")
            if any(device.nodes != group[0].nodes for device in group):
                raise LayoutError(f"{name}: units on different nets")
            if group[0].nodes[1] != first.nodes[1]:
                raise LayoutError(f"{name}: bottom plate not on {first.nodes[1]}")
            tops.append(group[0].nodes[0])
        if len(set(tops)) != len(tops) or first.nodes[1] in tops:
            raise LayoutError(f"{key}: every group needs a top plate of its own")
        nets = (*tops, first.nodes[1])
    else:
        if any(device.nodes != first.nodes for device in units):
            raise LayoutError(f"{key}: units on different nets")
        if len(units) % shape:
            raise LayoutError(f"{key}: {len(units)} units do not fill {shape} columns")
        rows, columns = len(units) // shape, shape
        nets = tuple(first.nodes)
    ring = 2 * (rows + columns) + 4
    if len(dummies) != ring:
        raise LayoutError(f"{key}: {len(dummies)} dummies, a ring around "
                          f"{rows} x {columns} needs {ring}")
    dummy_nets = {node for device in dummies for node in device.nodes}
    if len(dummy_nets) != 1 or dummy_nets & set(nets):
        raise LayoutError(f"{key}: every dummy must have both plates on one net that is "
                          f"neither plate of the units")
    plate = f"cap_{first.params['w']}_{first.params['l']}"
    entry = {"name": plate, "pcell": "cmim",
             "params": {"w": first.params["w"], "l": first.params["l"]}}
    return f"array_{rows}x{columns}*{plate}", (*nets, dummy_nets.pop()), entry


def array_options(shape):
    """What cap_array_unit needs beyond the nets: nothing for a plain array."""
    if not isinstance(shape, dict):
        return {}
    return {"pattern": list(shape["pattern"]), "feeds": dict(shape["feeds"]),
            "letters": sorted(shape["units"])}


def unit_specs(block, devices):
    """(unit name, PCell variant, nets, options of mos_unit) for every slot
    of every row, and the PCell variants that they need."""
    by_name = {device.name: device for device in devices}
    long_bars = block.get("long_bars", {})
    source_reach = block.get("source_reach", {})
    rows, entries = [], {}
    for index, (kind, body, slots) in enumerate(block["rows"]):
        units = []
        for position, (name, fingers) in enumerate(slots):
            if name in block.get("arrays", {}):
                variant, nets, entry = array_spec(name, block["arrays"][name], devices)
                entries[entry["name"]] = entry
                entries.update(STACKS)
                units.append((f"{name}_{index}_{position}", variant, nets,
                              array_options(block["arrays"][name])))
                continue
            reference = name.split("+")[0]
            if name == "dummy":
                transistors = [slot[0] for slot in slots if slot[1] is not None]
                following = [slot[0] for slot in slots[position + 1:]
                             if slot[0] != "dummy" and slot[0] in transistors]
                preceding = [slot[0] for slot in slots[:position]
                             if slot[0] != "dummy" and slot[0] in transistors]
                reference = (following or preceding[::-1])[0]
            device = by_name.get(reference)
            if device is None:
                raise LayoutError(f"row {index}: {reference} is not in the netlist")
            if device.kind == "res":
                variant = f"{device.model}_{device.params['w']}_{device.params['l']}"
                entries[variant] = {"name": variant, "pcell": device.model,
                                    "params": {"w": device.params["w"],
                                               "l": device.params["l"], "b": 0}}
                units.append((f"{name}_{index}_{position}", variant, tuple(device.nodes), {}))
                continue
            if device.kind == "cap":
                # parallel plates of one size and nets, written A+B, share one strap
                plates = [by_name.get(part) for part in name.split("+")]
                if None in plates or any((plate.params["w"], plate.params["l"], plate.nodes)
                                         != (device.params["w"], device.params["l"], device.nodes)
                                         for plate in plates):
                    raise LayoutError(f"row {index}: {name} are not equal parallel capacitors")
                plate = f"cap_{device.params['w']}_{device.params['l']}"
                entries[plate] = {"name": plate, "pcell": "cmim",
                                  "params": {"w": device.params["w"], "l": device.params["l"]}}
                entries.update(STACKS)
                units.append((f"{name.replace('+', '_')}_{index}_{position}",
                              f"cmim_{len(plates)}*{plate}", tuple(device.nodes), {}))
                continue
            if fingers is None:
                raise LayoutError(f"row {index}: {reference} is a transistor and needs fingers")
            finger = um(device.params["w"]) / int(device.params["ng"])
            length = um(device.params["l"])
            pcell = "nmosHV" if device.model == "sg13_hv_nmos" else "pmosHV"
            variant = f"{pcell}_{micron_text(finger * fingers)}_{micron_text(length)}_{fingers}"
            entries[variant] = {"name": variant, "pcell": pcell,
                                "params": {"w": micron_text(finger * fingers),
                                           "l": micron_text(length), "ng": fingers}}
            if name == "dummy":
                nets = (body, body, body)
            else:
                drain, gate, source, _ = device.nodes
                nets = (gate, source, drain)
            options = {key: value for key, value in (("least_bar", long_bars.get(name)),
                                                     ("source_reach", source_reach.get(name)))
                       if value is not None}
            units.append((f"{name}_{index}_{position}", variant, nets, options))
        rows.append((kind, body, units))
    return rows, entries


def check_fingers(block, devices):
    """Every transistor of the netlist is drawn with exactly its fingers."""
    drawn = {}
    for _, _, slots in block["rows"]:
        for name, fingers in slots:
            if name in block.get("arrays", {}):
                for device in sum(array_members(name, devices, block["arrays"][name]), []):
                    drawn[device.name] = drawn.get(device.name, 0) + 1
                continue
            for part in name.split("+"):
                if part != "dummy":
                    drawn[part] = drawn.get(part, 0) + (fingers or 1)
    for device in devices:
        if device.kind in ("cap", "res") and drawn.get(device.name) != 1:
            raise LayoutError(f"{device.name}: drawn {drawn.get(device.name, 0)} times, not once")
        if device.kind == "mos" and drawn.get(device.name) != int(device.params["ng"]):
            raise LayoutError(f"{device.name}: {drawn.get(device.name, 0)} fingers drawn, "
                              f"{device.params['ng']} in the netlist")


# ============================================================================
# Wiring
# ============================================================================
# Every bar rises on Metal3 to the channel above its row, where each net has
# one Metal2 track. Nets found in more than one channel are joined by Metal3
# spines left of the rows. Risers of one row take distinct grid columns. A
# shielded net's riser runs between two grounded risers, which are tied to
# the shield tracks beside its own track.

CHANNEL_MARGIN = 0.8
SHIELD = "VSS"


def via2_at(cell, x, y):
    via_at(cell, VIA2, x, y)


def pick_columns(bars, guarded=(), drives=None):
    """A riser column for every bar, distinct within the row. Bars of the
    guarded nets pick first, and keep both neighbouring columns inside their
    bar free for grounded risers. A drive net named "first" in drives takes
    the leftmost free column of its bar, one named "last" the rightmost."""
    drives = drives or {}
    taken, guards, columns = set(), set(), {}
    order = sorted(range(len(bars)),
                   key=lambda i: (bars[i].net not in guarded, bars[i].x1 - bars[i].x0))
    for index in order:
        bar = bars[index]
        first = int((bar.x0 + TRACK / 2 + 0.06) / TRACK_PITCH + 0.999)
        last = int((bar.x1 - TRACK / 2 - 0.06) / TRACK_PITCH)
        middle = (bar.x0 + bar.x1) / 2 / TRACK_PITCH
        end = drives.get(bar.net)
        if end == "first":
            ranked = range(first, last + 1)
        elif end == "last":
            ranked = range(last, first - 1, -1)
        else:
            ranked = sorted(range(first, last + 1), key=lambda k: abs(k - middle))
        # the shield net may rise on a grounded riser's column
        options = [k for k in ranked
                   if k not in taken and (k not in guards or bar.net == SHIELD)]
        if bar.net in guarded:
            free = [k for k in options if first < k < last
                    and k - 1 not in taken and k + 1 not in taken]
        else:
            free = [k for k in options if k - 1 not in taken
                    and k + 1 not in taken] or options
        if not free:
            raise LayoutError(f"no riser column left for {bar.net} at {bar.x0:.2f} um")
        taken.add(free[0])
        if bar.net in guarded:
            guards.update((free[0] - 1, free[0] + 1))
        columns[index] = free[0] * TRACK_PITCH
    return columns


def next_to(nets, beside=None):
    """nets in their order, each net named in beside moved to just after the
    net that it names there, where both are present."""
    nets = list(nets)
    for net, neighbour in (beside or {}).items():
        if net in nets and neighbour in nets:
            nets.remove(net)
            nets.insert(nets.index(neighbour) + 1, net)
    return nets


def channel_order(nets, shielded=(), drives=None, beside=None):
    """The channel's tracks from the row upwards, as (net, None) for a net's
    own track and (None, net) for a shield track beside net. Drive nets named
    "first" come lowest and those named "last" highest, and a net named in
    beside runs right above the net that it names there."""
    rank = {"first": 0, "last": 2}
    drives = drives or {}
    order = []
    for net in next_to(sorted(nets, key=lambda net: (rank.get(drives.get(net), 1), net)),
                       beside):
        if net in shielded:
            order += [(None, net), (net, None), (None, net)]
        else:
            order.append((net, None))
    return order


def draw(block_name, folder):
    """The block's cell with every transistor, tap and wire."""
    block = BLOCKS[block_name]
    ports, devices = read_subckt(ROOT / block["netlist"], block_name)
    check_fingers(block, devices)
    rows, entries = unit_specs(block, devices)
    cells = make_pcells(list(entries.values()), Path(folder) / "devices")
    units = [[make_unit(name, variant, nets, cells, options)
              for name, variant, nets, options in row_units]
             for _, _, row_units in rows]
    taps = {entry["name"]: entry for entry in
            (tap_entries(kind, row_length(row_units)) for (kind, _, _), row_units in zip(rows, units))}
    cells.update(make_pcells(list(taps.values()), Path(folder) / "taps"))

    top = gdstk.Cell(block_name)
    shield, drives = block.get("shield", ()), block.get("drives", {})
    base, channels = 0.0, []
    for index, ((kind, body, _), row_units) in enumerate(zip(rows, units)):
        row, low = build_row(f"{block_name}_row{index}", kind, body, row_units, cells)
        shift = base - low
        top.add(gdstk.Reference(row.cell, (0, snap(shift))))
        bars = [Bar(bar.net, bar.x0, bar.x1, bar.y0 + shift, bar.y1 + shift) for bar in row.bars]
        nets = sorted({bar.net for bar in bars})
        channel_base = base + row.height + CHANNEL_MARGIN
        order = channel_order(nets, shield, drives, block.get("beside"))
        levels = [channel_base + TRACK / 2 + position * TRACK_PITCH
                  for position in range(len(order))]
        tracks = {net: y for (net, _), y in zip(order, levels) if net is not None}
        guarded = [(y, guards) for (net, guards), y in zip(order, levels) if net is None]
        columns = pick_columns(bars, shield, drives)
        guard_spans = {}
        for position, bar in enumerate(bars):
            x, y = columns[position], (bar.y0 + bar.y1) / 2
            box(top, METAL3, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2,
                tracks[bar.net] + TRACK / 2)
            via2_at(top, x, y)
            via2_at(top, x, tracks[bar.net])
            if bar.net in shield:
                ties = (tracks[bar.net] - TRACK_PITCH, tracks[bar.net] + TRACK_PITCH)
                for guard_x in (snap(x - TRACK_PITCH), snap(x + TRACK_PITCH)):
                    low, high, levels = guard_spans.get(guard_x, (y, ties[1], set()))
                    guard_spans[guard_x] = (min(low, y), max(high, ties[1]), levels | set(ties))
        for x, (low, high, levels) in guard_spans.items():
            box(top, METAL3, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
            for y in levels:
                via2_at(top, x, y)
        channels.append((tracks, {net: [columns[i] for i, bar in enumerate(bars)
                                        if bar.net == net] for net in nets}, guarded))
        base = channel_base + len(order) * TRACK_PITCH + CHANNEL_MARGIN

    # spines for nets in more than one channel; shielded nets nearest the rows,
    # each between two shield spines
    spanning = sorted({net for tracks, _, _ in channels for net in tracks
                       if sum(net in other for other, _, _ in channels) > 1}
                      | ({SHIELD} if block.get("shield") else set()))
    shielded = [net for net in block.get("shield", ()) if net in spanning]
    order = []
    for net in shielded:
        order += [None, net]
    order += [None] if shielded else []
    order += next_to([net for net in spanning if net not in shielded], block.get("beside"))
    spine_x = {}
    shield_spines = []
    for position, net in enumerate(order):
        x = -2.0 - position * TRACK_PITCH
        if net is None:
            neighbours = [order[k] for k in (position - 1, position + 1)
                          if 0 <= k < len(order) and order[k] in shielded]
            shield_spines.append((x, neighbours))
        else:
            spine_x[net] = x

    def extent(net):
        levels = [tracks[net] for tracks, _, _ in channels if net in tracks]
        if net == SHIELD:
            levels += [y for _, _, guarded in channels for y, _ in guarded]
        return min(levels), max(levels)

    shield_levels = []
    for tracks, columns, guarded in channels:
        for y, net in guarded:
            shield_levels.append(y)
            via2_at(top, spine_x[SHIELD], y)
            # past the net's last column, to the grounded riser beside it
            box(top, METAL2, spine_x[SHIELD] - TRACK / 2, y - TRACK / 2,
                max(columns[net]) + TRACK_PITCH + TRACK / 2, y + TRACK / 2)
        for net, y in tracks.items():
            left = min(columns[net]) - TRACK / 2
            if net in spine_x:
                left = spine_x[net] - TRACK / 2
                via2_at(top, spine_x[net], y)
            right = max(max(columns[net]) + TRACK / 2, left + 1.0)
            box(top, METAL2, left, y - TRACK / 2, right, y + TRACK / 2)
            if net == SHIELD:
                shield_levels.append(y)
    for net, x in spine_x.items():
        low, high = extent(net)
        box(top, METAL3, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
    for x, neighbours in shield_spines:
        low = min(extent(net)[0] for net in neighbours)
        high = max(extent(net)[1] for net in neighbours)
        # tied to every shield-net track that it crosses
        ties = [y for y in shield_levels if low - 1e-6 <= y <= high + 1e-6]
        if not ties:
            raise LayoutError(f"a shield spine at {x:.2f} um crosses no {SHIELD} track")
        low, high = min(low, *ties), max(high, *ties)
        box(top, METAL3, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
        for y in ties:
            via2_at(top, x, y)

    # port labels on the first track of each port
    spare_x = min(spine_x.values(), default=-2.0) - 2.0
    for port in ports:
        placed = [(tracks[port], columns[port]) for tracks, columns, _ in channels
                  if port in tracks]
        if not placed:
            # a port that no device uses still needs its labelled pin
            box(top, METAL2, spare_x - TRACK / 2, -0.5, spare_x + TRACK / 2, 0.5)
            placed = [(0.0, [spare_x])]
            spare_x -= TRACK_PITCH
        y, xs = placed[0]
        x = spine_x.get(port, min(xs))
        box(top, METAL2_PIN, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
        top.add(gdstk.Label(port, (snap(x), snap(y)), layer=METAL2_TEXT[0],
                            texttype=METAL2_TEXT[1]))
    return top


# layers of the picture, bottom to top, with their colours
PICTURE = [(ACTIV, "#2e8b57"), (GATPOLY, "#c0392b"), (METAL1, "#2980b9"), (METAL2, "#8e44ad"),
           (METAL3, "#d4a017"), ((36, 0), "#7f8c8d"), ((126, 0), "#34495e")]


def draw_png(top, path, title):
    """A small picture of the block's main layers."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = top.copy(top.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(3.2, 3.2 * min(3.0, (y1 - y0) / (x1 - x0))))
    for layer, colour in PICTURE:
        shapes = [polygon.points for polygon in flat.polygons
                  if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.45))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_title(title, fontsize=8)
    axes.tick_params(labelsize=6)
    axes.set_xlabel("um", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spot.layout")
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--png", help="also draw a picture of the layout here")
    arguments = parser.parse_args(argv)
    try:
        top = draw(arguments.block, Path(arguments.out) / arguments.block)
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = Path(arguments.out) / f"{arguments.block}.gds"
    # a fixed stamp, so that the same layout always writes the same file
    library.write_gds(str(path), timestamp=datetime(1970, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{arguments.block}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"wrote {path}")
    if arguments.png:
        draw_png(top, arguments.png, f"{arguments.block}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
        print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
