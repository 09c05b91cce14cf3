# ============================================================================
# noise.py: input-referred noise of the channel from .noise
# ============================================================================
"""Inputs in $SIGNOFF_DIR: noise.raw holds the noise1 plot of a .noise run in the
read state, whose input source is a current source at the column, so that
inoise_spectrum is the column current density in A/sqrt(Hz), over a frequency grid
from at most 1/t_frame to at least 10/t_s. noise.txt holds `name = value` lines,
plain numbers in SI units, for t_s, t_frame, charge_gain, c_col, temp_c,
c_sink_hold and sink_gm. The figures are an estimate from .noise, printed as
`name = value`.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from spot.raw import RawError, read_plot

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
SCALARS = ("t_s", "t_frame", "charge_gain", "c_col", "temp_c", "c_sink_hold", "sink_gm")

# Fine grids resolve the sin^2 terms up to these many periods, then take their mean.
PERIODS_RESOLVED = 200
POINTS_PER_PERIOD = 40


class NoiseError(ValueError):
    """An input that is missing or garbled, or a figure that is not a number."""


# ============================================================================
# Inputs
# ============================================================================

def read_scalars(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in lines:
        if "=" not in line:
            continue
        name, text = (part.strip() for part in line.split("=", 1))
        try:
            values[name.lower()] = float(text.split()[0])
        except (ValueError, IndexError):
            raise NoiseError(f"{path}: garbled value in '{line.strip()}'") from None
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    for name in SCALARS:
        if not math.isfinite(values[name]) or (name != "temp_c" and values[name] <= 0):
            raise NoiseError(f"{path}: {name} = {values[name]} is not a positive number")
    return values


def read_spectrum(path):
    try:
        plot = read_plot(path, "noise spectral")
        frequency = np.asarray(plot["frequency"], dtype=float)
        density = np.abs(np.asarray(plot["inoise_spectrum"]))
    except RawError as error:
        raise NoiseError(str(error)) from None
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency grid is not positive and increasing")
    if not np.all(np.isfinite(density)):
        raise NoiseError(f"{path}: inoise_spectrum holds non-finite values")
    return frequency, density


# ============================================================================
# Terms
# ============================================================================

def _loglog(frequency, values, grid):
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, floor))))


def read_charge_variance(frequency, current_psd, t_s, t_frame, double_sampling=True):
    """Charge variance of a read (C^2) from a one-sided current density S_i
    (A^2/Hz): the integral of S_i*|W|^2 with |W|^2 = (sin(pi f T_S)/(pi f))^2,
    times 4 sin^2(pi f T_frame) for two windows one frame apart.

    The frame term is resolved up to PERIODS_RESOLVED/T_frame and the window term
    up to PERIODS_RESOLVED/T_S, and each is replaced by its mean above."""
    # Below the first frequency the double-sampled window passes almost nothing, so
    # that part is left out rather than extrapolated.
    f_low, f_high = frequency[0], frequency[-1]
    if f_low > 1 / t_frame or f_high < 10 / t_s:
        raise NoiseError(f"spectrum {f_low:g} .. {f_high:g} Hz must span "
                         f"{1 / t_frame:g} .. {10 / t_s:g} Hz")

    edge_frame = min(f_high, PERIODS_RESOLVED / t_frame)
    edge_window = min(f_high, max(edge_frame, PERIODS_RESOLVED / t_s))
    pieces = [
        (np.linspace(f_low, edge_frame, PERIODS_RESOLVED * POINTS_PER_PERIOD + 1), True, True),
        (np.linspace(edge_frame, edge_window, PERIODS_RESOLVED * POINTS_PER_PERIOD + 1), False, True),
        (np.geomspace(edge_window, f_high, 2001), False, False),
    ]
    total = 0.0
    for grid, frame_exact, window_exact in pieces:
        if grid[-1] <= grid[0]:
            continue
        window = np.sin(np.pi * grid * t_s) ** 2 if window_exact else 0.5
        if not double_sampling:
            frame = 1.0
        elif frame_exact:
            frame = 4 * np.sin(np.pi * grid * t_frame) ** 2
        else:
            frame = 2.0
        integrand = _loglog(frequency, current_psd, grid) * window / (np.pi * grid) ** 2 * frame
        total += np.trapezoid(integrand, grid)
    return total


def reset_charge_variance(c_col, temp_c, resets=2):
    """Column reset noise frozen when IRST opens, k*T*C_COL per reset."""
    return resets * BOLTZMANN * (temp_c + 273.15) * c_col


def sink_charge_variance(c_hold, sink_gm, t_s, temp_c, samples=2):
    """Sink gate sampled on its hold, k*T/C_hold, integrated as gm*T_S."""
    return samples * (sink_gm * t_s) ** 2 * BOLTZMANN * (temp_c + 273.15) / c_hold


def to_electrons(charge_variance, charge_gain):
    return math.sqrt(charge_variance) / charge_gain / ELECTRON


def estimate(frequency, current_density, scalars):
    """Input-referred figures in electrons rms, from the column current density."""
    current_psd = current_density ** 2
    read = read_charge_variance(frequency, current_psd, scalars["t_s"], scalars["t_frame"])
    reset = reset_charge_variance(scalars["c_col"], scalars["temp_c"])
    sink = sink_charge_variance(scalars["c_sink_hold"], scalars["sink_gm"],
                                scalars["t_s"], scalars["temp_c"])
    gain = scalars["charge_gain"]
    figures = {
        "input_noise_e": to_electrons(read + reset, gain),
        "array_noise_e": to_electrons(read + reset + sink, gain),
        "noise_read_e": to_electrons(read, gain),
        "noise_reset_e": to_electrons(reset, gain),
        "noise_sink_sample_e": to_electrons(sink, gain),
    }
    for name, value in figures.items():
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{name} = {value}")
    return figures


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise NoiseError("SIGNOFF_DIR is not set")
        scalars = read_scalars(Path(folder) / "noise.txt")
        frequency, density = read_spectrum(Path(folder) / "noise.raw")
        figures = estimate(frequency, density, scalars)
    except NoiseError as error:
        print(f"spot.noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
