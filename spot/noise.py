# ============================================================================
# noise.py: input-referred noise of the channel from .noise
# ============================================================================
"""Inputs in $SIGNOFF_DIR come from three .noise runs of the noise deck, each
written with each device's part (ngspice keeps them when the noise command has
a points-per-summary count), and the deck's scalars.

noise.raw is the read state. Its input is a current source at the column, so
inoise_spectrum is the column current density in A/sqrt(Hz); the grid spans at
most 1/t_frame to at least 10/t_s. noise_reset.raw is the state in which IRST
opens, whose output is the charge on the whole column net over C_F, the step
that this charge gives OUT once IRST has opened. noise_sample.raw is the state
in which SMP opens in a normal row, with the sink's sampling capacitor as its
output.

noise.txt holds `name = value` lines, plain numbers in SI units, for t_s,
t_frame, t_row, charge_gain (from the deck's transient read), cf (the unit
capacitors of C_F, the charge gain's own), cf_total (C_F with its wiring, by
AC), r_fb (the bench's DC path across C_F), c_col, g_col (the column's
conductance in the read state, PIX held as in the .noise runs), g_read (the
same with PIX floating on the detector, as in a read), k_col (the column's
voltage at the pixel per current while IRST is open, without r_fb), c_pix
and pixel_gm (the detector node's capacitance and the pixel's
transconductance), delta_s,
temp_c, sink_gm (the output device's transconductance with its
degeneration), share_fraction (the held gate's step per row over its error),
c_share (the sampling capacitor), and col_v, vref_v and out_v of the read
state's operating point: the column within 20 mV of VREF and OUT inside 0.3
to 3.0 V.

Four files name instance paths, one a line (such as n.xcol.xsink.xramp.).
noise_frozen.txt: devices whose noise reaches the column only through the held
sink gate, and the bench's own DC path; the read leaves them out.
noise_output.txt: the integrator and its references, a voltage noise e at the
amplifier's input. noise_hold.txt: the hold buffer, sampled on the holds as
it is. Every other device feeds the column as a current that the window
integrates. noise_reset_excluded.txt: devices left out of the column's reset
charge, the integrator's amplifier and references, whose part the amplifier
term already carries. noise_reset_switch.txt: lines of an instance prefix, its
cell and the nets of the reset switch's gates; the devices of that cell (in
the netlist of $SIGNOFF_NETLIST) whose gate is on one of those nets stay in,
so that the switch's own noise is kept when the drawn integrator has no
instance names.

The amplifier holds the column at VREF + e. Once IRST opens at t0, C_F carries
the column's charge C_COL*de/dt and the current G*e that e draws through the
selected pixel and the sink during the window, so the held OUT is
(1 + r)*e(t0 + delta) - r*e(t0) + (G/C_F)*(integral of e over the window),
r = C_COL/C_F. The last part refers e to PIX at about G/gm and must stay in.
The column also sits k_col*I away from VREF + e while a current I flows, so
within the window the pixel takes back G*k_col/(1 + G*k_col) of both
currents, as it does of the signal's. In the bench, with r_fb across C_F, e
reaches OUT through 1 + Y_COL*Z_F with Y_COL = G + j*omega*C_COL, less the
fraction that the amplifier, a transconductor loaded by r_fb, loses at low
frequency and that the column current's loop gain shows there. The script
divides both out.

A current at the column during the window (the sink's error from its held
gate) and the charge left on the column when IRST opens are collected as the
signal current is, so they are referred to the input through the pixel's
gm*T_S/C_PIX. So is the read term, the column current density of the
pixel and the sink: the bench's loop gain is divided by its low-frequency
loss, which a read does not have, so that only its roll-off above the loop's
bandwidth is kept. The amplifier and hold terms are voltages at OUT,
referred through the whole charge gain.

The held sink gate takes a share_fraction of its error in each row, so the
sampled noise reaches it through a first-order filter at the row rate, and
opening the share switch adds k*T*a^2/(C_s*(1 - a)) a row. The figures are an
estimate from .noise, printed as `name = value`.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spot.measure import MeasureError, read_values
from spot.raw import RawError, read_plot

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
SCALARS = ("t_s", "t_frame", "t_row", "charge_gain", "cf", "cf_total", "r_fb", "c_col", "g_col",
           "g_read", "k_col", "c_pix", "pixel_gm", "delta_s", "temp_c", "sink_gm", "share_fraction",
           "c_share", "col_v", "vref_v", "out_v", "vref_white", "vref_corner", "vref_r",
           "sample_to_signal", "sample_to_reset")

# Fine grids resolve the sin^2 terms up to these many periods, then take their mean.
PERIODS_RESOLVED = 200
POINTS_PER_PERIOD = 40
# Rows of the held gate's filter resolved before its mean is taken.
LOW_ROWS = 10


class NoiseError(ValueError):
    """An input that is missing or garbled, or a figure that is not a number."""


# ============================================================================
# Inputs
# ============================================================================

def read_scalars(path):
    try:
        values = read_values(path)
    except MeasureError as error:
        raise NoiseError(str(error)) from None
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    for name in SCALARS:
        if not math.isfinite(values[name]) or (name != "temp_c" and values[name] <= 0):
            raise NoiseError(f"{path}: {name} = {values[name]} is not a positive number")
    if not 0 < values["share_fraction"] <= 1:
        raise NoiseError(f"{path}: share_fraction = {values['share_fraction']} is outside 0 to 1")
    if not 0.98 <= values["cf_total"] / values["cf"] <= 1.5:
        raise NoiseError(f"{path}: cf_total = {values['cf_total']:.4g} F is not C_F's "
                         f"{values['cf']:.4g} F with its wiring")
    if abs(values["col_v"] - values["vref_v"]) > 0.02 or not 0.3 <= values["out_v"] <= 3.0:
        raise NoiseError(f"{path}: the operating point is not the read state (COL "
                         f"{values['col_v']:.3f} V against VREF {values['vref_v']:.3f} V, "
                         f"OUT {values['out_v']:.3f} V)")
    return values


def read_paths(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    prefixes = [line.strip().lower() for line in lines if line.strip()]
    for prefix in prefixes:
        if any(character.isspace() for character in prefix):
            raise NoiseError(f"{path}: '{prefix}' is not an instance path")
    return prefixes


def device_totals(names, prefix):
    """Noise vectors of the devices under prefix, each device's total once.

    ngspice writes a device's total as onoise_PATH and its parts as
    onoise_PATH_flicker, onoise_PATH_idid and so on."""
    found = [name for name in names if name.lower().startswith("onoise_" + prefix)]
    return [name for name in found
            if not any(other != name and name.lower().startswith(other.lower() + "_")
                       for other in found)]


def read_transfer(frequency, c_f, c_col, conductance, window, delta, k_col=0.0):
    """Held OUT per volt of e at the amplifier's input, against e at the hold:
    (1 + r) - r*exp(-j*omega*delta) for the column's charge, and the window's
    integral of e, which starts delta before the hold, times G/C_F. The
    column sits k_col*I from VREF + e while a current I flows, so during the
    window the pixel takes back G*k_col/(1 + G*k_col) of both currents."""
    omega = 2 * np.pi * frequency
    ratio = c_col / c_f
    collected = conductance / (1 + conductance * k_col)
    integral = window * np.sinc(frequency * window) * np.exp(1j * np.pi * frequency * window)
    window_part = collected / c_f * (1 - 1j * omega * k_col * c_col) * integral
    return 1 + ratio - (ratio - window_part) * np.exp(-1j * omega * delta)


def bench_gain(frequency, c_f, r_fb, c_col, conductance):
    """Noise gain 1 + Y_COL*Z_F of the bench's read state, r_fb across C_F."""
    omega = 2 * np.pi * frequency
    return 1 + (conductance + 1j * omega * c_col) * r_fb / (1 + 1j * omega * r_fb * c_f)


@dataclass
class Spectrum:
    """Column current density (A/sqrt(Hz)), density at the bench's output node
    (V/sqrt(Hz)), and the share of the output noise power of each class of
    device."""

    frequency: np.ndarray
    current: np.ndarray
    output: np.ndarray
    frozen: np.ndarray
    at_output: np.ndarray
    at_hold: np.ndarray = None
    row: np.ndarray = None
    vref: np.ndarray = None
    joint: np.ndarray = None

    def __post_init__(self):
        for name in ("at_hold", "row", "vref", "joint"):
            if getattr(self, name) is None:
                setattr(self, name, np.zeros_like(self.frequency))

    @property
    def column(self):
        return np.clip(1 - self.frozen - self.at_output - self.at_hold, 0, 1)

    def low_frequency_division(self, c_f, r_fb):
        """Loop gain squared of the column current from 10 Hz to 10 kHz. The
        amplifier is a transconductor, so with r_fb on its output it loses
        the fraction G/gm_o of any signal at the column, e's included, and
        the bench's noise gain 1 + Y_COL*Z_F is that much lower there."""
        band = (self.frequency >= 10) & (self.frequency <= 1e4)
        if np.count_nonzero(band) < 3:
            raise NoiseError("the read state's spectrum must cover 10 Hz to 10 kHz")
        return float(np.median(self.loop_gain_squared(c_f, r_fb)[band]))

    def loop_gain_squared(self, c_f, r_fb):
        """|H|^2 of the column current that reaches the feedback network: the
        transimpedance over the feedback impedance, near 1 inside the loop's
        bandwidth and falling above it."""
        transimpedance = self.output / np.maximum(self.current, np.finfo(float).tiny)
        admittance = (1 / r_fb) ** 2 + (2 * np.pi * self.frequency * c_f) ** 2
        return transimpedance ** 2 * admittance


def _share(plot, prefixes, total, path):
    power = np.zeros_like(total)
    for prefix in prefixes:
        devices = device_totals(plot.names, prefix)
        if not devices:
            raise NoiseError(f"{path}: no noise vector under {prefix}")
        for name in devices:
            power += np.abs(np.asarray(plot[name])) ** 2
    return power / total


def _under(prefix, groups):
    return any(prefix.startswith(other) for other in groups)


def read_spectrum(path, frozen=(), at_output=(), at_hold=(), row=(), vref=(), joint=()):
    """The read state's densities and the share of each class of device. row
    names the array-wide devices; those under a frozen, output or hold prefix
    stay in that class. vref and joint are parts of the output class: the
    reference's own source, and the integrator's devices whose copy in the
    sink sample is taken jointly."""
    for name, group in (("vref", vref), ("joint", joint)):
        stray = [prefix for prefix in group if not _under(prefix, at_output)]
        if stray:
            raise NoiseError(f"{path}: {name} device {stray[0]} is not under an output prefix")
    classes = list(frozen) + list(at_output) + list(at_hold)
    row = [prefix for prefix in row if not _under(prefix, classes)]
    try:
        plot = read_plot(path, "noise spectral")
        frequency = np.asarray(plot["frequency"], dtype=float)
        current = np.abs(np.asarray(plot["inoise_spectrum"]))
        output = np.abs(np.asarray(plot["onoise_spectrum"]))
        total = output ** 2
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(total))):
            raise NoiseError(f"{path}: a noise density holds non-finite values")
        if np.any(total <= 0):
            raise NoiseError(f"{path}: onoise_spectrum is not positive")
        frozen_share = _share(plot, frozen, total, path)
        output_share = _share(plot, at_output, total, path)
        hold_share = _share(plot, at_hold, total, path)
        row_share = _share(plot, row, total, path)
        vref_share = _share(plot, vref, total, path)
        joint_share = _share(plot, joint, total, path)
    except RawError as error:
        raise NoiseError(str(error)) from None
    if np.any(vref_share + joint_share > output_share + 1e-9):
        raise NoiseError(f"{path}: the reference and joint devices exceed the output class")
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency grid is not positive and increasing")
    shares = frozen_share + output_share + hold_share
    if not np.all(np.isfinite(shares)):
        raise NoiseError(f"{path}: a device's noise holds non-finite values")
    if np.any(shares > 1 + 1e-9):
        raise NoiseError(f"{path}: the named devices exceed the total output noise")
    return Spectrum(frequency, current, output, frozen_share, output_share, hold_share,
                    row_share, vref_share, joint_share)


def read_switch(path, netlist):
    """Instance prefixes of the devices that a reset switch file names: each
    line is a prefix, a cell and the nets of the switch's gates, and the
    devices of that cell in the netlist whose gate (second node) is on one of
    those nets are returned under the prefix."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().lower().splitlines() if line.strip()]
        text = Path(netlist).read_text().lower()
    except OSError as error:
        raise NoiseError(f"cannot read {error.filename}: {error.strerror}") from None
    kept = []
    for words in lines:
        if len(words) < 3:
            raise NoiseError(f"{path}: '{' '.join(words)}' needs a prefix, a cell and a gate net")
        prefix, cell, gates = words[0], words[1], set(words[2:])
        body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S)
        if not body:
            raise NoiseError(f"{netlist}: no subcircuit {cell}")
        found = [line.split()[0] for line in body.group(0).splitlines()[1:]
                 if re.match(r"^[xm]\S*\s", line) and len(line.split()) > 5
                 and re.search(r"[np]mos", line.split()[5]) and line.split()[2] in gates]
        if not found:
            raise NoiseError(f"{netlist}: no device of {cell} has its gate on {', '.join(sorted(gates))}")
        kept += [f"{prefix}{name}." for name in found]
    return kept


@dataclass
class Density:
    """Output density (V/sqrt(Hz)) of a .noise run, less its excluded
    devices, and the share of that density's power held by the array-wide
    devices (row), the reference's source (vref) and the integrator's
    devices taken jointly with the read (joint)."""

    frequency: np.ndarray
    density: np.ndarray
    row: np.ndarray = None
    vref: np.ndarray = None
    joint: np.ndarray = None

    def __post_init__(self):
        for name in ("row", "vref", "joint"):
            if getattr(self, name) is None:
                setattr(self, name, np.zeros_like(self.frequency))

    @property
    def rest(self):
        return np.clip(1 - self.row - self.vref - self.joint, 0, 1)


def read_output_density(path, excluded=(), kept=(), row=(), vref=(), joint=()):
    """The output noise density of a .noise run, less the devices under the
    excluded prefixes that are not under a kept one, with the shares of the
    row, vref and joint devices that remain."""
    try:
        plot = read_plot(path, "noise spectral")
        frequency = np.asarray(plot["frequency"], dtype=float)
        output = np.abs(np.asarray(plot["onoise_spectrum"]))
        total = output ** 2
        if not np.all(np.isfinite(total)) or np.any(total <= 0):
            raise NoiseError(f"{path}: onoise_spectrum is not positive and finite")
        share = _share(plot, excluded, total, path)
        if kept:
            stray = [prefix for prefix in kept if not _under(prefix, excluded)]
            if stray:
                raise NoiseError(f"{path}: {stray[0]} is kept but not under an excluded prefix")
            share -= _share(plot, kept, total, path)
        groups = []
        for group in (row, vref, joint):
            group = [prefix for prefix in group if not _under(prefix, excluded)]
            groups.append(_share(plot, group, total, path))
    except RawError as error:
        raise NoiseError(str(error)) from None
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency grid is not positive and increasing")
    if not np.all(np.isfinite(share)) or np.any(share > 1 + 1e-9):
        raise NoiseError(f"{path}: the named devices exceed the total output noise")
    remaining = np.clip(1 - share, 0, 1)
    if np.any(sum(groups) > remaining + 1e-9):
        raise NoiseError(f"{path}: the row, reference and joint devices exceed the remaining noise")
    floor = np.finfo(float).tiny
    row_share, vref_share, joint_share = (group / np.maximum(remaining, floor) for group in groups)
    return Density(frequency, output * np.sqrt(remaining), row_share, vref_share, joint_share)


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


def sampled_voltage_variance(frequency, voltage_psd, t_frame):
    """Variance (V^2) of the difference of two samples of OUT one frame apart,
    from a one-sided density S_v (V^2/Hz): the integral of S_v*4 sin^2(pi f
    T_frame), with the frame term resolved up to PERIODS_RESOLVED/T_frame and
    replaced by its mean above."""
    f_low, f_high = frequency[0], frequency[-1]
    if f_low > 1 / t_frame:
        raise NoiseError(f"spectrum starts at {f_low:g} Hz, above {1 / t_frame:g} Hz")
    edge = min(f_high, PERIODS_RESOLVED / t_frame)
    fine = np.linspace(f_low, edge, PERIODS_RESOLVED * POINTS_PER_PERIOD + 1)
    total = np.trapezoid(_loglog(frequency, voltage_psd, fine)
                         * 4 * np.sin(np.pi * fine * t_frame) ** 2, fine)
    if f_high > edge:
        coarse = np.geomspace(edge, f_high, 4001)
        total += np.trapezoid(_loglog(frequency, voltage_psd, coarse) * 2, coarse)
    return total


def share_filter(frequency, share, t_row):
    """Held gate per sample, the latest sample taken at time zero."""
    return share / (1 - (1 - share) * np.exp(-2j * np.pi * frequency * t_row))


def share_grid(f_low, edge, share, t_row, t_frame):
    """A linear grid that resolves both the frame term and the share
    filter's peaks, each with at least POINTS_PER_PERIOD points."""
    step = min(1 / t_frame, share / (2 * np.pi * t_row)) / POINTS_PER_PERIOD
    return np.linspace(f_low, edge, int(np.ceil((edge - f_low) / step)) + 1)


def shared_gate_variance(frequency, voltage_psd, share, t_row, t_frame):
    """Variance (V^2) of the difference of the held gate one frame apart, from
    the one-sided density S_v (V^2/Hz) of the node that is sampled once a row
    and shared into the gate by a fraction a: the integral of S_v*|H|^2*4
    sin^2(pi f T_frame), |H|^2 = a^2/|1 - (1 - a)exp(-j 2 pi f T_row)|^2.

    Both factors repeat every 1/T_row when T_frame is a whole number of rows,
    so above LOW_ROWS/T_row each is replaced by its mean, 2a/(2 - a)."""
    f_low, f_high = frequency[0], frequency[-1]
    if f_low > 1 / t_frame:
        raise NoiseError(f"spectrum starts at {f_low:g} Hz, above {1 / t_frame:g} Hz")
    if not 0 < share <= 1:
        raise NoiseError(f"share fraction {share} is outside 0 to 1")
    edge = min(f_high, LOW_ROWS / t_row)
    fine = share_grid(f_low, edge, share, t_row, t_frame)
    filter_squared = np.abs(share_filter(fine, share, t_row)) ** 2
    total = np.trapezoid(_loglog(frequency, voltage_psd, fine) * filter_squared
                         * 4 * np.sin(np.pi * fine * t_frame) ** 2, fine)
    if f_high > edge:
        coarse = np.geomspace(edge, f_high, 4001)
        total += 2 * share / (2 - share) * np.trapezoid(_loglog(frequency, voltage_psd, coarse), coarse)
    return total


def partition_variance(c_share, share, temp_c, samples=2):
    """Held gate variance (V^2) from opening the share switch, k*T*a^2/(C_s*(1 - a))
    a row, summed over the rows that the gate remembers, for each sample."""
    per_row = BOLTZMANN * (temp_c + 273.15) * share ** 2 / (c_share * (1 - share))
    return samples * per_row / (1 - (1 - share) ** 2)


def to_electrons(charge_variance, gain):
    return math.sqrt(charge_variance) / gain / ELECTRON


def vref_scale(frequency, scalars):
    """Power ratio of the VREF density that the pin must meet, white with a
    flicker corner, to the thermal density of the bench's source resistor."""
    thermal = 4 * BOLTZMANN * (scalars["temp_c"] + 273.15) * scalars["vref_r"]
    stated = scalars["vref_white"] ** 2 * (1 + scalars["vref_corner"] / frequency)
    return stated / thermal


def joint_cross_variance(e_frequency, e_psd, read, sample_frequency, sample_psd, scalars, pixel_gain):
    """Cross term (C^2, input-referred) of the integrator's input noise e
    through the read and through its copy in the sink sample.

    e_psd is e's density, read the held OUT per volt of e on the same grid,
    and sample_psd the density that e gives the sampling capacitor. The
    sample moves the sink current against the pixel's, so its input charge
    per volt of e is -sink_gm*T_S*|T|*F(f)/pixel_gain, with |T| the sampling
    capacitor's voltage per volt of e, F the share filter and the delay from
    the latest sample to the hold. The double sample subtracts the reset read
    of one frame from the signal read of the next, each with its own delay
    after the sample, so the cross term is the integral of
    2 S_e Re{H_A [conj(H_S)(1 - exp(-jwT)) + conj(H_R)(1 - exp(jwT))]}. It is
    resolved up to LOW_ROWS/T_row; above, the delay's phase turns it to zero."""
    t_s, t_frame, t_row = scalars["t_s"], scalars["t_frame"], scalars["t_row"]
    share = scalars["share_fraction"]
    f_low = max(e_frequency[0], sample_frequency[0])
    edge = min(e_frequency[-1], sample_frequency[-1], LOW_ROWS / t_row)
    grid = share_grid(f_low, edge, share, t_row, t_frame)
    omega = 2 * np.pi * grid
    e_grid = _loglog(e_frequency, e_psd, grid)
    floor = np.finfo(float).tiny
    transfer = np.sqrt(_loglog(sample_frequency, sample_psd, grid) / np.maximum(e_grid, floor))
    transfer = np.where(e_grid > floor, transfer, 0.0)
    read_charge = scalars["cf"] / scalars["charge_gain"] * (np.interp(grid, e_frequency, read.real)
                                                           + 1j * np.interp(grid, e_frequency, read.imag))
    held = -scalars["sink_gm"] * t_s * transfer * share_filter(grid, share, t_row) / pixel_gain
    before_hold = scalars["delta_s"]
    signal = held * np.exp(-1j * omega * (before_hold + scalars["sample_to_signal"]))
    reset = held * np.exp(-1j * omega * (before_hold + scalars["sample_to_reset"]))
    frame = np.exp(1j * omega * t_frame)
    integrand = 2 * e_grid * np.real(read_charge * (np.conj(signal) * (1 - np.conj(frame))
                                                    + np.conj(reset) * (1 - frame)))
    return float(np.trapezoid(integrand, grid))


def estimate(spectrum, scalars, reset=None, sample=None):
    """Input-referred figures in electrons rms. reset and sample are the
    Density of the column net's charge over C_F in the reset state, less the
    integrator's amplifier, and of the sampling capacitor in the sampling
    state.

    The column term is the charge that the whole net keeps when IRST opens,
    C_F times the reset density, not C_COL times the column's voltage: the
    column wire's own noise moves charge along the wire and leaves the net's
    total as it was, and C_F holds part of that total.

    Each term is split into the part common to a row (array-wide devices,
    and VREF at the density that its pin must meet, which replaces the
    bench resistor's own) and the part of the pixel's own column."""
    t_s, t_frame, c_f = scalars["t_s"], scalars["t_frame"], scalars["cf"]
    gain = scalars["charge_gain"]
    pixel_gain = scalars["pixel_gm"] * t_s / scalars["c_pix"]
    frequency = spectrum.frequency

    # read: column current, the loop's roll-off only
    division = spectrum.low_frequency_division(c_f, scalars["r_fb"])
    current_psd = spectrum.current ** 2 * spectrum.loop_gain_squared(c_f, scalars["r_fb"]) / division
    row_column = np.minimum(spectrum.row, spectrum.column)
    read_row = read_charge_variance(frequency, current_psd * row_column, t_s, t_frame)
    read_pixel = read_charge_variance(frequency, current_psd * (spectrum.column - row_column), t_s, t_frame)

    # amplifier: e through the read's transfer, the hold buffer as sampled
    read = read_transfer(frequency, scalars["cf_total"], scalars["c_col"], scalars["g_read"], t_s,
                         scalars["delta_s"], scalars["k_col"])
    bench = bench_gain(frequency, scalars["cf_total"], scalars["r_fb"], scalars["c_col"], scalars["g_col"])
    e_per_share = spectrum.output ** 2 / (np.abs(bench) ** 2 * division)
    transfer = np.abs(read) ** 2
    scale = vref_scale(frequency, scalars)
    own = np.clip(spectrum.at_output - spectrum.vref - spectrum.joint, 0, 1)
    amplifier_psd = e_per_share * own * transfer + spectrum.output ** 2 * spectrum.at_hold
    amplifier_own = c_f ** 2 * sampled_voltage_variance(frequency, amplifier_psd, t_frame)
    amplifier_joint = c_f ** 2 * sampled_voltage_variance(
        frequency, e_per_share * spectrum.joint * transfer, t_frame)
    amplifier_vref = c_f ** 2 * sampled_voltage_variance(
        frequency, e_per_share * spectrum.vref * scale * transfer, t_frame)

    # column reset
    reset_row = reset_pixel = 0.0
    if reset is not None:
        reset_psd = reset.density ** 2
        reset_row = c_f ** 2 * sampled_voltage_variance(reset.frequency, reset_psd * reset.row, t_frame)
        reset_pixel = c_f ** 2 * sampled_voltage_variance(reset.frequency,
                                                          reset_psd * (1 - reset.row), t_frame)

    # sink sample
    share = scalars["share_fraction"]
    sink_per_gate = (scalars["sink_gm"] * t_s) ** 2
    gate = {"pixel": partition_variance(scalars["c_share"], share, scalars["temp_c"]) if share < 1 else 0.0,
            "row": 0.0, "vref": 0.0, "joint": 0.0}
    cross = 0.0
    if sample is not None:
        sample_psd = sample.density ** 2
        sample_scale = vref_scale(sample.frequency, scalars)
        parts = {"pixel": sample.rest, "row": sample.row, "vref": sample.vref * sample_scale,
                 "joint": sample.joint}
        for name, part in parts.items():
            gate[name] += shared_gate_variance(sample.frequency, sample_psd * part, share,
                                               scalars["t_row"], t_frame)
        if np.any(sample.joint > 0) and np.any(spectrum.joint > 0):
            cross = joint_cross_variance(frequency, e_per_share * spectrum.joint, read,
                                         sample.frequency, sample_psd * sample.joint, scalars,
                                         pixel_gain)

    # input-referred variances, electrons squared
    def electrons(variance, referred):
        return variance / (referred * ELECTRON) ** 2

    joint = (electrons(amplifier_joint, gain) + electrons(sink_per_gate * gate["joint"], pixel_gain)
             + electrons(cross, 1.0))
    if joint < 0:
        raise NoiseError(f"the integrator's joint variance is negative ({joint:.4g} e^2)")
    parts = {
        "read_pixel": electrons(read_pixel, pixel_gain),
        "read_row": electrons(read_row, pixel_gain),
        "amplifier": electrons(amplifier_own, gain) + joint,
        "vref": electrons(amplifier_vref, gain) + electrons(sink_per_gate * gate["vref"], pixel_gain),
        "reset_pixel": electrons(reset_pixel, pixel_gain),
        "reset_row": electrons(reset_row, pixel_gain),
        "sink_pixel": electrons(sink_per_gate * gate["pixel"], pixel_gain),
        "servo": electrons(sink_per_gate * gate["row"], pixel_gain),
    }
    row = parts["read_row"] + parts["vref"] + parts["reset_row"] + parts["servo"]
    total = sum(parts.values())
    figures = {
        "input_noise_e": math.sqrt(total),
        "pixel_noise_e": math.sqrt(max(total - row, 0.0)),
        "row_noise_e": math.sqrt(row),
        "noise_read_e": math.sqrt(parts["read_pixel"] + parts["read_row"]),
        "noise_amplifier_e": math.sqrt(parts["amplifier"]),
        "noise_reset_e": math.sqrt(parts["reset_pixel"] + parts["reset_row"]),
        "noise_sink_sample_e": math.sqrt(parts["sink_pixel"] + parts["servo"]),
        "noise_servo_e": math.sqrt(parts["servo"]),
        "noise_vref_e": math.sqrt(parts["vref"]),
        "noise_joint_cross_e": math.copysign(math.sqrt(abs(electrons(cross, 1.0))), cross),
        "sink_gate_uv": math.sqrt(sum(gate.values()) / 2) * 1e6,
        "pixel_gain": pixel_gain,
    }
    for name, value in figures.items():
        if not math.isfinite(value) or (value < 0 and name != "noise_joint_cross_e"):
            raise NoiseError(f"{name} = {value}")
    return figures


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise NoiseError("SIGNOFF_DIR is not set")
        scalars = read_scalars(Path(folder) / "noise.txt")
        frozen = read_paths(Path(folder) / "noise_frozen.txt")
        at_output = read_paths(Path(folder) / "noise_output.txt")
        at_hold = read_paths(Path(folder) / "noise_hold.txt")
        row = read_paths(Path(folder) / "noise_row.txt")
        vref = read_paths(Path(folder) / "noise_vref.txt")
        joint = read_paths(Path(folder) / "noise_joint.txt")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise NoiseError("SIGNOFF_NETLIST is not set")
        reset_excluded = read_paths(Path(folder) / "noise_reset_excluded.txt")
        reset_switch = read_switch(Path(folder) / "noise_reset_switch.txt", netlist)
        spectrum = read_spectrum(Path(folder) / "noise.raw", frozen, at_output, at_hold, row, vref, joint)
        reset = read_output_density(Path(folder) / "noise_reset.raw", reset_excluded, reset_switch,
                                    row, vref, joint)
        sample = read_output_density(Path(folder) / "noise_sample.raw", (), (), row, vref, joint)
        figures = estimate(spectrum, scalars, reset, sample)
    except NoiseError as error:
        print(f"spot.noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
