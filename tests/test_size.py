# ============================================================================
# test_size.py: sizes from the gain budget against the netlists
# ============================================================================
import re
from pathlib import Path

import pytest

from spot import size, tables

ROOT = Path(__file__).resolve().parent.parent
DEVICE_LINE = re.compile(r"^\s*X(\w+)\s+(?:\S+\s+){4}(sg13_\w+)\s+(.*)$", re.IGNORECASE)


def netlist_sizes(path):
    """Instance name -> (w, l) of every kit MOS line in a subcircuit file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(3)))
        parameters = {key.lower(): value for key, value in parameters.items()}
        found[match.group(1).upper()] = (size.si(parameters["w"]), size.si(parameters["l"]))
    return found


def mismatches(block, netlist):
    """Devices whose netlist size differs from spot.size by more than its grid."""
    wanted = size.sizes()[block]
    grid = size.grids()[block]
    faults = []
    for name, (w, l) in wanted.items():
        if name not in netlist:
            faults.append(f"{name} missing")
            continue
        for label, expected, drawn in (("w", w, netlist[name][0]), ("l", l, netlist[name][1])):
            if abs(drawn - expected) > grid[name] * (1 + 1e-6):
                faults.append(f"{name} {label}={drawn / 1e-6:g}u, spot.size {expected / 1e-6:g}u")
    return faults


# ============================================================================
# Netlists
# ============================================================================

def test_pixel_netlist_matches():
    netlist = netlist_sizes(ROOT / "spice" / "spot_pixel.spice")
    assert mismatches("spot_pixel", netlist) == []


def test_comparison_catches_a_wrong_size(tmp_path):
    amp_w, amp_l = size.sizes()["spot_pixel"]["AMP"]
    read_w, read_l = size.sizes()["spot_pixel"]["READ"]
    deck = tmp_path / "pixel.spice"
    deck.write_text(
        ".subckt spot_pixel PIX COL VDD VRST RST SEL VSS\n"
        f"XAMP VDD PIX MID VSS sg13_hv_nmos w={amp_w / 1e-6:g}u l={2 * amp_l / 1e-6:g}u ng=2\n"
        f"XREAD MID SEL COL VSS sg13_hv_nmos w={read_w / 1e-6:g}u l={read_l / 1e-6:g}u\n"
        ".ends\n")
    faults = mismatches("spot_pixel", netlist_sizes(deck))
    assert any(fault.startswith("AMP l=") for fault in faults)
    assert "RESET missing" in faults
    assert not any(fault.startswith("READ") for fault in faults)


# ============================================================================
# Budget
# ============================================================================

def test_gm_from_the_gain_equation():
    k = (0.4e-12 + 320e-15) / (0.6e-3 * 320e-15)
    gm = 20 * 1.2e-12 / (1e-6 * (1 - 0.013) - 20 * 1.2e-12 * 1.3 * k)
    assert size.gm_needed(20, 1e-6) == pytest.approx(gm, rel=1e-12)
    assert size.charge_gain(gm, 1e-6) == pytest.approx(20, rel=1e-12)
    assert size.gm_needed(20, 2e-6) < size.gm_needed(20, 1e-6) / 2


def test_unreachable_gain_fails():
    with pytest.raises(size.SizeError):
        size.gm_needed(200, 1e-6)


def test_pixel_rules():
    devices, summary = size.pixel(20, 1e-6)
    found = {item.name: item for item in devices}
    assert found["AMP"].w * found["AMP"].l >= 100e-12 * (1 - 1e-9)
    assert summary["degeneration"] >= size.READ_SHARE * size.DEGENERATION_MIN
    assert 17 <= summary["gain"] <= 23
    assert summary["gm_composite"] == pytest.approx(summary["gm_needed"], rel=0.1)


def test_script_prints_every_device(capsys):
    assert size.main(["--gain", "20", "--ts", "1u"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:3] == ["AMP", "20u", "5u"] for line in lines)
    for name in ("READ", "RESET"):
        assert any(line.startswith(name) for line in lines)


# ============================================================================
# Tables
# ============================================================================

def test_missing_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "TABLE_DIR", tmp_path)
    with pytest.raises(tables.TableError):
        size.pixel(20, 1e-6)
    assert size.main([]) != 0


def test_edited_table_fails(tmp_path):
    text = (tables.TABLE_DIR / "sg13_hv_nmos.csv").read_text()
    (tmp_path / "sg13_hv_nmos.csv").write_text(text.split("\n", 1)[1])
    with pytest.raises(tables.TableError):
        tables.load("sg13_hv_nmos", tmp_path)
    (tmp_path / "sg13_hv_nmos.csv").write_text(text.replace("0.45,", "0.45,x", 1))
    with pytest.raises(tables.TableError):
        tables.load("sg13_hv_nmos", tmp_path)
