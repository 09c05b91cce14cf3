# ============================================================================
# test_measure.py: waveform measurements against known answers
# ============================================================================
import filecmp
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spot import measure
from spot.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
C_F = 320e-15


def columns(name):
    """{column: values} of a case file of comma-separated columns."""
    lines = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    values = np.array([[float(item) for item in line.split(",")] for line in lines[1:]])
    return {column: values[:, k] for k, column in enumerate(names)}


def integrator(current):
    """320 nA into C_F for 1 us from 2 us, either sign, on an uneven grid
    from 0 to 6 us."""
    ramp = columns("ramp.csv")
    return ramp["time_s"], ramp["rising_v" if current > 0 else "falling_v"]


# ============================================================================
# Integrator ramp and charge gain
# ============================================================================

def test_ramp_slope_is_current_over_capacitance():
    time, out = integrator(320e-9)
    assert measure.ramp_slope(time, out, 2.2e-6, 2.8e-6) == pytest.approx(1e6, rel=1e-9)


def test_ramp_step_and_charge_gain():
    time, out = integrator(320e-9)
    step = measure.value_at(time, out, 4e-6) - measure.value_at(time, out, 1e-6)
    assert step == pytest.approx(1.0, rel=1e-9)
    assert measure.charge_gain(C_F, step, 16e-15) == pytest.approx(20.0, rel=1e-9)
    assert measure.charge_gain(C_F, step, measure.electrons(1e5)) == pytest.approx(19.97, abs=0.01)


def test_ramp_of_opposite_current_is_negative():
    time, out = integrator(-320e-9)
    assert measure.ramp_slope(time, out, 2.2e-6, 2.8e-6) == pytest.approx(-1e6, rel=1e-9)
    step = measure.value_at(time, out, 4e-6) - measure.value_at(time, out, 1e-6)
    assert measure.charge_gain(C_F, step, 16e-15) == pytest.approx(-20.0, rel=1e-9)


def test_ramp_window_needs_samples():
    time, out = integrator(320e-9)
    with pytest.raises(MeasureError):
        measure.ramp_slope(time, out, 2.5e-6, 2.5e-6 + 1e-12)
    with pytest.raises(MeasureError):
        measure.charge_gain(C_F, 1.0, 0.0)


def test_value_outside_waveform():
    time, out = integrator(320e-9)
    with pytest.raises(MeasureError):
        measure.value_at(time, out, 7e-6)
    with pytest.raises(MeasureError):
        measure.value_at(time, np.where(time > 3e-6, np.nan, out), 1e-6)


# ============================================================================
# Crossings
# ============================================================================

def pulse():
    case = columns("pulse.csv")
    return case["time_s"], case["level_v"]


def test_crossing_edges():
    time, level = pulse()
    rise = measure.crossings(time, level, 1.65, "rise")
    fall = measure.crossings(time, level, 1.65, "fall")
    assert rise == pytest.approx([1.5e-6], rel=1e-9)
    assert fall == pytest.approx([5.25e-6], rel=1e-9)
    assert [direction for _, direction in measure.crossing_edges(time, level, 1.65)] == [1, -1]
    assert measure.first_crossing(time, level, 1.65, "fall", after=2e-6) == pytest.approx(5.25e-6)


def test_crossing_refuses_unknown_edge_and_none_found():
    time, level = pulse()
    with pytest.raises(MeasureError):
        measure.crossings(time, level, 1.65, "up")
    with pytest.raises(MeasureError):
        measure.first_crossing(time, level, 4.0, "rise")


# ============================================================================
# Double sampling
# ============================================================================

def test_double_sampled_sign_and_swap():
    case = columns("double_sampled.csv")
    time, outr, outs = case["time_s"], case["outr_v"], case["outs_v"]
    assert measure.double_sampled(time, outs=outs, outr=outr, at=9e-6) == pytest.approx(1.0)
    assert measure.double_sampled(time, outs=outr, outr=outs, at=9e-6) == pytest.approx(-1.0)
    with pytest.raises(TypeError):
        measure.double_sampled(time, outs, outr, 9e-6)


def test_double_sampled_reads_order():
    case = columns("reads.csv")
    time, out = case["time_s"], case["out_v"]
    assert measure.double_sampled_reads(time, out, t_reset=3.5e-6, t_signal=8.5e-6) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.double_sampled_reads(time, out, t_reset=8.5e-6, t_signal=3.5e-6)


# ============================================================================
# Linear swing
# ============================================================================

def compressed(x, low_end, low_curvature, high_end, high_curvature):
    """Unit gain between the ends, a quadratic change of gain outside."""
    below = np.clip(low_end - x, 0, None)
    above = np.clip(x - high_end, 0, None)
    return x - low_curvature * below ** 2 - high_curvature * above ** 2


@pytest.mark.parametrize("curvatures", [(0.025, 0.05), (0.05, 0.025)])
@pytest.mark.parametrize("falling", [False, True])
def test_linear_swing_ends(curvatures, falling):
    low_curvature, high_curvature = curvatures
    x = np.linspace(0, 3, 3001)
    y = compressed(x, 0.6, low_curvature, 2.0, high_curvature)
    expected_low = 0.6 - 0.01 / (2 * low_curvature)
    expected_high = 2.0 + 0.01 / (2 * high_curvature)
    expected = (compressed(expected_low, 0.6, low_curvature, 2.0, high_curvature),
                compressed(expected_high, 0.6, low_curvature, 2.0, high_curvature))
    if falling:
        x = 3 - x[::-1]
        y = y[::-1]
    swing = measure.linear_swing(x, y)
    assert swing.gain_mid == pytest.approx(-1.0 if falling else 1.0, rel=1e-6)
    assert swing.low == pytest.approx(expected[0], abs=0.01)
    assert swing.high == pytest.approx(expected[1], abs=0.01)


def test_linear_swing_of_twice_the_gain():
    x = np.linspace(0, 3, 3001)
    swing = measure.linear_swing(x, 2 * compressed(x, 0.6, 0.025, 2.0, 0.05))
    assert swing.gain_mid == pytest.approx(2.0, rel=1e-6)
    assert swing.high == pytest.approx(2 * compressed(2.1, 0.6, 0.025, 2.0, 0.05), abs=0.02)


# ============================================================================
# Integral nonlinearity
# ============================================================================

# Residuals orthogonal to 1 and x, so the best-fit line stays y = 2x + 0.6.
X = np.arange(6.0)
BUMPS = np.array([[1, -2, 1, 0, 0, 0], [0, 0, 0, -1, 2, -1]], dtype=float)


@pytest.mark.parametrize("sizes, worst", [((0.01, 0.015), 4), ((0.015, 0.01), 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_inl_worst_point(sizes, worst, sign):
    residual = sign * (sizes[0] * BUMPS[0] + sizes[1] * BUMPS[1])
    result = measure.inl_percent(X, 2 * X + 0.6 + residual)
    assert result.slope == pytest.approx(2.0)
    assert result.offset == pytest.approx(0.6)
    assert result.percent == pytest.approx(0.3, rel=1e-9)
    assert result.worst_index == worst

    backwards = measure.inl_percent(X[::-1], (2 * X + 0.6 + residual)[::-1])
    assert backwards.percent == pytest.approx(0.3, rel=1e-9)


def test_inl_full_scale_and_refusals():
    y = 2 * X + 0.6 + 0.01 * BUMPS[0]
    assert measure.inl_percent(X, y, full_scale=5.0).percent == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.inl_percent(X[:2], y[:2])


# ============================================================================
# Settling
# ============================================================================

def test_settling_of_exponential():
    time = np.linspace(0, 2e-6, 20001)
    out = 1.0 + 0.01 * np.exp(-time / 100e-9)
    settle = measure.settling_time(time, out, start=0.0, band=1e-3, final=1.0)
    assert settle == pytest.approx(100e-9 * np.log(10), rel=1e-3)


@pytest.mark.parametrize("bumps", [((0.5e-6, 2e-3), (1.0e-6, -1.5e-3)),
                                   ((0.5e-6, -1.5e-3), (1.0e-6, 2e-3))])
def test_settling_takes_last_excursion(bumps):
    time = np.linspace(0, 2e-6, 2001)
    out = np.full_like(time, 1.0)
    for centre, height in bumps:
        out += height * np.clip(1 - np.abs(time - centre) / 50e-9, 0, None)
    settle = measure.settling_time(time, out, start=0.2e-6, band=1e-3, final=1.0)
    last_centre, last_height = bumps[1]
    leave = last_centre + 50e-9 * (1 - 1e-3 / abs(last_height))
    assert settle == pytest.approx(leave - 0.2e-6, abs=2e-9)


def test_settling_never_reached():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(time, np.sin(2e7 * time), start=0.0, band=1e-3, final=0.0)


# ---------------------------------------------------------------- ngspice log figures

def test_log_figures_keep_only_number_lines():
    text = (CASES / "figures.log").read_text()
    assert measure.log_figures(text) == {"charge_gain": pytest.approx(19.9191),
                                         "gain_error_pct": pytest.approx(0.0077)}


def test_log_figures_garbled_number_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.log_figures((CASES / "figures_garbled.log").read_text())


# ============================================================================
# Case files
# ============================================================================

def test_case_files_are_the_generator_output(tmp_path):
    result = subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.iterdir() if path.is_file() and path.name != "make_cases.py")
    assert written == committed
    match, mismatch, errors = filecmp.cmpfiles(tmp_path, CASES, written, shallow=False)
    assert mismatch == [] and errors == []
