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
    "t_s": 1e-6, "t_frame": 33.3e-3, "charge_gain": 20.0,
    "c_col": 13e-12, "temp_c": 27.0, "c_sink_hold": 5e-12, "sink_gm": 10e-6,
}
FREQUENCY = np.geomspace(0.1, 1e10, 1101)
S_I = 1e-26


def white_current_density(psd=S_I):
    """Column current density of a white current, in A/sqrt(Hz)."""
    return np.full_like(FREQUENCY, np.sqrt(psd))


def write_raw(path, frequency, density):
    lines = ["Title: * noise of the read state", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tinoise_spectrum\tvoltage-density",
             "\t2\tonoise_spectrum\tvoltage-density", "Values:"]
    for index, (f, value) in enumerate(zip(frequency, density)):
        lines += [f" {index}\t{f:.15e}", f"\t{value:.15e}", f"\t{value:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def write_inputs(folder, density=None, scalars=SCALARS):
    density = white_current_density() if density is None else density
    write_raw(folder / "noise.raw", FREQUENCY, density)
    (folder / "noise.txt").write_text("".join(f"{name} = {value!r}\n"
                                              for name, value in scalars.items()))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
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


def test_white_current_through_the_column_density():
    figures = noise.estimate(FREQUENCY, white_current_density(), SCALARS)
    assert figures["noise_read_e"] == pytest.approx(math.sqrt(S_I * 1e-6) / 20 / Q, rel=1e-3)


def test_reset_term_is_kt_c():
    figures = noise.estimate(FREQUENCY, white_current_density(), SCALARS)
    assert figures["noise_reset_e"] == pytest.approx(math.sqrt(2 * KT_300 * 13e-12) / 20 / Q,
                                                     rel=1e-9)
    assert figures["noise_reset_e"] == pytest.approx(102.44, abs=0.01)


def test_sink_sample_term_and_sums():
    figures = noise.estimate(FREQUENCY, white_current_density(), SCALARS)
    sink = math.sqrt(2 * KT_300 / 5e-12) * 10e-6 * 1e-6 / 20 / Q
    assert figures["noise_sink_sample_e"] == pytest.approx(sink, rel=1e-9)
    assert figures["input_noise_e"] == pytest.approx(
        math.hypot(figures["noise_read_e"], figures["noise_reset_e"]), rel=1e-9)
    assert figures["array_noise_e"] == pytest.approx(
        math.hypot(figures["input_noise_e"], sink), rel=1e-9)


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
    expected = noise.estimate(FREQUENCY, white_current_density(), SCALARS)
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-3)


def test_script_fails_on_missing_files(tmp_path):
    assert run(tmp_path).returncode != 0
    write_inputs(tmp_path)
    (tmp_path / "noise.raw").unlink()
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "negative"])
def test_script_fails_on_bad_scalars(tmp_path, damage):
    scalars = dict(SCALARS)
    if damage == "missing":
        del scalars["c_col"]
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
