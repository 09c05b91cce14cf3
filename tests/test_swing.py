# ============================================================================
# test_swing.py: linear swing and margin of the swing bench
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from spot import swing
from spot.raw import read_plot

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.3e-6
STEPS = 15
LEVELS = {"reset7_v": 0.9, "signal7_v": 2.0, "reset15_v": 0.7,
          "step_start": 1e-6, "step_period": PERIOD, "steps": STEPS}


def clipped(linear, low, high, soft=0.004):
    """linear between low and high, bending smoothly into saturation outside."""
    upper = linear - soft * np.log1p(np.exp((linear - high) / soft))
    return low + soft * np.log1p(np.exp((upper - low) / soft))


def staircase(time, low, high):
    """A node that climbs 0.2 V in each step from 0.1 V, held between steps."""
    count = np.clip(np.floor((time - LEVELS["step_start"]) / PERIOD + 0.5), 0, STEPS)
    return clipped(0.1 + 0.2 * count, low, high)


def waveforms(time, ranges):
    return {node: staircase(time, *ranges[node]) for node in swing.NODES}


TIME = np.linspace(0, 1e-6 + (STEPS + 1) * PERIOD, 20001)


def test_staircase_swing_finds_the_bends():
    levels = clipped(0.1 + 0.2 * np.arange(STEPS + 1), 0.45, 2.5)
    found = swing.staircase_swing(levels)
    # levels are 0.2 V apart; the step that reaches the bend at 2.5 V is short
    # by the bend's own rounding, so the ends are the last levels fully inside
    assert found.low == pytest.approx(0.5, abs=1e-3)
    assert found.high == pytest.approx(2.3, abs=1e-3)
    assert found.gain_mid == pytest.approx(0.2, rel=1e-6)


def test_margin_is_the_tighter_end_of_the_tighter_node():
    ranges = {"out": (0.25, 2.9), "outr": (0.45, 2.6), "outs": (0.35, 2.35)}
    margin, swings = swing.margins(TIME, waveforms(TIME, ranges), LEVELS)
    assert swings["outr"].low == pytest.approx(0.5, abs=1e-3)
    assert swings["outs"].high == pytest.approx(2.3, abs=0.02)
    assert margin == pytest.approx(min(0.7 - 0.5, 2.3 - 2.0), abs=0.02)


def test_level_order_does_not_matter():
    ranges = {"out": (0.25, 2.9), "outr": (0.45, 2.6), "outs": (0.35, 2.35)}
    swapped = dict(LEVELS, reset7_v=LEVELS["reset15_v"], reset15_v=LEVELS["reset7_v"],
                   signal7_v=2.0)
    first = swing.margins(TIME, waveforms(TIME, ranges), LEVELS)[0]
    second = swing.margins(TIME, waveforms(TIME, ranges), swapped)[0]
    assert first == pytest.approx(second, rel=1e-12)


def test_needed_range_outside_the_swing_gives_a_negative_margin():
    ranges = {"out": (0.25, 2.9), "outr": (0.45, 1.8), "outs": (0.35, 2.6)}
    margin = swing.margins(TIME, waveforms(TIME, ranges), LEVELS)[0]
    assert margin == pytest.approx(1.7 - 2.0, abs=0.02)


def test_staircase_past_the_run_fails():
    short = TIME[TIME < 10e-6]
    ranges = {"out": (0.25, 2.9), "outr": (0.45, 2.6), "outs": (0.35, 2.35)}
    with pytest.raises(swing.SwingError):
        swing.margins(short, waveforms(short, ranges), LEVELS)


def test_missing_level_fails():
    with pytest.raises(swing.SwingError):
        swing.read_levels(CASES / "swing_levels_missing.txt")


def test_garbled_level_fails():
    with pytest.raises(swing.SwingError):
        swing.read_levels(CASES / "swing_levels_garbled.txt")


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main() == 1


# ============================================================================
# Truncation tolerance set at a stop
# ============================================================================
# The swing deck changes trtol at stops, which works only while ngspice applies
# an option given at a stop when the run resumes.
def points_after_stop(folder, case):
    folder.mkdir()
    shutil.copy(CASES / case, folder / "stop.sp")
    result = subprocess.run(["ngspice", "-b", "stop.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    time = np.asarray(read_plot(folder / "stop.raw").scale, dtype=float)
    assert time[-1] == pytest.approx(4e-6)
    return int(np.count_nonzero(time > 2e-6))


def test_option_given_at_a_stop_applies_on_resume(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    tight = points_after_stop(tmp_path / "tight", "stop_tight.sp")
    loose = points_after_stop(tmp_path / "loose", "stop_loose.sp")
    assert loose < tight / 2
    assert loose >= 20
