# ============================================================================
# swing.py: room left inside the linear swing, for the swing bench
# ============================================================================
"""Reads $SIGNOFF_DIR/swing.txt (`name = value` lines: reset7_v, signal7_v and
reset15_v, the integrator output at the end of the code-7 reset read, the
code-7 full-scale signal read and the code-15 reset read; step_start,
step_period and steps of a staircase of equal charges into the column) and
swing.raw (the transient with out, outr and outs). Each node is read settled
before the first step and at the end of every step. Its linear swing is the
range over which the step in volts, that is the incremental gain, stays within
1% of its mid-range value. `margin_v` is the least room that the needed range
leaves at either end, over OUT, OUTR and OUTS."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from spot.measure import MeasureError, Swing, read_values, value_at
from spot.raw import RawError, read_plot

LEVELS = ("reset7_v", "signal7_v", "reset15_v")
NODES = ("out", "outr", "outs")


class SwingError(ValueError):
    """An input that is missing or garbled."""


def read_levels(path):
    try:
        values = read_values(path)
    except MeasureError as error:
        raise SwingError(str(error)) from None
    missing = [name for name in (*LEVELS, "step_start", "step_period", "steps") if name not in values]
    if missing:
        raise SwingError(f"{path}: missing {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise SwingError(f"{path}: a value is not a number")
    if values["steps"] < 5 or values["steps"] != int(values["steps"]) or values["step_period"] <= 0:
        raise SwingError(f"{path}: the staircase needs at least 5 whole steps of positive length")
    return values


def staircase_swing(levels, tolerance=0.01):
    """Linear swing from the settled levels of a staircase of equal steps."""
    levels = np.asarray(levels, dtype=float)
    steps = np.diff(levels)
    middle = int(np.argmin(np.abs(0.5 * (levels[:-1] + levels[1:])
                                  - 0.5 * (levels.min() + levels.max()))))
    if steps[middle] == 0:
        raise SwingError("no gain at mid-range")
    inside = np.abs(steps / steps[middle] - 1) <= tolerance
    first = last = middle
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < steps.size - 1 and inside[last + 1]:
        last += 1
    ends = sorted((levels[first], levels[last + 1]))
    return Swing(float(ends[0]), float(ends[1]), float(steps[middle]))


def settled_levels(time, waveform, levels):
    """The node before the first step and at the end of each step, 20 ns early."""
    times = [levels["step_start"] - 20e-9]
    times += [levels["step_start"] + (k + 1) * levels["step_period"] - 20e-9
              for k in range(int(levels["steps"]))]
    if times[-1] > time[-1] or times[0] < time[0]:
        raise SwingError("the staircase runs past the end of the transient")
    return [value_at(time, waveform, at) for at in times]


def margins(time, waveforms, levels):
    """(margin, {node: Swing}) with the needed range taken from the levels."""
    needed_low = min(levels[name] for name in LEVELS)
    needed_high = max(levels[name] for name in LEVELS)
    swings = {node: staircase_swing(settled_levels(time, waveform, levels))
              for node, waveform in waveforms.items()}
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
