# ============================================================================
# test_model.py: charge gain, output and parameter file of the model
# ============================================================================
import json
import math

import pytest

from spot import model

KNOWN = dict(corner="typ", temp_c=27.0, gm=25e-6, g=32.5e-6, i_pixel=3e-6, gm_o=0.6e-3,
             k=4000.0, dc_gain=10000.0, e_settle=0.01, hold_transfer=0.98, c_f=320e-15, c_par=200e-15,
             c_col=12.8e-12, i_sink=3e-6, gm_sink=8e-6, v_full=1.0)


@pytest.fixture
def parameters():
    return model.Parameters(**KNOWN)


def test_hand_computed_gain(parameters):
    # e_A = 12.8 pF / (320 fF x 10,000) = 0.004, g·K = 0.13
    expected = 25e-6 * 1e-6 * (1 - 0.004 - 0.01) / (1.2e-12 * 1.13)
    assert expected == pytest.approx(18.18, abs=0.01)
    assert model.charge_gain(parameters, 7) == pytest.approx(expected, rel=1e-9)


def test_gain_doubles_from_code_7_to_15(parameters):
    assert model.charge_gain(parameters, 15) == pytest.approx(2 * model.charge_gain(parameters, 7), rel=1e-12)
    assert model.full_scale(parameters, 15) == pytest.approx(model.full_scale(parameters, 7) / 2, rel=1e-12)


def test_zero_charge_gives_zero_output(parameters):
    assert model.output(parameters, 0, 7) == 0.0


def test_output_polarity_and_clipping(parameters):
    volts = model.output(parameters, 50_000, 7)
    assert volts == pytest.approx(model.charge_gain(parameters) * 0.98 * 50_000 * model.ELECTRON / 320e-15)
    assert volts > 0
    assert model.output(parameters, 10 * model.full_scale(parameters), 7) == 1.0


def test_bad_code_fails(parameters):
    with pytest.raises(model.ModelError):
        model.charge_gain(parameters, 16)


def test_file_round_trip(parameters, tmp_path):
    path = tmp_path / "model.json"
    model.save(parameters, path)
    assert model.load(path) == parameters


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(KNOWN)[:-9])
    with pytest.raises(model.ModelError, match="garbled"):
        model.load(path)


@pytest.mark.parametrize("change", [{"gm": "25u"}, {"c_f": -320e-15}, {"g": math.nan}, {"e_settle": 0.9}])
def test_garbled_parameter_fails(tmp_path, change):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({**KNOWN, **change}))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({key: value for key, value in KNOWN.items() if key != "c_par"}))
    with pytest.raises(model.ModelError, match="c_par"):
        model.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load(tmp_path / "none.json")


def test_pixel_noise_hand_computed(parameters):
    # n = 3 uA / (25 uS x kT/q), gamma = n/2, two reads
    kt = model.BOLTZMANN * 300.15
    gamma = 3e-6 / (25e-6 * kt / model.ELECTRON) / 2
    charge = math.sqrt(2 * 2 * kt * gamma * 25e-6 * 1e-6) * 1.2e-12 / (25e-6 * 1e-6)
    assert model.noise_terms(parameters)["pixel_e"] == pytest.approx(charge / model.ELECTRON, rel=1e-9)


def test_channel_deck_inlined_without_cells():
    from spot import model_bench
    deck = model_bench.inline(model_bench.ROOT / "benches" / "channel.sp")
    assert deck.startswith("channel:")
    assert ".subckt spot_column " in deck and ".subckt spot_logic " in deck
    assert ".subckt spot_pixel " not in deck and ".subckt spot_integrator " not in deck
    assert "$ROOT" not in deck and ".include" not in deck.lower()


def test_unmeasured_figure_fails():
    from spot import model_bench
    with pytest.raises(model_bench.BenchError, match="gm_o_op"):
        model_bench.need({"c_f": 3.2e-13}, ["c_f", "gm_o_op"], "integrator")
