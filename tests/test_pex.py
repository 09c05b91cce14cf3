# ============================================================================
# test_pex.py: joining schematic devices with extracted capacitance
# ============================================================================
import re
from pathlib import Path

import pytest

from spot.pex import PexError, join

SCHEMATIC = """* amp
.subckt amp IN OUT VDD VSS
XN1  OUT IN  MID VSS sg13_hv_nmos w=8u l=1u ng=4
XR1  MID R1  VSS rhigh w=0.5u l=10u
XR2  R1  VSS VSS rhigh w=0.5u l=10u
.ends amp
"""

EXTRACTED = """* amp, extracted by Magic
.subckt amp IN OUT VDD VSS
X0 OUT IN mid VSS sg13_hv_nmos w=8u l=1u
X1 mid net_4_2 VSS rhigh l=10u w=0.5u
X2 net_4_2 VSS VSS rhigh l=10u w=0.5u
Cw0 IN OUT 2e-15
Cw1 mid VSS 6e-15
Cw2 net_4_2 VSS 1e-15
Cw3 net_9_9 VSS 1e-15
Rfloat0 net_9_9 0 1e15
.ends amp
"""


def test_devices_keep_their_names_and_caps_join():
    text, share = join("amp", SCHEMATIC, EXTRACTED)
    assert "XN1  OUT IN  MID" in text and "X0 " not in text
    assert "Cw0 IN OUT 2e-15" in text and "Cw1 mid VSS 6e-15" in text
    assert text.rstrip().endswith(".ends amp")


def test_resistor_joints_take_their_schematic_names():
    text, share = join("amp", SCHEMATIC, EXTRACTED)
    assert "Cw2 r1 VSS 1e-15" in text and "net_4_2" not in text


def test_joint_that_two_pieces_could_explain_stays_unnamed():
    # two equal pieces leave MID, so the walk cannot tell R1 from R3
    schematic = SCHEMATIC.replace("XR2  R1  VSS VSS rhigh w=0.5u l=10u",
                                  "XR2  R1  VSS VSS rhigh w=0.5u l=10u\n"
                                  "XR3  MID R3  VSS rhigh w=0.5u l=10u\n"
                                  "XR4  R3  VSS VSS rhigh w=0.5u l=10u")
    extracted = EXTRACTED.replace("X2 net_4_2 VSS VSS rhigh l=10u w=0.5u",
                                  "X2 net_4_2 VSS VSS rhigh l=10u w=0.5u\n"
                                  "X3 mid net_5_2 VSS rhigh l=10u w=0.5u\n"
                                  "X4 net_5_2 VSS VSS rhigh l=10u w=0.5u")
    text, share = join("amp", schematic, extracted)
    assert "net_4_2" not in text and "Cw2 " not in text
    assert share == pytest.approx(0.8)


def test_caps_on_floating_nets_are_left_out():
    text, share = join("amp", SCHEMATIC, EXTRACTED)
    assert "net_9_9" not in text and "Cw3 " not in text
    assert share == pytest.approx(0.9)


def test_missing_subckt_fails():
    with pytest.raises(PexError):
        join("nothere", SCHEMATIC, EXTRACTED)


def test_garbled_capacitor_fails():
    with pytest.raises(PexError):
        join("amp", SCHEMATIC, EXTRACTED.replace("Cw0 IN OUT 2e-15", "Cw0 IN OUT"))


def test_extraction_without_caps_fails():
    with pytest.raises(PexError):
        join("amp", SCHEMATIC, "\n".join(line for line in EXTRACTED.splitlines()
                                         if not line.startswith("Cw")))


ARRAY_SCHEMATIC = """* amp with a unit capacitor array
.subckt amp IN OUT VSS
XN1  OUT IN  VSS VSS sg13_hv_nmos w=8u l=1u ng=4
""" + "".join(f"XC{index} IN OUT cap_cmim w=5u l=5u\n" for index in range(1, 7)) + "".join(
    f"XCD{index} VSS VSS cap_cmim w=5u l=5u\n" for index in range(1, 15)) + ".ends amp\n"

ARRAY_EXTRACTED = """* amp, extracted by Magic
.subckt amp IN OUT VSS
X0 OUT IN VSS VSS sg13_hv_nmos w=8u l=1u
""" + "".join(f"X{index} IN OUT cap_cmim l=5u w=5u\n" for index in range(1, 7)) + "".join(
    f"X{index} VSS VSS cap_cmim l=5u w=5u\n" for index in range(7, 21)) + """Cw0 IN OUT 3e-15
Cw1 OUT VSS 5e-15
Cw2 IN VSS 2e-15
.ends amp
"""


def test_array_units_and_dummies_keep_their_names():
    text, share = join("amp", ARRAY_SCHEMATIC, ARRAY_EXTRACTED)
    lines = text.splitlines()
    for index in range(1, 7):
        assert lines.count(f"XC{index} IN OUT cap_cmim w=5u l=5u") == 1
    for index in range(1, 15):
        assert lines.count(f"XCD{index} VSS VSS cap_cmim w=5u l=5u") == 1
    assert not [line for line in lines if re.match(r"X\d+\s", line)]
    # wiring to the dummies' net stays, and so does the wiring across C_F
    assert "Cw1 OUT VSS 5e-15" in lines and "Cw0 IN OUT 3e-15" in lines
    assert share == pytest.approx(1.0)


def test_integrator_netlist_keeps_its_unit_array():
    root = Path(__file__).resolve().parent.parent
    schematic = (root / "spice" / "spot_integrator.spice").read_text()
    ports = "INN VREF OUT IRST IRSTB PD PDB RNG RNGB VBP VBPC VBN VBNC VDD VSS"
    extracted = f".subckt spot_integrator {ports}\nCw0 INN OUT 1e-15\n.ends spot_integrator\n"
    text, _ = join("spot_integrator", schematic, extracted)
    units = [line for line in text.splitlines() if re.match(r"XCF\d+\s+INN\s+OUT\s+cap_cmim", line)]
    bank = [line for line in text.splitlines() if re.match(r"XCB\d+\s+CB\s+OUT\s+cap_cmim", line)]
    dummies = [line for line in text.splitlines()
               if re.match(r"XCFD\d+\s+VSS\s+VSS\s+cap_cmim", line)]
    assert (len(units), len(bank), len(dummies)) == (9, 27, 28)
