# ============================================================================
# model.py: charge gain, output and noise of the channel
# ============================================================================
"""Behavioural model of the readout channel, with parameters fitted by the
model bench (spot.model_bench) at one corner and kept in a JSON file."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from spot import noise

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
TICK = 125e-9
C_PIX = 1e-12
CODES = range(16)

# array timing: the two reads of a row are a frame apart, the sink gate is
# shared once a row, and the hold opens 12 ticks after the window
FRAME = 33.3e-3
ROW = 33.3e-6
SETTLE_TICKS = 12

# grid of the noise integrals, fine enough for the integrator's sin^2 term
FREQUENCY = np.geomspace(1.0, 1e9, 9001)

# unit capacitors of C_F in each gain range
UNITS = {1: 9, 2: 36}


class ModelError(ValueError):
    """A parameter file or parameter that is missing, garbled or out of range."""


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    gm: float              # pixel transconductance at the reset read's level, S
    g: float               # pixel current against its column voltage, PIX floating, S
    i_pixel: float         # pixel read current, A
    gm_o: float            # integrator input transconductance, S
    k: float               # column voltage per net current during the read, V/A
    dc_gain: float         # integrator open-loop gain, V/V
    e_settle: float        # charge fraction that C_F misses at the hold, first range
    hold_transfer: float   # held step over the integrator's step
    c_f: float             # feedback capacitance of the first range, nine units, F
    c_f_total: float       # the same with its wiring, F
    c_par: float           # capacitance on PIX besides the detector, F
    c_col: float           # column capacitance, F
    g_read: float          # column conductance in a read, pixel and sink, PIX floating, S
    i_sink: float          # sink output current, A
    gm_sink: float         # degenerated sink output transconductance, S
    v_full: float          # output swing above the reset level, V
    gm_slope: float        # change of gm per volt on PIX, S/V
    pixel_white: float     # pixel read current noise, A^2/Hz
    pixel_flicker: float   # its 1/f part, A^2 (density times f)
    sink_white: float      # sink output current noise in the read, A^2/Hz
    sink_flicker: float    # A^2
    sample_white: float    # sink sampling node as SMP opens, V^2/Hz
    sample_flicker: float  # V^2
    sample_corner: float   # its noise bandwidth as one pole, Hz
    share: float           # held gate's step per row over its error
    c_share: float         # sampling capacitor of the sink, F
    c_reset: float         # kT/C capacitance of the charge left on the column at IRST opening, F
    amp_white: float       # integrator input noise with the reference, V^2/Hz
    amp_flicker: float     # V^2
    amp_corner: float      # closed-loop noise bandwidth of the integrator, Hz
    hold_white: float      # hold buffer noise on a closed hold, V^2/Hz
    hold_flicker: float    # V^2
    hold_corner: float     # buffer onto the hold, noise bandwidth, Hz
    offset_sigma: float    # double-sampled offset spread, V
    # second range, 36 units, where C_F sets them
    c_f_total_range2: float  # C_F with its wiring, F
    k_range2: float          # column voltage per net current, V/A
    e_settle_range2: float   # charge fraction that C_F misses at the hold
    amp_white_range2: float  # integrator input noise in its closed loop, V^2/Hz
    amp_flicker_range2: float
    amp_corner_range2: float
    c_reset_range2: float    # kT/C capacitance of the column's reset charge, F

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ModelError("corner must be a name")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a finite number, not {value!r}")
            if field.name in SIGNED:
                continue
            if field.name in NONNEGATIVE:
                if value < 0:
                    raise ModelError(f"{field.name} must not be negative, not {value!r}")
            elif value <= 0:
                raise ModelError(f"{field.name} must be positive, not {value!r}")
        for name in ("e_settle", "e_settle_range2"):
            if not -0.5 < getattr(self, name) < 0.5:
                raise ModelError(f"{name} of {getattr(self, name)} is not a small fraction")
        if not self.share < 1:
            raise ModelError(f"share of {self.share} is not a fraction")
        if not 0.98 <= self.c_f_total / self.c_f <= 1.5:
            raise ModelError(f"c_f_total of {self.c_f_total} is not C_F with its wiring")
        if not 0.98 <= self.c_f_total_range2 / (self.c_f / UNITS[1] * UNITS[2]) <= 1.5:
            raise ModelError(f"c_f_total_range2 of {self.c_f_total_range2} is not the second range's C_F "
                             "with its wiring")


SIGNED = {"temp_c", "e_settle", "gm_slope", "e_settle_range2"}
NONNEGATIVE = {"pixel_flicker", "sink_flicker", "sample_flicker", "amp_flicker", "hold_flicker",
               "amp_flicker_range2"}


@dataclass(frozen=True)
class Feedback:
    """What the gain range sets: C_F and its wiring, the column's voltage per
    current, the charge that C_F misses at the hold, the integrator's noise
    in its closed loop and the column's reset charge."""
    c_f: float
    c_f_total: float
    k: float
    e_settle: float
    amp_white: float
    amp_flicker: float
    amp_corner: float
    c_reset: float


def feedback(p, gain_range=1):
    """C_F by unit count, each unit the first range's ninth, and the values
    fitted in that range."""
    if gain_range == 1:
        return Feedback(p.c_f, p.c_f_total, p.k, p.e_settle, p.amp_white, p.amp_flicker, p.amp_corner,
                        p.c_reset)
    if gain_range == 2:
        unit = p.c_f / UNITS[1]
        return Feedback(unit * UNITS[2], p.c_f_total_range2, p.k_range2, p.e_settle_range2, p.amp_white_range2,
                        p.amp_flicker_range2, p.amp_corner_range2, p.c_reset_range2)
    raise ModelError(f"gain_range must be 1 or 2, not {gain_range!r}")


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled JSON ({error.msg})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: expected an object of parameters")
    names = {field.name for field in fields(Parameters)}
    missing = sorted(names - data.keys())
    unknown = sorted(data.keys() - names)
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{path}: unknown {', '.join(unknown)}")
    return Parameters(**data)


def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=2) + "\n")


# ---------------------------------------------------------------- gain

def window(ts_code):
    if ts_code not in CODES:
        raise ModelError(f"ts_code must be 0 to 15, not {ts_code!r}")
    return (ts_code + 1) * TICK


def e_a(p, gain_range=1):
    return p.c_col / (feedback(p, gain_range).c_f * p.dc_gain)


def pixel_drop(p, electrons):
    """Fall of PIX and of the pixel's read current for a charge drawn from
    PIX, as (V, A). The current follows gm and its slope from the reset
    read's level, and stops falling where the slope would turn it back."""
    volts = electrons * ELECTRON / (C_PIX + p.c_par)
    if p.gm_slope > 0:
        volts = min(volts, p.gm / p.gm_slope)
    return volts, p.gm * volts - 0.5 * p.gm_slope * volts ** 2


def transconductance(p, electrons=None):
    """Pixel gm, small-signal or as the secant over a read of that charge."""
    if not electrons:
        return p.gm
    return pixel_drop(p, electrons)[1] * (C_PIX + p.c_par) / (electrons * ELECTRON)


def charge_gain(p, ts_code=7, electrons=None, gain_range=1):
    t_s = window(ts_code)
    fb = feedback(p, gain_range)
    return (transconductance(p, electrons) * t_s * (1 - e_a(p, gain_range) - fb.e_settle)
            / ((C_PIX + p.c_par) * (1 + p.g * fb.k)))


def output_gain(p, ts_code=7, electrons=None, gain_range=1):
    """Charge gain as the channel bench reads it, at the holds."""
    return charge_gain(p, ts_code, electrons, gain_range) * p.hold_transfer


def output(p, electrons, ts_code=7, gain_range=1):
    """Double-sampled output in volts, clipped at the swing's top."""
    volts = output_gain(p, ts_code, electrons, gain_range) * electrons * ELECTRON / feedback(p, gain_range).c_f
    return min(volts, p.v_full)


def full_scale(p, ts_code=7, gain_range=1):
    """Electrons that fill the output swing, or that reach the pixel's
    largest current drop if that comes first."""
    c_f = feedback(p, gain_range).c_f

    def unclipped(electrons):
        return output_gain(p, ts_code, electrons, gain_range) * electrons * ELECTRON / c_f

    high = p.v_full * c_f / (output_gain(p, ts_code, gain_range=gain_range) * ELECTRON)
    if p.gm_slope > 0:
        high = max(high, p.gm / p.gm_slope * (C_PIX + p.c_par) / ELECTRON)
    while unclipped(high) < p.v_full and high < 1e12:
        if p.gm_slope > 0 and high >= p.gm / p.gm_slope * (C_PIX + p.c_par) / ELECTRON:
            return high
        high *= 2
    low = 0.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if unclipped(middle) < p.v_full:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ---------------------------------------------------------------- noise
# Each source is white plus 1/f, rolled off by one pole where the node that
# is sampled has a bandwidth. The integrals are those of the noise bench
# (spot.noise), in array operation: two reads a frame apart.

def spectrum(white, flicker, corner=math.inf, frequency=FREQUENCY):
    return (white + flicker / frequency) / (1 + (frequency / corner) ** 2)


def column_to_input(p, ts_code=7):
    """Input charge per column charge that the window integrates: the
    column's current noise is collected as the signal current is."""
    return (C_PIX + p.c_par) / (p.gm * window(ts_code))


def read_variance(white, flicker, ts_code=7):
    """Column charge variance (C^2) of a current noise over two windows."""
    return noise.read_charge_variance(FREQUENCY, spectrum(white, flicker), window(ts_code), FRAME)


def gate_variance(p):
    """Held sink gate's variance (V^2) between the two reads: the sampling
    node shared into the gate once a row, and the share switch's kT/C."""
    sampled = noise.shared_gate_variance(
        FREQUENCY, spectrum(p.sample_white, p.sample_flicker, p.sample_corner), p.share, ROW, FRAME)
    return sampled + noise.partition_variance(p.c_share, p.share, p.temp_c)


def amplifier_variance(p, ts_code=7, gain_range=1):
    """Held output's variance (V^2) between the two reads from the
    integrator's input noise e: OUT takes (1 + r)e(t) - r e(t0), r =
    C_COL/C_F, the hold opening delta after IRST, and (G/C_F) times e's
    integral over the window, each current of the window reduced by
    1 + G·K, and reaches the hold through the buffer's bandwidth."""
    fb = feedback(p, gain_range)
    delta = window(ts_code) + SETTLE_TICKS * TICK
    transfer = np.abs(noise.read_transfer(FREQUENCY, fb.c_f_total, p.c_col, p.g_read, window(ts_code),
                                          delta, fb.k)) ** 2
    buffer = 1 / (1 + (FREQUENCY / p.hold_corner) ** 2)
    density = transfer * buffer * spectrum(fb.amp_white, fb.amp_flicker, fb.amp_corner)
    return noise.sampled_voltage_variance(FREQUENCY, density, FRAME)


def hold_variance(p):
    density = spectrum(p.hold_white, p.hold_flicker, p.hold_corner)
    return noise.sampled_voltage_variance(FREQUENCY, density, FRAME)


def noise_terms(p, ts_code=7, gain_range=1):
    """Input-referred noise in electrons rms, array operation, each term over
    the two reads. Column currents and the charge left on the column when
    IRST opens reach the input as the signal current does; OUT's noise as
    the signal's output charge does."""
    fb = feedback(p, gain_range)
    kt = BOLTZMANN * (p.temp_c + 273.15)
    to_input = column_to_input(p, ts_code) / ELECTRON
    at_out = fb.c_f / (charge_gain(p, ts_code, gain_range=gain_range) * ELECTRON)
    at_hold = fb.c_f / (output_gain(p, ts_code, gain_range=gain_range) * ELECTRON)
    sink_charge = p.gm_sink * window(ts_code) * math.sqrt(gate_variance(p))
    return {
        "pixel_e": math.sqrt(read_variance(p.pixel_white, p.pixel_flicker, ts_code)) * to_input,
        "sink_running_e": math.sqrt(read_variance(p.sink_white, p.sink_flicker, ts_code)) * to_input,
        "sink_sample_e": sink_charge * to_input,
        "column_reset_e": math.sqrt(2 * kt * fb.c_reset) * to_input,
        "integrator_e": math.sqrt(amplifier_variance(p, ts_code, gain_range)) * at_out,
        "hold_e": math.sqrt(hold_variance(p)) * at_hold,
    }


def read_noise(p, ts_code=7, gain_range=1):
    return math.sqrt(sum(value ** 2 for value in noise_terms(p, ts_code, gain_range).values()))
