# ============================================================================
# test_netlists.py: device rules of the hand-written netlists
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = sorted([*ROOT.glob("spice/*.spice"), *ROOT.glob("benches/lib/*.spice")])
MOS = re.compile(r"^X\S*(?:\s+\S+){4}\s+(sg13_[hl]v_[np]mos)\s+(.*)$", re.I)
OWN = re.compile(r"^X\S*\s.*\s(spot_\w+)(\s|$)", re.I)
# diffusion lengths of the kit's sg13_hv and sg13_lv MOS subcircuits
END, SHARED, WMIN = 0.34e-6, 0.38e-6, 0.15e-6
SCALE = {"": 1, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    assert match, f"not a number: {text}"
    return float(match[1]) * SCALE[match[2].lower()]


def kit_junctions(width, fingers):
    """as, ad, ps, pd as the kit computes them when they are left at 0."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (END + (fingers - 1) / 2 * SHARED)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END + (fingers - 1) / 2 * SHARED)
        return area, area, perimeter, perimeter
    source = finger * (2 * END + max(0, (fingers - 2) / 2) * SHARED)
    drain = finger * SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * END
                            + max(fingers - 2, 0) / 2 * SHARED)
    drain_perimeter = (finger + SHARED) * fingers
    return source, drain, source_perimeter, drain_perimeter


def devices():
    for path in NETLISTS:
        for number_line, line in enumerate(path.read_text().splitlines(), 1):
            match = MOS.match(line)
            if match:
                yield f"{path.relative_to(ROOT)}:{number_line}", dict(re.findall(r"(\w+)=(\S+)", match[2]))


def test_netlists_hold_devices():
    assert len(list(devices())) > 100


@pytest.mark.parametrize("place, values", list(devices()))
def test_every_mos_has_its_junctions(place, values):
    for key in ("w", "l", "ng", "as", "ad", "ps", "pd"):
        assert key in values, f"{place}: no {key}="
    width, fingers = number(values["w"]), int(values["ng"])
    expected = kit_junctions(width, fingers)
    given = [number(values[key]) for key in ("as", "ad", "ps", "pd")]
    for key, want, have in zip(("as", "ad", "ps", "pd"), expected, given):
        assert have == pytest.approx(want, rel=2e-3), f"{place}: {key}={values[key]}"


def test_no_multiplier_on_own_subcircuits():
    for path in NETLISTS + sorted(ROOT.glob("benches/*.sp")):
        for line in path.read_text().splitlines():
            if OWN.match(line):
                assert not re.search(r"\sm\s*=", line, re.I), f"{path.name}: {line}"


def test_column_load_copies_the_pixel():
    pixel = (ROOT / "spice/spot_pixel.spice").read_text()
    load = (ROOT / "benches/lib/column_load.spice").read_text()

    def sizes(text, name):
        found = {(values["w"], values["l"], values["ng"])
                 for line in text.splitlines() if re.match(rf"^X{name}\d*\s", line)
                 for values in [dict(re.findall(r"(\w+)=(\S+)", line))]}
        assert found, name
        return found

    assert sizes(load, "A") == sizes(pixel, "AMP")
    assert sizes(load, "R") == sizes(pixel, "READ")
