# ============================================================================
# pex.py: schematic devices with the layout's wiring capacitance
# ============================================================================
"""python -m spot.pex CELL SCHEMATIC EXTRACTED OUT: writes the netlist that the
channel benches simulate for a drawn block. It holds the schematic's own
devices, under their own names, and every capacitor of Magic's extraction
(signoff extract), whose nets carry the schematic's names. Benches can then
still probe a device by its instance name."""

import re
import sys
from pathlib import Path

from spot.layout import LayoutError, number, parse_subckt


class PexError(ValueError):
    """A schematic or extraction that cannot be joined."""


def subckt_lines(text, cell):
    """The lines of .subckt cell through its .ends, as written."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        words = raw.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
        if inside:
            lines.append(raw)
        if inside and words[:1] and words[0].lower() == ".ends":
            inside = False
    if not found or inside:
        raise PexError(f"no complete subcircuit {cell}")
    return lines


def capacitors(text, cell):
    """Magic's C lines inside the extracted subcircuit."""
    found = []
    for line in subckt_lines(text, cell):
        if line[:1] in "Cc":
            words = line.split()
            if len(words) != 4 or not re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]?", words[3]):
                raise PexError(f"unreadable capacitor: {line}")
            found.append(words)
    if not found:
        raise PexError(f"the extraction of {cell} holds no capacitor")
    return found


def schematic_nets(text, cell):
    """Ports and device nodes of the subcircuit, in lower case."""
    try:
        ports, devices = parse_subckt(text, cell)
    except LayoutError as error:
        raise PexError(str(error)) from None
    return {net.lower() for net in ports + [node for device in devices for node in device.nodes]}


def resistors(text, cell, source):
    """(first, second, length, width) of each kit resistor, nets in lower case."""
    try:
        _, devices = parse_subckt(text, cell, source)
    except LayoutError as error:
        raise PexError(str(error)) from None
    found = []
    for device in devices:
        if device.model in ("rhigh", "rppd", "rsil"):
            try:
                size = (number(device.params["l"]), number(device.params["w"]))
            except (KeyError, LayoutError):
                raise PexError(f"{source}: {device.name} has no readable l and w") from None
            found.append((device.nodes[0].lower(), device.nodes[1].lower(), *size))
    return found


def resistor_joints(schematic_text, extracted_text, cell, nets):
    """Schematic names for the joints of series resistor chains.

    The match merges the pieces of a chain, so their joints keep Magic's own
    names. Walking each chain from a named end, piece by piece of equal size,
    gives every joint the schematic's name; a joint that two schematic pieces
    could explain stays unnamed."""
    drawn = resistors(extracted_text, cell, "extraction")
    drawn_nets = {net for first, second, *_ in drawn for net in (first, second)}
    names = {net: net for net in nets if net in drawn_nets}
    planned = resistors(schematic_text, cell, "schematic")
    used = set(names.values())
    grown = True
    while grown:
        grown = False
        for first, second, length, width in drawn:
            for near, far in ((first, second), (second, first)):
                if near not in names or far in names:
                    continue
                ends = {b if a == names[near] else a for a, b, l, w in planned
                        if names[near] in (a, b) and abs(l - length) < 1e-9 and abs(w - width) < 1e-9}
                ends -= used
                if len(ends) == 1:
                    names[far] = ends.pop()
                    used.add(names[far])
                    grown = True
    return {net: name for net, name in names.items() if net not in nets}


def join(cell, schematic_text, extracted_text):
    """The netlist text and the share of Magic's capacitance that it keeps.
    Joints inside a chain of series resistors take their schematic names
    (resistor_joints); capacitors on nets that are still unnamed are left
    out."""
    schematic = subckt_lines(schematic_text, cell)
    nets = schematic_nets(schematic_text, cell)
    caps = capacitors(extracted_text, cell)
    joints = resistor_joints(schematic_text, extracted_text, cell, nets)
    caps = [[name, *(joints.get(net.lower(), net) for net in (a, b)), value]
            for name, a, b, value in caps]
    kept = [cap for cap in caps if cap[1].lower() in nets and cap[2].lower() in nets]
    total = sum(number(cap[3]) for cap in caps)
    share = sum(number(cap[3]) for cap in kept) / total
    body, ends = schematic[:-1], schematic[-1]
    lines = [f"* {cell}: schematic devices with the layout's wiring capacitance",
             "* Generated by spot/pex.py from the schematic and Magic's extraction; do not edit.",
             f"* {len(kept)} of {len(caps)} capacitors, {100 * share:.1f}% of the extracted total",
             *body, "* wiring capacitance from the layout"]
    lines += [f"C{name[1:]} {a} {b} {value}" for name, a, b, value in kept]
    return "\n".join(lines + [ends, ""]), share


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    cell, schematic, extracted, out = argv
    try:
        text, share = join(cell, Path(schematic).read_text(), Path(extracted).read_text())
    except (OSError, PexError, LayoutError) as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    print(f"pex: wrote {out}, {100 * share:.1f}% of the extracted capacitance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
