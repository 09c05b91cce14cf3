# ============================================================================
# test_pex.py: joining schematic devices with extracted capacitance
# ============================================================================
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
