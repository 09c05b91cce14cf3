# ============================================================================
# test_model_bench.py: the model bench's decks and noise runs
# ============================================================================
# Each .noise run is written as a small raw file with a known density, so
# that the parameters the bench fits can be checked against that density.
import math
import re

import numpy as np
import pytest

from spot import model, model_bench, noise

FREQUENCY = np.geomspace(1.0, 1e10, 1001)
FIGURES = dict(c_share=100e-15, c_gate=5.8e-12, c_col=12e-12, g_col=34e-6, c_f_total=340e-15,
               g_read=33e-6, c_f_total_range2=1.34e-12)
C_F, TEMP = 320e-15, 27.0
WHITE, FLICKER, CORNER = 1e-14, 1e-11, 1e6
# the bias line and the reference resistor, which the bench counts with the amplifier
AMPLIFIER_REST = {"onoise_n.xbias.xn1.nsg13_hv_nmos": 0.05, "onoise_rref": 0.05}


def rolled(frequency=FREQUENCY):
    """Output power density (W + K/f)/(1 + (f/f_c)^2), V^2/Hz."""
    return model.spectrum(WHITE, FLICKER, CORNER, frequency)


def write(path, output, devices, current=None):
    """A .noise plot: input and output densities and each device's share of
    the output power."""
    current = np.full_like(FREQUENCY, 1e-12) if current is None else current
    names = ["inoise_spectrum", "onoise_spectrum", *devices]
    lines = ["Title: * noise", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(FREQUENCY)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k + 1}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines += ["Values:"]
    for index, f in enumerate(FREQUENCY):
        row = [current[index], output[index], *(output[index] * math.sqrt(s) for s in devices.values())]
        lines += [f" {index}\t{f:.15e}"] + [f"\t{item:.15e}" for item in row] + [""]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path):
    density = np.sqrt(rolled())
    write(tmp_path / "noise_pixel.raw", density, {"onoise_n.xpixr.xamp.nsg13_hv_nmos": 1.0})
    write(tmp_path / "noise_sink.raw", density, {"onoise_n.xsinkr.xout.nsg13_hv_nmos": 1.0})
    write(tmp_path / "noise_sample.raw", density, {})
    # the switch's two devices hold a quarter of the reset run's power, the
    # amplifier the rest
    write(tmp_path / "noise_reset.raw", density, {"onoise_n.xint.xtgn.nsg13_hv_nmos": 0.15,
                                                 "onoise_n.xint.xtgp.sg13_hv_pmos": 0.10,
                                                 "onoise_n.xint.xinn.nsg13_hv_pmos": 0.65,
                                                 **AMPLIFIER_REST})
    # the amplifier run's output is its input density through the bench's
    # noise gain, and its input source reads that density
    ideal = np.abs(noise.bench_gain(FREQUENCY, FIGURES["c_f_total"], model_bench.R_FB,
                                    FIGURES["c_col"], FIGURES["g_col"]))
    write(tmp_path / "noise_amplifier.raw", density * ideal, {"onoise_n.xint.xinn.nsg13_hv_pmos": 0.9,
                                                                     **AMPLIFIER_REST},
          current=density)
    write(tmp_path / "noise_hold.raw", density, {"onoise_n.xhold.xin.nsg13_hv_nmos": 1.0})
    # second range: the same amplifier through the larger C_F, and the
    # switch with half of the reset run's power
    ideal = np.abs(noise.bench_gain(FREQUENCY, FIGURES["c_f_total_range2"], model_bench.R_FB,
                                    FIGURES["c_col"], FIGURES["g_col"]))
    write(tmp_path / "noise_amplifier_range2.raw", density * ideal, {"onoise_n.xint.xinn.nsg13_hv_pmos": 0.9,
                                                                            **AMPLIFIER_REST},
          current=density)
    write(tmp_path / "noise_reset_range2.raw", density, {"onoise_n.xint.xtgn.nsg13_hv_nmos": 0.3,
                                                        "onoise_n.xint.xtgp.sg13_hv_pmos": 0.2,
                                                        "onoise_n.xint.xinn.nsg13_hv_pmos": 0.4,
                                                        **AMPLIFIER_REST})
    return tmp_path


def test_noise_parameters_read_every_run(folder):
    found = model_bench.noise_parameters(folder, FIGURES, C_F, TEMP)
    assert all(math.isfinite(value) for value in found.values())
    # the switch's quarter of the reset run, sampled a frame apart, as kT/C
    column = C_F ** 2 * noise.sampled_voltage_variance(FREQUENCY, 0.25 * rolled(), model.FRAME)
    kt = model.BOLTZMANN * (TEMP + 273.15)
    assert found["c_reset"] == pytest.approx(column / (2 * kt), rel=1e-9)
    for name in ("sample", "amp", "hold"):
        assert found[f"{name}_flicker"] == pytest.approx(FLICKER, rel=0.05)
        assert found[f"{name}_corner"] == pytest.approx(CORNER, rel=0.1)
    assert found["share"] == pytest.approx(100e-15 / (100e-15 + 5.8e-12))


def test_noise_parameters_of_the_second_range(folder):
    found = model_bench.noise_parameters(folder, FIGURES, C_F, TEMP)
    assert found["c_f_total_range2"] == FIGURES["c_f_total_range2"]
    assert found["amp_flicker_range2"] == pytest.approx(FLICKER, rel=0.05)
    assert found["amp_corner_range2"] == pytest.approx(CORNER, rel=0.1)
    assert found["amp_white_range2"] == pytest.approx(found["amp_white"], rel=1e-6)
    assert found["c_reset_range2"] == pytest.approx(2 * found["c_reset"], rel=1e-9)
    # the run's parameters make a model that loads
    model.Parameters(corner="typ", temp_c=TEMP, gm=25e-6, g=34e-6, i_pixel=3e-6, gm_o=0.5e-3, k=4400.0,
                     dc_gain=27000.0, e_settle=0.03, hold_transfer=1.0, c_f=C_F, c_par=240e-15, i_sink=3e-6,
                     gm_sink=13e-6, v_full=1.0, gm_slope=0.0, offset_sigma=1.5e-3, k_range2=3000.0,
                     e_settle_range2=0.03, **found)


def test_noise_parameters_fail_without_the_second_range(folder):
    (folder / "noise_amplifier_range2.raw").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_parameters(folder, FIGURES, C_F, TEMP)
    with pytest.raises(model_bench.BenchError, match="c_f_total_range2"):
        figures = {key: value for key, value in FIGURES.items() if key != "c_f_total_range2"}
        model_bench.noise_parameters(folder, figures, C_F, TEMP)


def test_noise_parameters_fail_on_a_missing_run(folder):
    (folder / "noise_sample.raw").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_parameters(folder, FIGURES, C_F, TEMP)


# ============================================================================
# Model decks
# ============================================================================
# The names that each deck takes from the bench's values file; vdd comes
# with the run's header and cap_carea with the kit's models.
VALUES = {"model_blocks": set(), "model_pixel": {"vrst", "qin"}, "model_integrator": {"vrst", "qin"},
          "model_integrator_range2": {"vrst", "qin"},
          "model_noise": {"vrst", "gate", "c_f", "r_fb"}}
OUTSIDE = {"vdd", "cap_carea"}
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")


def used_names(text):
    """Names in the deck's brace expressions and .csparam lines."""
    names = set()
    for expression in re.findall(r"\{([^{}]*)\}", text):
        names |= set(NAME.findall(expression))
    names |= set(re.findall(r"^\.csparam\s+(\w+)", text, re.MULTILINE))
    return names


@pytest.mark.parametrize("name", sorted(VALUES))
def test_model_deck_is_a_plain_deck(name):
    text = (model_bench.ROOT / "benches" / f"{name}.sp").read_text()
    title = text.splitlines()[0]
    assert title.startswith("model ") and not title.startswith(("*", "."))
    assert text.rstrip().endswith(".end")
    assert "{{" not in text and "}}" not in text
    assert not re.search(r"\{(header|root|sources)\}", text)
    own = set(re.findall(r"^\.param\s+(\w+)", text, re.MULTILINE))
    assert used_names(text) - own - OUTSIDE == VALUES[name]
    include = f".include {name}_values.spice"
    assert (include in text.splitlines()) == bool(VALUES[name])


def test_model_deck_takes_its_values_and_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = model_bench.model_deck("model_noise", tmp_path, vrst=1.46297, gate=0.775175, c_f=np.float64(3.19921e-13),
                                  r_fb=model_bench.R_FB)
    lines = text.splitlines()
    assert lines[0].startswith("model noise:")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include model_noise_values.spice" in lines
    assert ".subckt spot_column_load FAR NEAR VPIX VDD VSS" in lines
    assert not any("lib/column_load" in line for line in lines)
    values = (tmp_path / "model_noise_values.spice").read_text().splitlines()
    assert values[0].startswith("*")
    assert values[1:] == [".param vrst = 1.46297", ".param gate = 0.775175", ".param c_f = 3.19921e-13",
                          ".param r_fb = 300000.0"]


# ============================================================================
# Channel in the second range
# ============================================================================

def test_channel_deck_in_the_second_range():
    deck = model_bench.inline(model_bench.ROOT / "benches" / "channel.sp")
    charge = model_bench.RANGE2_CHARGE * model_bench.FULL_SCALE * model.ELECTRON
    text = model_bench.range2_channel(deck, charge)
    lines = text.splitlines()
    assert f".param qin = {charge!r}" in lines
    assert ".param gain_level = 1" in lines
    assert any(line.startswith(".param cf = {36*(") for line in lines)
    assert "write channel_range2.raw" in lines and "write channel.raw" not in lines
    # the rest of the deck as it was
    assert len(lines) == len(deck.splitlines()) + 1


@pytest.mark.parametrize("line", [".param qin = 16.0218f", "write channel.raw"])
def test_channel_deck_that_has_changed_fails(line):
    deck = model_bench.inline(model_bench.ROOT / "benches" / "channel.sp")
    with pytest.raises(model_bench.BenchError, match="found 0 times"):
        model_bench.range2_channel(deck.replace(line, "* gone"), 1e-14)
    with pytest.raises(model_bench.BenchError, match="found 2 times"):
        model_bench.range2_channel(deck.replace(line, f"{line}\n{line}"), 1e-14)
