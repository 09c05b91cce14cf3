# ============================================================================
# test_servo_noise.py: row noise of the servo bench
# ============================================================================
import math

import numpy as np
import pytest

from spot import servo_noise
from spot.noise import NoiseError

FREQUENCY = np.geomspace(0.1, 1e9, 901)


def write_raw(path, density):
    lines = ["Title: * servo noise", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", "No. Variables: 2", f"No. Points: {len(FREQUENCY)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tonoise_spectrum\tvoltage-density", "Values:"]
    for index, (f, value) in enumerate(zip(FREQUENCY, density)):
        lines += [f" {index}\t{f:.15e}", f"\t{value:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def lorentzian(total, corner):
    return np.sqrt(total * 2 / (np.pi * corner) / (1 + (FREQUENCY / corner) ** 2))


def test_wide_noise_is_averaged_by_the_share(tmp_path):
    # Samples of a 10 MHz noise are independent from row to row: two held
    # gates a frame apart keep 2a/(2 - a) of its variance.
    total = (10e-6) ** 2
    write_raw(tmp_path / "servo_noise.raw", lorentzian(total, 1e7))
    share = servo_noise.SHARE
    expected = math.sqrt(2 * total * share / (2 - share)) * 1e6 * servo_noise.ELECTRONS_PER_UV
    assert servo_noise.row_noise_electrons(tmp_path / "servo_noise.raw") == pytest.approx(expected, rel=2e-2)


def test_twice_the_density_gives_twice_the_electrons(tmp_path):
    write_raw(tmp_path / "one.raw", lorentzian(1e-10, 1e3))
    write_raw(tmp_path / "two.raw", 2 * lorentzian(1e-10, 1e3))
    one = servo_noise.row_noise_electrons(tmp_path / "one.raw")
    assert servo_noise.row_noise_electrons(tmp_path / "two.raw") == pytest.approx(2 * one, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan"])
def test_bad_input_fails(tmp_path, damage):
    path = tmp_path / "servo_noise.raw"
    if damage != "missing":
        density = lorentzian(1e-10, 1e3)
        if damage == "nan":
            density[100] = np.nan
        write_raw(path, density)
        if damage == "garbled":
            path.write_text(path.read_text().replace("No. Points: 901", "No. Points: 902"))
    with pytest.raises(NoiseError):
        servo_noise.row_noise_electrons(path)
