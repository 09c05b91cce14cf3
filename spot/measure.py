# ============================================================================
# measure.py: waveform measurements for the channel benches
# ============================================================================
"""Measurements on simulated waveforms. Every function raises MeasureError
rather than return a figure from data that cannot give one."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import savgol_filter

ELECTRON = 1.602176634e-19


class MeasureError(ValueError):
    """A measurement that the waveform cannot give."""


def _waveform(t, y, minimum=2):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError(f"scale and vector differ in shape ({t.shape}, {y.shape})")
    if t.size < minimum:
        raise MeasureError(f"{t.size} points, at least {minimum} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("scale is not monotonic")
    return t, y


# ============================================================================
# Samples and crossings
# ============================================================================

def value_at(t, y, at):
    """y at time at (scalar or array), interpolated linearly."""
    t, y = _waveform(t, y)
    at = np.asarray(at, dtype=float)
    if np.any(at < t[0]) or np.any(at > t[-1]):
        raise MeasureError(f"sample time outside {t[0]:g} .. {t[-1]:g} s")
    value = np.interp(at, t, y)
    return float(value) if value.ndim == 0 else value


def crossing_edges(t, y, level):
    """Every crossing of level as (time, +1 rising or -1 falling), in time order."""
    t, y = _waveform(t, y)
    above = y > level
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
        time = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        edges.append((time, 1 if y1 > y0 else -1))
    return edges


def crossings(t, y, level, edge="both"):
    """Times at which y crosses level, rising, falling or both."""
    wanted = {"rise": (1,), "fall": (-1,), "both": (1, -1)}
    if edge not in wanted:
        raise MeasureError(f"edge must be rise, fall or both, not '{edge}'")
    return np.array([time for time, direction in crossing_edges(t, y, level)
                     if direction in wanted[edge]])


def first_crossing(t, y, level, edge, after=None):
    times = crossings(t, y, level, edge)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g}")
    return float(times[0])


# ============================================================================
# Ramps and swing
# ============================================================================

def ramp_slope(t, y, start, stop):
    """Slope of y by a least-squares line through the samples in start .. stop."""
    t, y = _waveform(t, y)
    if stop <= start:
        raise MeasureError("window stop must follow its start")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in the fit window")
    slope, _ = np.polyfit(t[inside], y[inside], 1)
    return float(slope)


def incremental_gain(x, y, points=401, window=15):
    """dy/dx along a ramp, on a uniform grid of points, by a local quadratic fit."""
    x, y = _waveform(x, y, minimum=window)
    if x[-1] <= x[0]:
        raise MeasureError("ramp has no extent")
    grid = np.linspace(x[0], x[-1], points)
    values = np.interp(grid, x, y)
    gain = savgol_filter(values, window, 2, deriv=1, delta=grid[1] - grid[0])
    return grid, values, gain


@dataclass(frozen=True)
class Swing:
    low: float
    high: float
    gain_mid: float


def linear_swing(x, y, tolerance=0.01, points=401, window=15):
    """Output range around mid-range over which the incremental gain stays within
    tolerance of its value at mid-range."""
    grid, values, gain = incremental_gain(x, y, points, window)
    middle = int(np.argmin(np.abs(values - 0.5 * (values.min() + values.max()))))
    gain_mid = gain[middle]
    if gain_mid == 0:
        raise MeasureError("no gain at mid-range")
    inside = np.abs(gain / gain_mid - 1) <= tolerance

    first = middle
    while first > 0 and inside[first - 1]:
        first -= 1
    last = middle
    while last < points - 1 and inside[last + 1]:
        last += 1
    ends = sorted((values[first], values[last]))
    return Swing(float(ends[0]), float(ends[1]), float(gain_mid))


# ============================================================================
# Double sampling and charge gain
# ============================================================================

def double_sampled(t, *, outs, outr, at):
    """V(OUTS) - V(OUTR) at the sample times at, with both holds already open."""
    return value_at(t, np.asarray(outs, dtype=float) - np.asarray(outr, dtype=float), at)


def double_sampled_reads(t, out, *, t_reset, t_signal):
    """out(t_signal) - out(t_reset), for the integrator output at the two hold edges."""
    if t_signal <= t_reset:
        raise MeasureError("the signal read must follow the reset read")
    return value_at(t, out, t_signal) - value_at(t, out, t_reset)


def charge_gain(c_f, output_step, input_charge):
    """Output charge on C_F over input charge."""
    if c_f <= 0:
        raise MeasureError("C_F must be positive")
    if input_charge == 0:
        raise MeasureError("no input charge")
    return c_f * output_step / input_charge


def electrons(count):
    return count * ELECTRON


# ============================================================================
# Linearity and settling
# ============================================================================

@dataclass(frozen=True)
class Linearity:
    percent: float
    slope: float
    offset: float
    worst_index: int


def inl_percent(x, y, full_scale=None):
    """Integral nonlinearity against the best-fit (least-squares) line, as a
    percentage of full scale. Full scale defaults to the fitted output span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3 or np.unique(x).size < 3:
        raise MeasureError("at least three distinct points are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("points hold non-finite values")
    slope, offset = np.polyfit(x, y, 1)
    residual = y - (slope * x + offset)
    span = abs(slope) * (x.max() - x.min()) if full_scale is None else abs(full_scale)
    if span == 0:
        raise MeasureError("full scale is zero")
    worst = int(np.argmax(np.abs(residual)))
    return Linearity(float(100 * abs(residual[worst]) / span), float(slope), float(offset), worst)


def settling_time(t, y, *, start, band, final=None):
    """Time from start until y enters final +/- band for good. Final defaults
    to the last sample."""
    t, y = _waveform(t, y)
    if band <= 0:
        raise MeasureError("band must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasureError("start outside the waveform")
    final = y[-1] if final is None else final
    excess = np.abs(y - final) - band
    after = np.flatnonzero(t >= start)
    outside = after[excess[after] > 0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("waveform never settles within the band")
    t0, t1, e0, e1 = t[last], t[last + 1], excess[last], excess[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - start)


# ============================================================================
# Bench value files
# ============================================================================

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def log_figures(text):
    """{name: number} of the `name = number` lines in an ngspice log, names in
    lower case; every other line is skipped, and a number that does not read
    fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasureError(f"garbled value in '{line.strip()}'") from None
    return figures


def read_values(path):
    """{name: number} from the `name = value` lines that a deck writes with echo;
    other lines are skipped, and a value that is not a number fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for line in lines:
        if "=" not in line:
            continue
        name, text = (part.strip() for part in line.split("=", 1))
        try:
            values[name.lower()] = float(text.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: garbled value in '{line.strip()}'") from None
    return values
