# ============================================================================
# test_swing.py: linear swing and margin of the swing bench
# ============================================================================
import numpy as np
import pytest

from spot import swing

LEVELS = {"reset7_v": 0.9, "signal7_v": 2.0, "reset15_v": 0.7,
          "ramp_start": 0.0, "ramp_stop": 10e-6}


def clipped_ramp(time, low, high):
    """A 0.3 V/us ramp from 0.1 V that runs linearly between low and high and
    bends smoothly into saturation outside them."""
    linear = 0.1 + 0.3e6 * time
    soft = 0.004
    upper = linear - soft * np.log1p(np.exp((linear - high) / soft))
    return low + soft * np.log1p(np.exp((upper - low) / soft))


def waveforms(time, ranges):
    return {node: clipped_ramp(time, *ranges[node]) for node in swing.NODES}


def test_margin_is_the_tighter_end_of_the_tighter_node():
    time = np.linspace(0, 10e-6, 4001)
    ranges = {"out": (0.35, 2.6), "outr": (0.45, 2.5), "outs": (0.4, 2.3)}
    margin, swings = swing.margins(time, waveforms(time, ranges), LEVELS)
    for node, (low, high) in ranges.items():
        assert swings[node].low == pytest.approx(low, abs=0.03)
        assert swings[node].high == pytest.approx(high, abs=0.03)
    # OUTS tops out near 2.3 V against 2.0 V needed; OUTR starts near 0.45 V
    # against 0.7 V needed, so the top of OUTS binds at about 0.3 V
    assert margin == pytest.approx(min(0.7 - 0.45, 2.3 - 2.0), abs=0.03)


def test_level_order_does_not_matter():
    time = np.linspace(0, 10e-6, 4001)
    ranges = {"out": (0.35, 2.6), "outr": (0.45, 2.5), "outs": (0.4, 2.3)}
    swapped = dict(LEVELS, reset7_v=LEVELS["reset15_v"], reset15_v=LEVELS["reset7_v"])
    first = swing.margins(time, waveforms(time, ranges), LEVELS)[0]
    second = swing.margins(time, waveforms(time, ranges), swapped)[0]
    assert first == pytest.approx(second, rel=1e-12)


def test_needed_range_outside_the_swing_gives_a_negative_margin():
    time = np.linspace(0, 10e-6, 4001)
    ranges = {"out": (0.35, 2.6), "outr": (0.45, 1.8), "outs": (0.4, 2.3)}
    margin = swing.margins(time, waveforms(time, ranges), LEVELS)[0]
    assert margin == pytest.approx(1.8 - 2.0, abs=0.03)


def test_missing_level_fails(tmp_path):
    (tmp_path / "swing.txt").write_text("reset7_v = 0.9\nsignal7_v = 2.0\n")
    with pytest.raises(swing.SwingError):
        swing.read_levels(tmp_path / "swing.txt")


def test_garbled_level_fails(tmp_path):
    text = "".join(f"{name} = {value}\n" for name, value in LEVELS.items())
    (tmp_path / "swing.txt").write_text(text.replace("signal7_v = 2.0", "signal7_v = 2.0.1"))
    with pytest.raises(swing.SwingError):
        swing.read_levels(tmp_path / "swing.txt")


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main() == 1
