# ============================================================================
# test_datasheet.py: reading a sign-off run for the datasheet
# ============================================================================
import hashlib
import json

import pytest

from spot import datasheet
from spot.datasheet import DatasheetError


def report_with(inputs):
    return {"verdict": "OPEN", "figures": {}, "checks": {}, "inputs": inputs}


# ---------------------------------------------------------------- reports

def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.load_report(tmp_path, "spot")


def test_garbled_report_fails(tmp_path):
    folder = tmp_path / "signoff" / "spot"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "OPEN", ')
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.load_report(tmp_path, "spot")


def test_report_without_inputs_fails(tmp_path):
    folder = tmp_path / "signoff" / "spot"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {}, "checks": {}}))
    with pytest.raises(DatasheetError, match="inputs"):
        datasheet.load_report(tmp_path, "spot")


def test_stale_inputs_are_named(tmp_path):
    (tmp_path / "a.sp").write_text("deck a\n")
    (tmp_path / "b.sp").write_text("deck b\n")
    digest = {name: hashlib.sha256((tmp_path / name).read_bytes()).hexdigest() for name in ("a.sp", "b.sp")}
    report = report_with({**digest, "gone.sp": "0" * 64})
    (tmp_path / "b.sp").write_text("deck b, changed\n")
    assert datasheet.stale_inputs(report, tmp_path) == ["b.sp", "gone.sp"]


# ---------------------------------------------------------------- values

def test_values_by_corner(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "offset,\"typ, sigma of 40 samples\",3.3,mV,schematic\n"
        "leakage,fast_cold temp=70,0.002,nA,schematic\n"
        "gain_corners,slow_hot,20.4,,schematic\n"
        "swing,\"slow_cold, 3sigma of 30 samples\",0.647,V,schematic\n"
        "swing,\"slow_cold, 3sigma of 30 samples\",0.247,V,schematic\n")
    values = datasheet.load_values(tmp_path)
    assert datasheet.worst_of({"min": 0}, values.pop("swing")["slow_cold"]) == 0.247
    assert values == {"offset": {"typ": [3.3]}, "leakage": {"fast_cold": [0.002]}, "gain_corners": {"slow_hot": [20.4]}}


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ninl,typ,0.3x,%,schematic\n")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.load_values(tmp_path)


def test_log_figures_skip_other_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: x = y\npd_edge             =  3.380117e-05\ncharge_gain = 19.9\nNo. of Data Rows : 10\n")
    assert datasheet.log_figures(log) == {"pd_edge": pytest.approx(3.380117e-05), "charge_gain": 19.9}
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.log_figures(tmp_path / "none.log")


# ---------------------------------------------------------------- worst and margin

@pytest.mark.parametrize("order", [[0.2, 0.6], [0.6, 0.2]])
def test_worst_of_a_maximum_is_the_largest(order):
    row = {"max": 2}
    assert datasheet.worst_of(row, order) == 0.6
    assert datasheet.margin(row, 0.6) == pytest.approx(1.4)


@pytest.mark.parametrize("order", [[67.6, 76.9], [76.9, 67.6]])
def test_worst_of_a_minimum_is_the_smallest(order):
    row = {"min": 60}
    assert datasheet.worst_of(row, order) == 67.6
    assert datasheet.margin(row, 67.6) == pytest.approx(7.6)


@pytest.mark.parametrize("order", [[19.3, 24.5], [24.5, 19.3]])
def test_worst_of_a_range_is_nearest_an_edge(order):
    row = {"min": 14, "max": 26}
    assert datasheet.worst_of(row, order) == 24.5
    assert datasheet.margin(row, 24.5) == pytest.approx(1.5)
    assert datasheet.margin(row, 27.0) == pytest.approx(-1.0)


def test_limit_text():
    assert datasheet.limit_text({"min": 17, "max": 23}) == "17 to 23"
    assert datasheet.limit_text({"min": 60}) == "at least 60"
    assert datasheet.limit_text({"max": 0.5}) == "at most 0.5"


# ---------------------------------------------------------------- tags

def test_instantiated_follows_subcircuits():
    cells = datasheet.subcircuit_bodies(
        ".subckt spot_column COL OUT\nXSINK COL VDD spot_sink\nXINT COL OUT spot_integrator\n.ends\n"
        ".subckt spot_sink COL VDD\nM1 COL G 0 0 sg13_hv_nmos w=1u l=1u\n.ends\n")
    deck = "title\nXCOL col out spot_column\nXPIX pix col spot_pixel w=2u\nRX a b 1k\n"
    assert datasheet.instantiated(deck, cells) == {"spot_column", "spot_sink", "spot_integrator", "spot_pixel"}
    assert datasheet.instantiated("title\nXPIX pix col spot_pixel\n", cells) == {"spot_pixel"}


def test_tag_needs_the_extracted_netlist_in_use(tmp_path):
    run = tmp_path / "leakage" / "typ"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* spot_sink, extracted by the project\n.subckt spot_sink COL\n.ends\n"
                                     ".subckt spot_pixel PIX\n.ends\n")
    (run / "run.sp").write_text("leakage\nXPIX pix spot_pixel\n")
    assert datasheet.bench_tag(tmp_path / "leakage") == "schematic"
    (run / "run.sp").write_text("channel\nXPIX pix spot_pixel\nXSINK col spot_sink\n")
    assert datasheet.bench_tag(tmp_path / "leakage") == "extracted"
    assert datasheet.bench_tag(tmp_path / "none") is None


# ---------------------------------------------------------------- model noise

def test_model_terms_gathered_as_the_bench_prints_them():
    terms = {"pixel_e": 3.0, "sink_running_e": 4.0, "sink_sample_e": 12.0, "column_reset_e": 1.0,
             "integrator_e": 6.0, "hold_e": 8.0}
    gathered = datasheet.modelled_noise(terms)
    assert gathered["read"] == pytest.approx(5.0)
    assert gathered["integrator and hold"] == pytest.approx(10.0)
    assert gathered["total"] == pytest.approx((9 + 16 + 144 + 1 + 36 + 64) ** 0.5)
    with pytest.raises(DatasheetError, match="hold_e"):
        datasheet.modelled_noise({key: value for key, value in terms.items() if key != "hold_e"})


def test_model_figures_take_their_units(tmp_path):
    folder = tmp_path / "model" / "typ"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_gm_us = 30.8\nmodel_gm_slope_pct_mv = 0.56\n"
                                        "model_hold_transfer = 1.0\ngain_error_pct = 0.01\n")
    assert datasheet.model_figures(tmp_path) == [["model_gm", "30.8", "uS"], ["model_gm_slope", "0.56", "%/mV"],
                                                 ["model_hold_transfer", "1", ""], ["gain_error", "0.01", "%"]]
    (folder / "command.log").write_text("model_gm_us = 30.8\n")
    with pytest.raises(DatasheetError, match="gain_error_pct"):
        datasheet.model_figures(tmp_path)


# ---------------------------------------------------------------- first frame

def write_smear_log(folder, **figures):
    log = folder / "smear" / "typ" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name:<20}=  {value:e}\n" for name, value in figures.items()))


def test_first_frame_extrapolates_a_geometric_walk(tmp_path):
    write_smear_log(tmp_path, gate_first_step_e=1437.0, gate_second_step_e=-54.0,
                    gate_last_step_e=-54.0 * 0.98 ** 28, gate_walk_mv=0.06, walk_rows=30)
    text = " ".join(datasheet.first_frame(tmp_path, "run"))
    assert "1437 e in the first row" in text
    assert "2.0 % a row" in text
    # 54 e falls below 1 e after ln(54) / -ln(0.98) = 197 rows past the second
    assert "about\n" not in text and "199 rows" in text


def test_first_frame_without_a_decay_is_not_extrapolated(tmp_path):
    write_smear_log(tmp_path, gate_first_step_e=10.0, gate_second_step_e=-5.0,
                    gate_last_step_e=6.0, gate_walk_mv=0.01, walk_rows=30)
    assert "not extrapolated" in " ".join(datasheet.first_frame(tmp_path, "run"))


def test_first_frame_needs_the_walk(tmp_path):
    write_smear_log(tmp_path, gate_first_step_e=10.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.first_frame(tmp_path, "run")


def test_first_frame_names_the_supply_ramp(tmp_path):
    write_smear_log(tmp_path, gate_first_step_e=1437.0, gate_second_step_e=-54.0,
                    gate_last_step_e=-30.0, gate_walk_mv=0.06, walk_rows=30)
    text = " ".join(datasheet.first_frame(tmp_path, "run"))
    assert "After a supply ramp" in text and "slow_hot" in text


def test_current_row_says_what_it_counts():
    rows = [{"name": "current", "about": "average current per column over a 33 us row"},
            {"name": "offset", "about": "offset sigma"}]
    text = datasheet.about_table(rows)
    assert "over a 33 us row, counting a thousandth of the reset-level servo" in text
    assert "which 1,000 columns share" in text
    assert "| offset sigma |" in text


def test_whole_feedback_scales_the_row(tmp_path):
    folder = tmp_path / "noise" / "typ"
    folder.mkdir(parents=True)
    (folder / "noise.txt").write_text("cf = 320e-15\ncf_total = 340e-15\n")
    text = " ".join(datasheet.whole_feedback({"gain_typ": {"typ": [20.0]}}, tmp_path))
    assert "340.0 fF" in text and "21.25 times" in text
    with pytest.raises(datasheet.DatasheetError):
        datasheet.whole_feedback({}, tmp_path)


def test_range_change_names_the_mixed_frame(tmp_path):
    log = tmp_path / "range_change" / "typ" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("ds_range1_v = 1.0\nds_range2_v = 0.26\nds_mixed_v = -0.12\nds_reverse_v = 1.39\n")
    text = " ".join(datasheet.range_change(tmp_path, "run"))
    assert "must be discarded" in text and "-0.120 V" in text
    log.write_text("ds_range1_v = 1.0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.range_change(tmp_path, "run")
