# ============================================================================
# servo_noise.py: row-correlated VRST noise of the servo bench
# ============================================================================
"""Reads servo_noise.raw from $SIGNOFF_DIR, the .noise of VRST on its line,
and prints vrst_row_noise_e: the held sink gate's difference one frame apart,
with VRST shared into the gate once a row, referred to the input."""
import os
import sys
from pathlib import Path

import numpy as np

from spot.noise import NoiseError, shared_gate_variance
from spot.raw import RawError, read_plot

SHARE = 0.015
T_ROW = 33.3e-6
T_FRAME = 33.3e-3
ELECTRONS_PER_UV = 7.5


def row_noise_electrons(path):
    try:
        plot = read_plot(path, "noise spectral")
        frequency = np.asarray(plot["frequency"], dtype=float)
        density = np.abs(np.asarray(plot["onoise_spectrum"])) ** 2
    except RawError as error:
        raise NoiseError(str(error)) from None
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError(f"{path}: onoise_spectrum is not positive and finite")
    variance = shared_gate_variance(frequency, density, SHARE, T_ROW, T_FRAME)
    return np.sqrt(variance) * 1e6 * ELECTRONS_PER_UV


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise NoiseError("SIGNOFF_DIR is not set")
        electrons = row_noise_electrons(Path(folder) / "servo_noise.raw")
    except NoiseError as error:
        print(f"spot.servo_noise: {error}", file=sys.stderr)
        return 1
    print(f"vrst_row_noise_e = {electrons:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
