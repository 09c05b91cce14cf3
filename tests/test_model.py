# ============================================================================
# test_model.py: charge gain, output and parameter file of the model
# ============================================================================
import json
import math

import numpy as np
import pytest

from spot import model

KNOWN = dict(corner="typ", temp_c=27.0, gm=25e-6, g=32.5e-6, i_pixel=3e-6, gm_o=0.6e-3,
             k=4000.0, dc_gain=10000.0, e_settle=0.01, hold_transfer=0.98, c_f=320e-15, c_f_total=335e-15,
             c_par=200e-15, c_col=12.8e-12, g_read=34e-6, i_sink=3e-6, gm_sink=8e-6, v_full=1.0, gm_slope=0.0,
             pixel_white=4e-25, pixel_flicker=0.0, sink_white=2e-25, sink_flicker=0.0,
             sample_white=3e-14, sample_flicker=0.0, sample_corner=1e6, share=0.02, c_share=180e-15,
             c_reset=1e-12, amp_white=1e-16, amp_flicker=0.0, amp_corner=1e7,
             hold_white=3e-15, hold_flicker=0.0, hold_corner=2e6, offset_sigma=3e-3,
             c_f_total_range2=1.295e-12, k_range2=3000.0, e_settle_range2=0.012, amp_white_range2=1e-16,
             amp_flicker_range2=0.0, amp_corner_range2=3e7, c_reset_range2=1.5e-12)
KT_300 = model.BOLTZMANN * 300.15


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


def test_white_read_noise_over_two_windows(parameters):
    # white S_i over two windows a frame apart: charge variance S_i·T_S
    charge = math.sqrt(4e-25 * 1e-6) * 1.2e-12 / (25e-6 * 1e-6)
    assert model.noise_terms(parameters)["pixel_e"] == pytest.approx(charge / model.ELECTRON, rel=0.01)
    assert model.noise_terms(parameters, 15)["pixel_e"] == pytest.approx(
        model.noise_terms(parameters, 7)["pixel_e"] / math.sqrt(2), rel=0.01)


def test_flicker_adds_to_read_noise(parameters):
    noisy = model.Parameters(**{**KNOWN, "pixel_flicker": 4e-21})
    assert model.noise_terms(noisy)["pixel_e"] > 1.1 * model.noise_terms(parameters)["pixel_e"]


def test_column_reset_is_kt_over_c(parameters):
    # kT/C of 1 pF at 27 C is 401.8 electrons; two resets, then to the input
    # through the pixel's gm*T_S/C, as the signal current is collected
    assert math.sqrt(KT_300 * 1e-12) / model.ELECTRON == pytest.approx(401.8, abs=0.1)
    expected = math.sqrt(2) * 401.8 * 1.2e-12 / (25e-6 * 1e-6)
    assert model.noise_terms(parameters)["column_reset_e"] == pytest.approx(expected, rel=1e-3)


def test_white_hold_noise_through_one_pole(parameters):
    # a one-pole white density sampled twice: 2 · W · pi/2 · f_c
    volts = math.sqrt(3e-15 * math.pi * 2e6)
    expected = 320e-15 * volts / (model.output_gain(parameters) * model.ELECTRON)
    assert model.noise_terms(parameters)["hold_e"] == pytest.approx(expected, rel=0.02)


def test_integrator_noise_grows_with_column(parameters):
    small = model.Parameters(**{**KNOWN, "c_col": 1e-15, "amp_corner": 1e12, "g_read": 1e-12})
    # r near 0: the hold's pole alone limits a white input noise
    volts = math.sqrt(1e-16 * math.pi * 2e6)
    expected = 320e-15 * volts / (model.charge_gain(small) * model.ELECTRON)
    assert model.noise_terms(small)["integrator_e"] == pytest.approx(expected, rel=0.02)
    assert model.noise_terms(parameters)["integrator_e"] > 30 * model.noise_terms(small)["integrator_e"]


def test_integrator_noise_through_the_window():
    # A white e with a 1 fF column: the hold takes its variance pi*W*f_c/2,
    # and the window (G/C_F)^2 times W*T_S/2, the pixel taking back G*K/(1 +
    # G*K) of the current; two reads double both.
    white = model.Parameters(**{**KNOWN, "c_col": 1e-15, "amp_corner": 1e7, "hold_corner": 1e12})
    collected = 34e-6 / (1 + 34e-6 * 4000)
    volts = math.sqrt(2 * (math.pi * 1e-16 * 1e7 / 2 + (collected / 335e-15) ** 2 * 1e-16 * 1e-6 / 2))
    expected = 320e-15 * volts / (model.charge_gain(white) * model.ELECTRON)
    assert model.noise_terms(white)["integrator_e"] == pytest.approx(expected, rel=0.02)
    quiet = model.Parameters(**{**KNOWN, "c_col": 1e-15, "amp_corner": 1e7, "hold_corner": 1e12,
                                "g_read": 1e-12})
    assert model.noise_terms(white)["integrator_e"] > 10 * model.noise_terms(quiet)["integrator_e"]


def test_sink_sample_partition_alone(parameters):
    quiet = model.Parameters(**{**KNOWN, "sample_white": 1e-40})
    # share switch's kT·a^2/(C_s(1 - a)) a row, over 1 - (1 - a)^2 rows, two samples
    gate = 2 * KT_300 * 0.02 ** 2 / (180e-15 * 0.98) / (1 - 0.98 ** 2)
    charge = 8e-6 * 1e-6 * math.sqrt(gate)
    expected = charge * 1.2e-12 / (25e-6 * 1e-6) / model.ELECTRON
    assert model.noise_terms(quiet)["sink_sample_e"] == pytest.approx(expected, rel=1e-6)
    assert model.noise_terms(parameters)["sink_sample_e"] > model.noise_terms(quiet)["sink_sample_e"]


def test_read_noise_is_root_sum_of_squares(parameters):
    terms = model.noise_terms(parameters)
    assert set(terms) == {"pixel_e", "sink_running_e", "sink_sample_e", "column_reset_e", "integrator_e", "hold_e"}
    assert model.read_noise(parameters) == pytest.approx(math.sqrt(sum(v * v for v in terms.values())))


def test_secant_gain_falls_with_charge():
    # gm 25 uS falling 0.5 %/mV: 100,000 e is 13.35 mV on 1.2 pF
    curved = model.Parameters(**{**KNOWN, "gm_slope": 25e-6 * 5})
    volts = 1e5 * model.ELECTRON / 1.2e-12
    assert model.transconductance(curved, 1e5) == pytest.approx(25e-6 * (1 - 2.5 * volts), rel=1e-9)
    assert model.charge_gain(curved, 7, 1e5) < model.charge_gain(curved, 7, 1e3) < model.charge_gain(curved)
    full = model.full_scale(curved)
    assert model.output(curved, full) == pytest.approx(1.0, rel=1e-6)
    assert full > model.full_scale(model.Parameters(**KNOWN))


@pytest.mark.parametrize("change", [{"share": 1.0}, {"pixel_flicker": -1e-21}, {"c_reset": 0.0},
                                    {"g_read": 0.0}, {"c_f_total": 300e-15}])
def test_bad_noise_parameter_fails(change):
    with pytest.raises(model.ModelError):
        model.Parameters(**{**KNOWN, **change})


def test_feedback_by_unit_count(parameters):
    assert model.feedback(parameters, 1).c_f == 320e-15
    assert model.feedback(parameters, 2).c_f == pytest.approx(36 * 320e-15 / 9, rel=1e-15)
    assert model.feedback(parameters, 2).k == 3000.0
    with pytest.raises(model.ModelError):
        model.feedback(parameters, 3)


def test_first_range_by_default(parameters):
    assert model.charge_gain(parameters, 7, 5e4) == model.charge_gain(parameters, 7, 5e4, gain_range=1)
    assert model.noise_terms(parameters) == model.noise_terms(parameters, gain_range=1)


def test_hand_computed_gain_second_range(parameters):
    # e_A = 12.8 pF / (1.28 pF x 10,000) = 0.001, g·K = 0.0975
    expected = 25e-6 * 1e-6 * (1 - 0.001 - 0.012) / (1.2e-12 * 1.0975)
    assert expected == pytest.approx(18.74, abs=0.01)
    assert model.charge_gain(parameters, 7, gain_range=2) == pytest.approx(expected, rel=1e-9)


def test_second_range_takes_four_times_the_charge():
    # with the same K and settling, only e_A tells the ranges apart
    same = model.Parameters(**{**KNOWN, "k_range2": 4000.0, "e_settle_range2": 0.01})
    ratio = (1 - 0.001 - 0.01) / (1 - 0.004 - 0.01)
    assert model.output(same, 2e5, 7, gain_range=2) == pytest.approx(model.output(same, 5e4) * ratio, rel=1e-12)
    assert model.full_scale(same, 7, gain_range=2) == pytest.approx(4 * model.full_scale(same) / ratio, rel=1e-9)
    assert model.output(same, 10 * model.full_scale(same, 7, 2), 7, gain_range=2) == 1.0


def test_hold_noise_referred_through_the_second_range(parameters):
    # the same held voltage is four times the charge on C_F
    first, second = model.noise_terms(parameters), model.noise_terms(parameters, gain_range=2)
    gains = model.output_gain(parameters) / model.output_gain(parameters, gain_range=2)
    assert second["hold_e"] == pytest.approx(4 * gains * first["hold_e"], rel=1e-12)
    assert second["pixel_e"] == first["pixel_e"]
    assert second["column_reset_e"] == pytest.approx(first["column_reset_e"] * math.sqrt(1.5), rel=1e-12)
    assert model.read_noise(parameters, gain_range=2) > model.read_noise(parameters)


@pytest.mark.parametrize("change", [{"c_f_total_range2": 1.2e-12}, {"e_settle_range2": 0.6},
                                    {"amp_flicker_range2": -1e-12}, {"k_range2": 0.0}])
def test_bad_second_range_parameter_fails(change):
    with pytest.raises(model.ModelError):
        model.Parameters(**{**KNOWN, **change})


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


def test_white_and_flicker_fitted():
    from spot import model_bench
    frequency = np.geomspace(1, 1e7, 71)
    white, flicker = model_bench.fit_flicker(frequency, 4e-25 + 4e-21 / frequency)
    assert white == pytest.approx(4e-25, rel=1e-6)
    assert flicker == pytest.approx(4e-21, rel=1e-6)


def test_rolled_off_density_fitted():
    from spot import model_bench
    frequency = np.geomspace(1, 1e9, 91)
    density = model.spectrum(3e-15, 2e-10, 2e6, frequency)
    white, flicker, corner = model_bench.fit_rolloff(frequency, density)
    assert flicker == pytest.approx(2e-10, rel=0.02)
    assert corner == pytest.approx(2e6, rel=0.3)
    # the fit keeps what a sample takes: the density's integral
    assert np.trapezoid(model.spectrum(white, flicker, corner, frequency), frequency) == pytest.approx(
        np.trapezoid(density, frequency), rel=1e-3)


def test_garbled_density_fails():
    from spot import model_bench
    frequency = np.geomspace(1, 1e7, 71)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_flicker(frequency, np.full_like(frequency, np.nan))
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_rolloff(frequency[::-1], np.ones_like(frequency))


HEADER = """* typ
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
"""


def test_mismatch_header(tmp_path, monkeypatch):
    from spot import model_bench
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = model_bench.mismatch_header(102)
    assert "cornerMOShv.lib mos_tt_mismatch" in text and "cornerRES.lib res_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text and "seed=102 " in text and "seed=1 " not in text
    assert text.endswith(".include cells.spice\n")
    (tmp_path / "header.spice").write_text(HEADER.replace("cornerCAP", "nokit"))
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(102)


def test_frame_pair_cancels_offsets():
    from spot import records
    offset = model.Parameters(**{**KNOWN, "offset_sigma": 5e-3})
    pattern = records.offsets(offset)
    assert pattern.std() == pytest.approx(5e-3, rel=0.02)
    assert np.array_equal(pattern, records.offsets(offset))
    rng = np.random.default_rng(1)
    first = records.frame(offset, 0, 7, rng, pattern, read_noise=500.0)
    second = records.frame(offset, 0, 7, rng, pattern, read_noise=500.0)
    read = 500 * model.output_gain(offset) * model.ELECTRON / 320e-15
    # a pair's difference holds only the read noise, one frame the offsets too
    assert (first - second).std() / np.sqrt(2) == pytest.approx(read, rel=0.02)
    assert first.std() == pytest.approx(math.hypot(5e-3, read), rel=0.02)
