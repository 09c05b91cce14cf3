# ============================================================================
# test_model_bench.py: the model bench's reading of the noise deck's runs
# ============================================================================
# Each .noise run is written as a small raw file with a known density, so
# that the parameters the bench fits can be checked against that density.
import math

import numpy as np
import pytest

from spot import model, model_bench, noise

FREQUENCY = np.geomspace(1.0, 1e10, 1001)
FIGURES = dict(c_share=100e-15, c_gate=5.8e-12, c_col=12e-12, g_col=34e-6, c_f_total=340e-15,
               g_read=33e-6)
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


def test_noise_parameters_fail_on_a_missing_run(folder):
    (folder / "noise_sample.raw").unlink()
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_parameters(folder, FIGURES, C_F, TEMP)
