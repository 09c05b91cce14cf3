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

from spot.noise import NoiseError, read_output_density, shared_gate_variance

SHARE = 0.015
T_ROW = 33.3e-6
T_FRAME = 33.3e-3
ELECTRONS_PER_UV = 7.5


def row_noise_electrons(path):
    density = read_output_density(path)
    variance = shared_gate_variance(density.frequency, density.density ** 2, SHARE, T_ROW, T_FRAME)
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
