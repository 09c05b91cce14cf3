# ============================================================================
# test_flow.py: reading the flow's final reports
# ============================================================================
import json
import re

import pytest

from spot import flow

RULE = "=" * 74
DASH = "-" * 74


def section(name, body):
    return f"\n{RULE}\nfinish {name}\n{DASH}\n{body}\n"


def hold_path(slack, corner="fast"):
    return (f"Startpoint: first (rising edge-triggered flip-flop clocked by clk)\n"
            f"Path Type: min\nCorner: {corner}\n\n"
            f"                                  0.15   data required time\n"
            f"-----------------------------------------------------------------------------\n"
            f"                                  {slack}   slack (MET)\n\n")


FINISH = (section("report_tns", "tns max 0.00")
          + section("report_worst_slack", "worst slack max 81.96")
          + section("report_checks -path_delay min", hold_path("0.94") + hold_path("0.13"))
          + section("report_checks -path_delay max", hold_path("83.87", "slow")))

CORNERS = "corner slow setup 81.9643 hold 0.3835\ncorner fast setup 83.6996 hold 0.1291\n"

ROUTE = ("[INFO DRT-0199]   Number of violations = 43.\n"
         "[INFO DRT-0199]   Number of violations = 2.\n"
         "[INFO DRT-0198] Complete detail routing.\n")


# ---------------------------------------------------------------- finish report

def test_known_finish_report():
    setup, hold = flow.parse_finish(FINISH)
    assert setup == pytest.approx(81.96)
    assert hold == pytest.approx(0.13)


def test_violated_hold_is_negative():
    text = FINISH.replace("0.13   slack (MET)", "-0.07   slack (VIOLATED)")
    assert flow.parse_finish(text)[1] == pytest.approx(-0.07)


def test_missing_hold_section_fails():
    text = FINISH.replace("report_checks -path_delay min", "report_checks -unconstrained")
    with pytest.raises(flow.FlowError, match="hold"):
        flow.parse_finish(text)


def test_missing_setup_section_fails():
    text = FINISH.replace("report_worst_slack", "report_clock_skew")
    with pytest.raises(flow.FlowError, match="report_worst_slack"):
        flow.parse_finish(text)


def test_garbled_setup_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_finish(FINISH.replace("81.96", "81.9x6"))


def test_garbled_hold_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.parse_finish(FINISH.replace("0.13   slack", "0.1.3   slack"))


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_finish("")


# ---------------------------------------------------------------- corners

def test_known_corners():
    corners = flow.parse_corners(CORNERS)
    assert corners["slow"] == pytest.approx((81.9643, 0.3835))
    assert corners["fast"] == pytest.approx((83.6996, 0.1291))


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.parse_corners(CORNERS.splitlines()[0])


def test_garbled_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_corners(CORNERS.replace("0.1291", "nan"))


def test_disagreement_fails():
    corners = flow.parse_corners(CORNERS)
    flow.check_agreement(81.96, 0.13, corners)
    with pytest.raises(flow.FlowError, match="hold"):
        flow.check_agreement(81.96, 0.26, corners)


# ---------------------------------------------------------------- router

def test_last_violation_count():
    assert flow.parse_route_log(ROUTE) == 2


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.parse_route_log(ROUTE.replace("Complete detail routing", "Stopped"))


def test_garbled_violation_count_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_route_log(ROUTE.replace("= 2.", "= 2x."))


# ---------------------------------------------------------------- whole run

def write_run(work, finish=FINISH, corners=CORNERS, route=ROUTE):
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish)
    if corners is not None:
        (reports / "6_finish_corners.rpt").write_text(corners)
    (logs / "5_2_route.log").write_text(route)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__design__instance__count__stdcell": 250,
        "finish__design__core__area": 10581.6}))


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    values = flow.figures(tmp_path)
    assert values["setup_slack_ns"] == pytest.approx(81.96)
    assert values["hold_slack_ns"] == pytest.approx(0.13)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.3835)
    assert values["route_violations"] == 2
    assert values["cell_count"] == 250


def test_missing_report_fails(tmp_path):
    write_run(tmp_path, corners=None)
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(tmp_path)


def test_failed_flow_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow.main([]) == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------- constraints

def test_every_data_input_has_its_delay():
    rtl = (flow.ROOT / "rtl" / "spot_seq.sv").read_text()
    ports = re.findall(r"^\s*input\s+logic\s*(\[\d+:0\])?\s*(\w+)", rtl, re.M)
    sdc = (flow.ROOT / "flow" / "spot_seq.sdc").read_text()
    listed = re.search(r"^set inputs \[list (.*)\]$", sdc, re.M)
    assert listed
    wanted = [f"{{{name}[*]}}" if vector else name for vector, name in ports if name != "clk"]
    assert re.findall(r"\[get_ports (\{[^}]*\}|\w+)\]", listed[1]) == wanted
