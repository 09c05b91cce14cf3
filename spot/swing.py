# ============================================================================
# swing.py: room left inside the linear swing, for the swing bench
# ============================================================================
"""Reads $SIGNOFF_DIR/swing.txt (`name = value` lines: reset7_v, signal7_v and
reset15_v, the integrator output at the end of the code-7 reset read, the
code-7 full-scale signal read and the code-15 reset read; ramp_start and
ramp_stop in seconds) and swing.raw (the transient with out, outr and outs).
Over the ramp it finds each node's linear swing, where the incremental gain
stays within 1% of its mid-range value, and prints `margin_v`: the least room
that the needed range leaves at either end, over OUT, OUTR and OUTS."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from spot.measure import MeasureError, linear_swing
from spot.raw import RawError, read_plot

LEVELS = ("reset7_v", "signal7_v", "reset15_v")
NODES = ("out", "outr", "outs")


class SwingError(ValueError):
    """An input that is missing or garbled."""


def read_levels(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SwingError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in lines:
        if "=" in line:
            name, text = (part.strip() for part in line.split("=", 1))
            try:
                values[name] = float(text)
            except ValueError:
                raise SwingError(f"{path}: garbled value in '{line.strip()}'") from None
    missing = [name for name in (*LEVELS, "ramp_start", "ramp_stop") if name not in values]
    if missing:
        raise SwingError(f"{path}: missing {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise SwingError(f"{path}: a value is not a number")
    return values


def margins(time, waveforms, levels):
    """(margin, {node: Swing}) with the needed range taken from the levels."""
    needed_low = min(levels[name] for name in LEVELS)
    needed_high = max(levels[name] for name in LEVELS)
    window = (time >= levels["ramp_start"]) & (time <= levels["ramp_stop"])
    if window.sum() < 20:
        raise SwingError("the ramp window holds too few points")
    # The fit window is 15 grid points, and a knee shows up half a window early,
    # so a fine grid keeps that error near 10 mV.
    swings = {node: linear_swing(time[window], waveforms[node][window], points=2001)
              for node in waveforms}
    margin = min(min(needed_low - swing.low, swing.high - needed_high) for swing in swings.values())
    return margin, swings


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SwingError("SIGNOFF_DIR is not set")
        levels = read_levels(Path(folder) / "swing.txt")
        plot = read_plot(Path(folder) / "swing.raw", "transient")
        time = np.asarray(plot.scale, dtype=float)
        waveforms = {node: np.asarray(plot[node], dtype=float).real for node in NODES}
        margin, swings = margins(time, waveforms, levels)
    except (SwingError, RawError, MeasureError) as error:
        print(f"spot.swing: {error}", file=sys.stderr)
        return 1
    for node, swing in swings.items():
        print(f"{node}_swing_low_v = {swing.low:.4f}")
        print(f"{node}_swing_high_v = {swing.high:.4f}")
    print(f"needed_low_v = {min(levels[name] for name in LEVELS):.4f}")
    print(f"needed_high_v = {max(levels[name] for name in LEVELS):.4f}")
    print(f"margin_v = {margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
