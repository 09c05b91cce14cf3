# ============================================================================
# test_noise.py: noise estimate against analytic answers
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spot import noise

ROOT = Path(__file__).resolve().parent.parent
KT_300 = 1.380649e-23 * 300.15
Q = 1.602176634e-19

SCALARS = {
    "cf": 320e-15, "cf_total": 335e-15, "r_fb": 1e15, "t_s": 1e-6, "t_frame": 33.3e-3,
    "t_row": 33.3e-6, "charge_gain": 20.0, "c_col": 13e-12, "g_col": 38e-6, "g_read": 34e-6,
    "k_col": 4e3, "c_pix": 1.2e-12, "pixel_gm": 30e-6, "delta_s": 2.5e-6, "temp_c": 27.0,
    "sink_gm": 10e-6, "share_fraction": 0.02, "c_share": 100e-15, "col_v": 0.6003, "vref_v": 0.6,
    "out_v": 1.2, "vref_white": 4.07e-9, "vref_corner": 100.0, "vref_r": 1e3,
    "sample_to_signal": 0.375e-6, "sample_to_reset": 5.875e-6,
}
# gm*T_S/C_pix of the pixel, which refers the sink and column terms
PIXEL_GAIN = 25.0
FREQUENCY = np.geomspace(0.1, 1e10, 1101)
S_I = 1e-26


def white_current_density(psd=S_I):
    """Column current density of a white current, in A/sqrt(Hz)."""
    return np.full_like(FREQUENCY, np.sqrt(psd))


# Output noise of three devices, a sampled-loop one (xramp) with its flicker
# part, an amplifier one (xinn) and a column one (xamp), sharing the total
# power 1 : 1 : 2 at every frequency.
DEVICES = {"onoise_n.xcol.xsink.xramp.nsg13_hv_nmos": 0.5,
           "onoise_n.xcol.xsink.xramp.nsg13_hv_nmos_flicker": 0.3,
           "onoise_n.xcol.xint.xinn.nsg13_hv_pmos": 0.5,
           "onoise_n.xpix.xamp.nsg13_hv_nmos": math.sqrt(2) / 2}
OUTPUT_DENSITY = 1e-8


def ideal_output(current):
    """Output density of an ideal integrator on C_F for a column density."""
    return current / (2 * np.pi * FREQUENCY * SCALARS["cf"])


def lorentzian(total, corner):
    """Density (V/sqrt(Hz)) of a one-pole noise whose variance is total."""
    return np.sqrt(total * 2 / (np.pi * corner) / (1 + (FREQUENCY / corner) ** 2))


def write_output_raw(path, density, devices=None):
    """A .noise plot with only an output density and each device's share of it."""
    devices = devices or {}
    names = ["onoise_spectrum", *devices]
    lines = ["Title: * noise", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {len(FREQUENCY)}",
             "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k + 1}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines += ["Values:"]
    for index, (f, value) in enumerate(zip(FREQUENCY, density)):
        row = [value, *(value * math.sqrt(share) for share in devices.values())]
        lines += [f" {index}\t{f:.15e}"] + [f"\t{item:.15e}" for item in row] + [""]
    path.write_text("\n".join(lines) + "\n")


RESET_DEVICES = {"onoise_n.xcol.xint.xinn.nsg13_hv_pmos": 0.75,
                 "onoise_n.xcol.xint.xtgn.nsg13_hv_nmos": 0.25}
RESET_TOTAL, SAMPLE_TOTAL, CORNER = 1e-8, 1e-8, 1e7


def write_raw(path, frequency, density):
    names = ["inoise_spectrum", "onoise_spectrum", *DEVICES]
    lines = ["Title: * noise of the read state", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k + 1}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines += ["Values:"]
    for index, (f, value) in enumerate(zip(frequency, density)):
        output = value / (2 * np.pi * f * SCALARS["cf"])
        row = [value, output, *(output * share for share in DEVICES.values())]
        lines += [f" {index}\t{f:.15e}"] + [f"\t{item:.15e}" for item in row] + [""]
    path.write_text("\n".join(lines) + "\n")


# The integrator as a netlist would hold it: the reset switch is the device
# whose gate is on IRST, the input device's gate is INN.
NETLIST = """* cells
.subckt spot_integrator INN VREF OUT IRST IRSTB PD PDB VBP VBPC VBN VBNC VDD VSS
XINN  FOLDN INN  TAIL TAIL sg13_hv_pmos w=300u l=0.7u ng=12
XCF   INN   OUT  cap_cmim w=14.6u l=14.6u
XTGN  INN   IRST OUT  VSS  sg13_hv_nmos w=1u l=0.5u ng=1
.ends spot_integrator
"""


def write_inputs(folder, density=None, scalars=SCALARS, frozen="", at_output="", at_hold="",
                 reset_excluded="n.xcol.xint.\n",
                 reset_switch="n.xcol.xint. spot_integrator irst irstb\n", row="", vref="", joint=""):
    density = white_current_density() if density is None else density
    write_raw(folder / "noise.raw", FREQUENCY, density)
    write_output_raw(folder / "noise_reset.raw", lorentzian(RESET_TOTAL, CORNER), RESET_DEVICES)
    write_output_raw(folder / "noise_sample.raw", lorentzian(SAMPLE_TOTAL, CORNER))
    (folder / "noise_frozen.txt").write_text(frozen)
    (folder / "noise_output.txt").write_text(at_output)
    (folder / "noise_hold.txt").write_text(at_hold)
    (folder / "noise_row.txt").write_text(row)
    (folder / "noise_vref.txt").write_text(vref)
    (folder / "noise_joint.txt").write_text(joint)
    (folder / "noise_reset_excluded.txt").write_text(reset_excluded)
    (folder / "noise_reset_switch.txt").write_text(reset_switch)
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "noise.txt").write_text("".join(f"{name} = {value!r}\n"
                                              for name, value in scalars.items()))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(folder / "cells.spice"))
    return subprocess.run([sys.executable, "-m", "spot.noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# ============================================================================
# Analytic cases
# ============================================================================

def test_white_current_one_window():
    variance = noise.read_charge_variance(FREQUENCY, np.full_like(FREQUENCY, S_I), 1e-6,
                                          33.3e-3, double_sampling=False)
    assert variance == pytest.approx(S_I * 1e-6 / 2, rel=1e-3)


def test_white_current_double_sampled():
    variance = noise.read_charge_variance(FREQUENCY, np.full_like(FREQUENCY, S_I), 1e-6, 33.3e-3)
    assert variance == pytest.approx(S_I * 1e-6, rel=1e-3)


def column_only(density=None):
    density = white_current_density() if density is None else density
    zero = np.zeros_like(FREQUENCY)
    return noise.Spectrum(FREQUENCY, density, ideal_output(density), zero, zero)


def test_column_noise_above_the_loop_bandwidth_is_not_integrated():
    # A loop with one pole at 1 MHz passes a white column current to C_F as
    # 1/(1 + (f/fc)^2): the double-sampled window of 1 us then holds less.
    corner = 1e6
    current = white_current_density()
    output = ideal_output(current) / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    zero = np.zeros_like(FREQUENCY)
    limited = noise.estimate(noise.Spectrum(FREQUENCY, current, output, zero, zero), SCALARS)
    full = noise.estimate(column_only(), SCALARS)
    grid = np.geomspace(1e3, 1e10, 200001)
    window = np.sin(np.pi * grid * 1e-6) ** 2 / (np.pi * grid) ** 2
    ratio = np.trapezoid(window / (1 + (grid / corner) ** 2), grid) / np.trapezoid(window, grid)
    assert limited["noise_read_e"] == pytest.approx(full["noise_read_e"] * math.sqrt(ratio), rel=2e-2)
    assert ratio < 0.9


def test_white_current_through_the_column_density():
    figures = noise.estimate(column_only(), SCALARS)
    assert figures["noise_read_e"] == pytest.approx(math.sqrt(S_I * 1e-6) / PIXEL_GAIN / Q, rel=1e-3)


def inputs_of(folder):
    reset = noise.read_output_density(folder / "noise_reset.raw",
                                      noise.read_paths(folder / "noise_reset_excluded.txt"),
                                      noise.read_switch(folder / "noise_reset_switch.txt",
                                                        folder / "cells.spice"))
    sample = noise.read_output_density(folder / "noise_sample.raw")
    return reset, sample


def test_column_term_leaves_the_amplifier_out(tmp_path):
    # A quarter of the net's reset charge is the switch's; two resets a frame
    # apart double its variance, and C_F turns the output step into charge,
    # which the pixel's gain refers to the input. Taken as C_COL times a
    # column voltage, it would read 40 times higher.
    write_inputs(tmp_path)
    reset, sample = inputs_of(tmp_path)
    figures = noise.estimate(column_only(), SCALARS, reset, sample)
    charge = 320e-15 * math.sqrt(2 * 0.25 * RESET_TOTAL)
    assert figures["noise_reset_e"] == pytest.approx(charge / PIXEL_GAIN / Q, rel=2e-2)
    assert figures["noise_reset_e"] < charge * 13e-12 / 320e-15 / PIXEL_GAIN / Q / 30


def test_reset_switch_is_found_by_its_gate(tmp_path):
    write_inputs(tmp_path)
    assert noise.read_switch(tmp_path / "noise_reset_switch.txt", tmp_path / "cells.spice") == [
        "n.xcol.xint.xtgn."]
    (tmp_path / "noise_reset_switch.txt").write_text("n.xcol.xint. spot_integrator inn\n")
    assert noise.read_switch(tmp_path / "noise_reset_switch.txt", tmp_path / "cells.spice") == [
        "n.xcol.xint.xinn."]


def test_column_term_without_the_switch_is_smaller(tmp_path):
    # Leaving the switch out with the rest of the integrator drops the whole term.
    write_inputs(tmp_path)
    kept = noise.read_output_density(tmp_path / "noise_reset.raw", ["n.xcol.xint."],
                                     ["n.xcol.xint.xtgn."])
    dropped = noise.read_output_density(tmp_path / "noise_reset.raw", ["n.xcol.xint."])
    assert kept.density == pytest.approx(lorentzian(RESET_TOTAL, CORNER) * 0.5, rel=1e-6)
    assert np.all(dropped.density < 1e-6 * kept.density)


@pytest.mark.parametrize("switch", ["n.xcol.xint. spot_integrator irsx\n",
                                    "n.xcol.xint. spot_nothing irst\n",
                                    "n.xcol.xint. spot_integrator\n"])
def test_reset_switch_that_matches_nothing_fails(tmp_path, switch):
    write_inputs(tmp_path, reset_switch=switch)
    assert run(tmp_path).returncode != 0


def test_kept_switch_outside_the_excluded_devices_fails(tmp_path):
    write_inputs(tmp_path, reset_excluded="n.xcol.xbias.\n")
    assert run(tmp_path).returncode != 0


def test_white_sample_is_averaged_by_the_share():
    # Samples of a wide noise are independent from row to row, so the held
    # gate keeps a/(2 - a) of their variance, and two gates a frame apart twice that.
    for share in (1.0, 0.02):
        variance = noise.shared_gate_variance(FREQUENCY, lorentzian(SAMPLE_TOTAL, CORNER) ** 2,
                                              share, 33.3e-6, 33.3e-3)
        assert variance == pytest.approx(2 * SAMPLE_TOTAL * share / (2 - share), rel=2e-2)


def test_slow_sample_is_not_averaged():
    # A one-pole noise at 3 Hz, well under the share's 95 Hz, passes its filter
    # whole; two values a frame apart differ by 2(1 - exp(-2 pi fc T)) of it.
    slow = lorentzian(SAMPLE_TOTAL, 3.0) ** 2
    direct = noise.shared_gate_variance(FREQUENCY, slow, 1.0, 33.3e-6, 33.3e-3)
    shared = noise.shared_gate_variance(FREQUENCY, slow, 0.02, 33.3e-6, 33.3e-3)
    expected = 2 * SAMPLE_TOTAL * (1 - math.exp(-2 * math.pi * 3.0 * 33.3e-3))
    assert direct == pytest.approx(expected, rel=0.05)
    assert 0.9 * direct < shared < direct


def test_partition_is_kt_over_the_gate():
    # C_s a^2/(1 - a) per row, remembered for 1/(1 - (1 - a)^2) rows, is
    # kT/(C_g (2 - a)) with C_g = C_s (1 - a)/a, for each of two samples.
    share, c_share = 0.02, 100e-15
    c_gate = c_share * (1 - share) / share
    assert noise.partition_variance(c_share, share, 27.0) == pytest.approx(
        2 * KT_300 / (c_gate * (2 - share)), rel=1e-9)
    assert noise.partition_variance(c_share, share, 27.0, samples=1) == pytest.approx(
        KT_300 / (c_gate * (2 - share)), rel=1e-9)


def test_sink_sample_term_and_sums(tmp_path):
    write_inputs(tmp_path)
    reset, sample = inputs_of(tmp_path)
    figures = noise.estimate(column_only(), SCALARS, reset, sample)
    gate = 2 * SAMPLE_TOTAL * 0.02 / 1.98 + noise.partition_variance(100e-15, 0.02, 27.0)
    sink = math.sqrt(gate) * 10e-6 * 1e-6 / PIXEL_GAIN / Q
    assert figures["noise_sink_sample_e"] == pytest.approx(sink, rel=2e-2)
    assert figures["sink_gate_uv"] == pytest.approx(math.sqrt(gate / 2) * 1e6, rel=2e-2)
    assert figures["input_noise_e"] == pytest.approx(math.sqrt(
        figures["noise_read_e"] ** 2 + figures["noise_amplifier_e"] ** 2
        + figures["noise_reset_e"] ** 2 + figures["noise_sink_sample_e"] ** 2), rel=1e-9)
    assert figures["row_noise_e"] == pytest.approx(0, abs=1e-9)
    assert figures["pixel_noise_e"] == pytest.approx(figures["input_noise_e"], rel=1e-12)


def test_sink_sample_follows_the_gain_of_the_output(tmp_path):
    write_inputs(tmp_path)
    reset, sample = inputs_of(tmp_path)
    low = noise.estimate(column_only(), SCALARS, reset, sample)
    high = noise.estimate(column_only(), dict(SCALARS, sink_gm=20e-6), reset, sample)
    assert high["noise_sink_sample_e"] == pytest.approx(2 * low["noise_sink_sample_e"], rel=1e-9)


def test_sampled_terms_follow_the_pixel_not_the_whole_gain(tmp_path):
    # The sink's error current, the column's reset charge and the read's
    # column current are collected as the signal current is, so the whole
    # charge gain leaves them as they are and the pixel's gm refers them.
    write_inputs(tmp_path)
    reset, sample = inputs_of(tmp_path)
    base = noise.estimate(column_only(), SCALARS, reset, sample)
    halved = noise.estimate(column_only(), dict(SCALARS, charge_gain=40.0), reset, sample)
    stronger = noise.estimate(column_only(), dict(SCALARS, pixel_gm=60e-6), reset, sample)
    for name in ("noise_sink_sample_e", "noise_reset_e", "noise_read_e"):
        assert halved[name] == pytest.approx(base[name], rel=1e-12)
        assert stronger[name] == pytest.approx(base[name] / 2, rel=1e-12)
    assert base["pixel_gain"] == pytest.approx(PIXEL_GAIN, rel=1e-12)


def test_spectrum_must_cover_the_window():
    short = FREQUENCY <= 1e6
    with pytest.raises(noise.NoiseError):
        noise.read_charge_variance(FREQUENCY[short], np.full(short.sum(), S_I), 1e-6, 33.3e-3)


# ============================================================================
# Script
# ============================================================================

def test_script_prints_figures(tmp_path):
    write_inputs(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = noise.estimate(column_only(), SCALARS, *inputs_of(tmp_path))
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-3)


def test_script_fails_on_missing_files(tmp_path):
    assert run(tmp_path).returncode != 0
    for name in ("noise.raw", "noise_reset.raw", "noise_sample.raw", "noise_frozen.txt",
                 "noise_output.txt", "noise_hold.txt", "noise_reset_excluded.txt",
                 "noise_reset_switch.txt", "noise_row.txt", "noise_vref.txt", "noise_joint.txt",
                 "cells.spice"):
        write_inputs(tmp_path)
        (tmp_path / name).unlink()
        assert run(tmp_path).returncode != 0, name


def test_device_totals_skip_parts():
    names = ["onoise_spectrum", *DEVICES, "onoise_n.xcol.xsink.xrampx.nsg13_hv_nmos"]
    assert noise.device_totals(names, "n.xcol.xint.") == [
        "onoise_n.xcol.xint.xinn.nsg13_hv_pmos"]
    assert noise.device_totals(names, "n.xcol.xsink.xramp.") == [
        "onoise_n.xcol.xsink.xramp.nsg13_hv_nmos"]


def test_device_classes_split_the_noise(tmp_path):
    write_inputs(tmp_path, frozen="n.xcol.xsink.xramp.\n", at_output="n.xcol.xint.\n")
    spectrum = noise.read_spectrum(tmp_path / "noise.raw",
                                   noise.read_paths(tmp_path / "noise_frozen.txt"),
                                   noise.read_paths(tmp_path / "noise_output.txt"))
    assert spectrum.frozen == pytest.approx(np.full_like(FREQUENCY, 0.25), rel=1e-9)
    assert spectrum.at_output == pytest.approx(np.full_like(FREQUENCY, 0.25), rel=1e-9)
    assert spectrum.column == pytest.approx(np.full_like(FREQUENCY, 0.5), rel=1e-9)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    whole = noise.estimate(column_only(), SCALARS)
    assert printed["noise_read_e"] == pytest.approx(whole["noise_read_e"] * math.sqrt(0.5), rel=1e-3)
    assert printed["input_noise_e"] == pytest.approx(math.sqrt(
        printed["noise_read_e"] ** 2 + printed["noise_amplifier_e"] ** 2
        + printed["noise_reset_e"] ** 2 + printed["noise_sink_sample_e"] ** 2), rel=1e-3)


def test_amplifier_noise_through_reset_and_sample():
    # Slow noise is taken at IRST opening and again at the hold, so it cancels
    # (|H| near 1 against a bench noise gain near 1 at 0.1 Hz); fast noise adds
    # (1 + r)^2 + r^2 on average against the bench's (1 + r)^2.
    read = noise.read_transfer(FREQUENCY, 320e-15, 13e-12, 0.0, 1e-6, 2.5e-6, 0.0)
    bench = noise.bench_gain(FREQUENCY, 320e-15, 1e6, 13e-12, 0.0)
    transfer = np.abs(read / bench) ** 2
    ratio = 13e-12 / 320e-15
    assert transfer[0] == pytest.approx(1, rel=1e-2)
    band = (FREQUENCY > 1e8) & (FREQUENCY < 1e9)
    expected = ((1 + ratio) ** 2 + ratio ** 2) / (1 + ratio) ** 2
    assert transfer[band].mean() == pytest.approx(expected, rel=0.1)


def test_read_transfer_without_conductance_is_the_column_charge():
    ratio = 13e-12 / 320e-15
    old = 1 + ratio * (1 - np.exp(-2j * np.pi * FREQUENCY * 2.5e-6))
    for k_col in (0.0, 4e3):
        new = noise.read_transfer(FREQUENCY, 320e-15, 13e-12, 0.0, 1e-6, 2.5e-6, k_col)
        assert np.allclose(new, old, rtol=1e-12, atol=0)


def test_constant_noise_through_the_window():
    # A constant e: the held OUT less OUT at IRST opening (e itself) is
    # G*T_S*e/C_F, and the pixel takes back G*K/(1 + G*K) of that current.
    frequency = np.array([1e-6])
    opening = np.exp(-2j * np.pi * frequency * 2.5e-6)
    plain = noise.read_transfer(frequency, 320e-15, 13e-12, 34e-6, 1e-6, 2.5e-6) - opening
    assert plain[0] == pytest.approx(34e-6 * 1e-6 / 320e-15, rel=1e-6)
    assert abs(plain[0]) == pytest.approx(106.25, rel=1e-6)
    held = noise.read_transfer(frequency, 320e-15, 13e-12, 34e-6, 1e-6, 2.5e-6, 4e3) - opening
    assert held[0] == pytest.approx(34e-6 * 1e-6 / (320e-15 * (1 + 34e-6 * 4e3)), rel=1e-6)


@pytest.mark.parametrize("k_col", [0.0, 4e3])
def test_read_transfer_against_a_sine_in_time(k_col):
    # OUT at the hold for e = sin(omega t + phase), summed in time: the column's
    # charge from IRST opening, and the window's current from IRST opening for
    # T_S, each reduced by 1 + G*K inside the window. A window placed at the
    # end, or a sign turned, misses by far more than the tolerance.
    c_f, c_col, conductance, window, delta = 320e-15, 13e-12, 34e-6, 1e-6, 2.5e-6
    collected = conductance / (1 + conductance * k_col)
    for frequency in (3e3, 170e3, 1.3e6):
        omega = 2 * np.pi * frequency
        for phase in (0.0, 1.1):
            def e(t):
                return np.sin(omega * t + phase)
            time = np.linspace(0, window, 20001)
            integral = np.trapezoid(e(time), time)
            ratio = c_col / c_f
            held = (e(delta) + ratio * (e(delta) - e(0))
                    - ratio * conductance * k_col / (1 + conductance * k_col) * (e(window) - e(0))
                    + collected / c_f * integral)
            gain = noise.read_transfer(np.array([frequency]), c_f, c_col, conductance, window, delta, k_col)[0]
            assert (gain * np.exp(1j * (omega * delta + phase))).imag == pytest.approx(held, rel=1e-6, abs=1e-6)


def test_bench_gain_with_the_column_conductance():
    # r_fb across C_F: 1 + G*r_fb well below the feedback pole, 1 + C_COL/C_F
    # well above it.
    gain = noise.bench_gain(np.array([1.0, 1e9]), 320e-15, 300e3, 13e-12, 34e-6)
    assert gain[0] == pytest.approx(1 + 34e-6 * 300e3, rel=1e-4)
    assert abs(gain[1]) == pytest.approx(1 + 13e-12 / 320e-15, rel=1e-3)
    assert abs(gain[0]) == pytest.approx(11.2, rel=1e-3)


def amplifier_only(scalars, division=1.0, white=1e-16, corner=1e7):
    """A read state whose output is all amplifier noise: a white e rolled off
    at corner, through the bench's noise gain, which loses the fraction
    division of its ideal value as the column current does."""
    gain = np.abs(noise.bench_gain(FREQUENCY, scalars["cf_total"], scalars["r_fb"], scalars["c_col"],
                                   scalars["g_col"]))
    density = np.sqrt(white / (1 + (FREQUENCY / corner) ** 2)) * gain * division
    feedback = np.abs(1 / scalars["r_fb"] + 2j * np.pi * FREQUENCY * scalars["cf"])
    zero = np.zeros_like(FREQUENCY)
    current = density * feedback / division
    return noise.Spectrum(FREQUENCY, current, density, zero, np.ones_like(FREQUENCY))


def test_amplifier_white_noise_through_the_window():
    # A white e rolled off at 10 MHz, with a column of 1 fF: the hold takes
    # its variance pi*S*f_c/2, and the window (G/C_F)^2 times the variance
    # S*T_S/2 of e's integral, independent of it; two reads double both.
    white, corner = 1e-16, 1e7
    scalars = dict(SCALARS, c_col=1e-15, r_fb=300e3, k_col=0.0)
    figures = noise.estimate(amplifier_only(scalars), scalars)
    window = (34e-6 / 335e-15) ** 2 * white * 1e-6 / 2
    volts = math.sqrt(2 * (math.pi * white * corner / 2 + window))
    assert figures["noise_amplifier_e"] == pytest.approx(320e-15 * volts / 20 / Q, rel=2e-2)
    quiet = noise.estimate(amplifier_only(scalars), dict(scalars, g_read=1e-12))
    assert figures["noise_amplifier_e"] > 2 * quiet["noise_amplifier_e"]


def test_amplifier_noise_gain_lost_to_the_transconductor():
    # With r_fb on its output the amplifier loses G/gm_o of its noise gain
    # as of the column current; the loss is read from the current's loop
    # gain at low frequency and divided out, so e comes out as it went in.
    scalars = dict(SCALARS, c_col=1e-15, r_fb=300e3, k_col=0.0)
    ideal = noise.estimate(amplifier_only(scalars), scalars)
    lossy = noise.estimate(amplifier_only(scalars, division=0.9), scalars)
    assert lossy["noise_amplifier_e"] == pytest.approx(ideal["noise_amplifier_e"], rel=1e-6)
    assert amplifier_only(scalars, division=0.9).low_frequency_division(320e-15, 300e3) == pytest.approx(
        0.81, rel=1e-6)


def test_read_current_keeps_only_the_roll_off():
    # The bench's low-frequency loss divides the column current's loop gain
    # too, and a read does not have it, so the read term stays as it was.
    ideal = noise.estimate(column_only(), SCALARS)
    current = white_current_density()
    lossy = noise.Spectrum(FREQUENCY, current, 0.9 * ideal_output(current), *[np.zeros_like(FREQUENCY)] * 2)
    assert noise.estimate(lossy, SCALARS)["noise_read_e"] == pytest.approx(ideal["noise_read_e"], rel=1e-6)
    assert ideal["noise_read_e"] == pytest.approx(math.sqrt(S_I * 1e-6) / PIXEL_GAIN / Q, rel=1e-3)


def test_division_needs_the_low_band():
    high = FREQUENCY >= 1e5
    zero = np.zeros(high.sum())
    spectrum = noise.Spectrum(FREQUENCY[high], zero + 1e-12, zero + 1e-8, zero, zero)
    with pytest.raises(noise.NoiseError):
        spectrum.low_frequency_division(320e-15, 300e3)


def test_amplifier_noise_is_sampled_at_the_output():
    # A Lorentzian output density S/(1 + (f/fc)^2) holds pi*S*fc/2 in all; two
    # samples a frame apart double it, and C_F turns volts into charge.
    corner = 1e6
    density = np.sqrt(1e-16 / (1 + (FREQUENCY / corner) ** 2))
    zero = np.zeros_like(FREQUENCY)
    spectrum = noise.Spectrum(FREQUENCY, white_current_density(), density, zero, zero,
                              np.ones_like(FREQUENCY))
    figures = noise.estimate(spectrum, SCALARS)
    charge = 320e-15 * math.sqrt(math.pi * 1e-16 * corner)
    assert figures["noise_amplifier_e"] == pytest.approx(charge / 20 / Q, rel=1e-2)
    assert figures["noise_read_e"] < 1e-6


def test_frozen_path_that_matches_nothing_fails(tmp_path):
    write_inputs(tmp_path, frozen="n.xcol.xsink.xnone.\n")
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("state", [{"col_v": 0.356}, {"out_v": 3.29}, {"out_v": 0.1}])
def test_script_fails_off_the_read_state(tmp_path, state):
    write_inputs(tmp_path, scalars=dict(SCALARS, **state))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "read state" in result.stderr


@pytest.mark.parametrize("change", [{"cf_total": 300e-15}, {"cf_total": 640e-15}])
def test_script_fails_on_a_feedback_capacitance_off_c_f(tmp_path, change):
    write_inputs(tmp_path, scalars=dict(SCALARS, **change))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cf_total" in result.stderr


@pytest.mark.parametrize("share", [0.0, 1.5, -0.02])
def test_script_fails_on_a_share_outside_one(tmp_path, share):
    write_inputs(tmp_path, scalars=dict(SCALARS, share_fraction=share))
    assert run(tmp_path).returncode != 0


def test_reset_excluded_path_that_matches_nothing_fails(tmp_path):
    write_inputs(tmp_path, reset_excluded="n.xcol.xint.\nn.xcol.xnone.\n")
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("damage", ["missing", "missing_g", "garbled", "nan", "negative"])
def test_script_fails_on_bad_scalars(tmp_path, damage):
    scalars = dict(SCALARS)
    if damage == "missing":
        del scalars["c_col"]
    elif damage == "missing_g":
        del scalars["g_read"]
    write_inputs(tmp_path, scalars=scalars)
    text = (tmp_path / "noise.txt").read_text()
    if damage == "garbled":
        text = text.replace("charge_gain = 20.0", "charge_gain = twenty")
    elif damage == "nan":
        text = text.replace("charge_gain = 20.0", "charge_gain = nan")
    elif damage == "negative":
        text = text.replace("c_col = 1.3e-11", "c_col = -1.3e-11")
    (tmp_path / "noise.txt").write_text(text)
    assert run(tmp_path).returncode != 0


def test_script_fails_on_garbled_raw(tmp_path):
    write_inputs(tmp_path)
    raw = tmp_path / "noise.raw"
    raw.write_text(raw.read_text().replace("No. Points: 1101", "No. Points: 1102"))
    assert run(tmp_path).returncode != 0


def test_script_fails_on_nan_density(tmp_path):
    density = white_current_density()
    density[500] = np.nan
    write_inputs(tmp_path, density=density)
    assert run(tmp_path).returncode != 0


# ============================================================================
# Row and pixel parts, VREF, the integrator taken jointly
# ============================================================================

def test_row_devices_make_the_row_part(tmp_path):
    # xamp holds half of the read state's output; named array-wide, its read
    # share moves to the row part, and the two parts add in power to the
    # whole. A row device that a state does not hold fails.
    write_inputs(tmp_path)
    alone = noise.estimate(noise.read_spectrum(tmp_path / "noise.raw"), SCALARS)
    shared = noise.estimate(noise.read_spectrum(tmp_path / "noise.raw", row=["n.xpix."]), SCALARS)
    assert alone["row_noise_e"] == pytest.approx(0, abs=1e-3)
    assert shared["input_noise_e"] == pytest.approx(alone["input_noise_e"], rel=1e-6)
    assert shared["row_noise_e"] == pytest.approx(alone["noise_read_e"] * math.sqrt(0.5), rel=1e-3)
    assert math.hypot(shared["row_noise_e"], shared["pixel_noise_e"]) == pytest.approx(
        shared["input_noise_e"], rel=1e-6)
    write_inputs(tmp_path, row="n.xpix.\n")
    assert "n.xpix." in run(tmp_path).stderr


def test_vref_takes_the_stated_density():
    # A reference device that holds all of e: at the bench resistor's own
    # thermal density it reads as the amplifier did, at twice the density
    # twice as much, and with a flicker corner more.
    scalars = dict(SCALARS, c_col=1e-15, r_fb=300e3, k_col=0.0, temp_c=27.0)
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    spectrum = amplifier_only(scalars)
    base = noise.estimate(spectrum, scalars)
    spectrum.vref = np.ones_like(FREQUENCY)
    same = noise.estimate(spectrum, dict(scalars, vref_white=thermal, vref_corner=1e-30))
    double = noise.estimate(spectrum, dict(scalars, vref_white=2 * thermal, vref_corner=1e-30))
    flicker = noise.estimate(spectrum, dict(scalars, vref_white=thermal, vref_corner=1e4))
    assert same["noise_vref_e"] == pytest.approx(base["noise_amplifier_e"], rel=1e-6)
    assert same["noise_amplifier_e"] == pytest.approx(0, abs=1e-9)
    assert double["noise_vref_e"] == pytest.approx(2 * base["noise_amplifier_e"], rel=1e-6)
    assert flicker["noise_vref_e"] > 1.05 * same["noise_vref_e"]
    assert same["row_noise_e"] == pytest.approx(same["noise_vref_e"], rel=1e-9)


def joint_case(copy):
    """A slow e (one pole at 20 Hz) that the amplifier class holds whole,
    and a sample that copies it with a gain of copy volts per volt."""
    scalars = dict(SCALARS, c_col=1e-15, r_fb=300e3, k_col=0.0)
    spectrum = amplifier_only(scalars, white=1e-12, corner=20.0)
    spectrum.joint = np.ones_like(FREQUENCY)
    read = noise.read_transfer(FREQUENCY, scalars["cf_total"], scalars["c_col"], scalars["g_read"],
                               1e-6, scalars["delta_s"], 0.0)
    bench = noise.bench_gain(FREQUENCY, scalars["cf_total"], scalars["r_fb"], scalars["c_col"],
                             scalars["g_col"])
    division = spectrum.low_frequency_division(scalars["cf"], scalars["r_fb"])
    e_psd = spectrum.output ** 2 / (np.abs(bench) ** 2 * division)
    sample = noise.Density(FREQUENCY, np.sqrt(e_psd) * copy, joint=np.ones_like(FREQUENCY))
    return spectrum, scalars, sample, read, e_psd


def test_joint_copy_against_the_read_cancels_in_part():
    # The sink's copy of a slow e moves the sink current against the
    # pixel's, so the cross term is negative, within twice the geometric
    # mean of the two paths, and the joint term is their sum with it.
    copy = scalars_copy()
    spectrum, scalars, sample, read, e_psd = joint_case(copy)
    pixel_gain = scalars["pixel_gm"] * 1e-6 / scalars["c_pix"]
    together = noise.estimate(spectrum, scalars, sample=sample)
    apart = noise.estimate(spectrum, scalars)
    gate = noise.shared_gate_variance(FREQUENCY, e_psd * copy ** 2, scalars["share_fraction"],
                                      scalars["t_row"], scalars["t_frame"])
    sink = (10e-6 * 1e-6) ** 2 * gate / (pixel_gain * Q) ** 2
    cross = noise.joint_cross_variance(FREQUENCY, e_psd, read, FREQUENCY, e_psd * copy ** 2,
                                       scalars, pixel_gain) / Q ** 2
    assert cross < 0
    assert abs(cross) < 2 * math.sqrt(sink) * apart["noise_amplifier_e"]
    assert together["noise_amplifier_e"] ** 2 == pytest.approx(
        apart["noise_amplifier_e"] ** 2 + sink + cross, rel=1e-3)
    assert together["noise_amplifier_e"] < math.hypot(apart["noise_amplifier_e"], math.sqrt(sink))


def scalars_copy():
    # sampling capacitor per volt of e, so that sink_gm times it is the read's G
    return SCALARS["g_read"] / SCALARS["sink_gm"]


def test_joint_cross_vanishes_without_a_copy():
    spectrum, scalars, sample, read, e_psd = joint_case(copy=0.0)
    pixel_gain = scalars["pixel_gm"] * 1e-6 / scalars["c_pix"]
    assert noise.joint_cross_variance(FREQUENCY, e_psd, read, FREQUENCY, np.zeros_like(e_psd),
                                      scalars, pixel_gain) == pytest.approx(0, abs=1e-60)
