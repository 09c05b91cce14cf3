# ============================================================================
# model.py: charge gain, output and noise of the channel
# ============================================================================
"""Behavioural model of the readout channel, with parameters fitted by the
model bench (spot.model_bench) at one corner and kept in a JSON file."""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
TICK = 125e-9
C_PIX = 1e-12
CODES = range(16)


class ModelError(ValueError):
    """A parameter file or parameter that is missing, garbled or out of range."""


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    gm: float           # pixel transconductance at the read bias, S
    g: float            # pixel current against its column voltage, S
    i_pixel: float      # pixel read current, A
    gm_o: float         # integrator input transconductance, S
    k: float            # column voltage per net current during the read, V/A
    dc_gain: float      # integrator open-loop gain, V/V
    e_settle: float     # charge fraction still on the column when the hold opens
    hold_transfer: float  # held step over the integrator's step
    c_f: float          # feedback capacitance, F
    c_par: float        # capacitance on PIX besides the detector, F
    c_col: float        # column capacitance, F
    i_sink: float       # sink output current, A
    gm_sink: float      # degenerated sink output transconductance, S
    v_full: float       # output swing above the reset level, V

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ModelError("corner must be a name")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a finite number, not {value!r}")
            if field.name not in ("temp_c", "e_settle") and value <= 0:
                raise ModelError(f"{field.name} must be positive, not {value!r}")
        if not -0.5 < self.e_settle < 0.5:
            raise ModelError(f"e_settle of {self.e_settle} is not a small fraction")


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


def e_a(p):
    return p.c_col / (p.c_f * p.dc_gain)


def charge_gain(p, ts_code=7):
    t_s = window(ts_code)
    return p.gm * t_s * (1 - e_a(p) - p.e_settle) / ((C_PIX + p.c_par) * (1 + p.g * p.k))


def output_gain(p, ts_code=7):
    """Charge gain as the channel bench reads it, at the holds."""
    return charge_gain(p, ts_code) * p.hold_transfer


def output(p, electrons, ts_code=7):
    """Double-sampled output in volts, clipped at the swing's top."""
    volts = output_gain(p, ts_code) * electrons * ELECTRON / p.c_f
    return min(volts, p.v_full)


def full_scale(p, ts_code=7):
    """Electrons that fill the output swing."""
    return p.v_full * p.c_f / (output_gain(p, ts_code) * ELECTRON)


# ---------------------------------------------------------------- noise
# Running channel noise integrated over the window is 2kT·gamma·gm·T_S in
# charge, with gamma = n/2 in weak to moderate inversion, and n from the
# measured current over gm.

def slope_factor(p):
    thermal = BOLTZMANN * (p.temp_c + 273.15) / ELECTRON
    return p.i_pixel / (p.gm * thermal)


def noise_terms(p, ts_code=7):
    """Input-referred noise in electrons rms, two reads each. The pixel's and
    the sink's current noise reach the column as the signal current does, so
    both are referred to the input through gm·T_S/(C_PIX + C_par)."""
    t_s = window(ts_code)
    kt = BOLTZMANN * (p.temp_c + 273.15)
    gamma = slope_factor(p) / 2
    to_input = (C_PIX + p.c_par) / (p.gm * t_s * ELECTRON)
    return {
        "pixel_e": math.sqrt(2 * 2 * kt * gamma * p.gm * t_s) * to_input,
        "sink_running_e": math.sqrt(2 * 2 * kt * p.gm_sink * t_s) * to_input,
    }


def read_noise(p, ts_code=7):
    return math.sqrt(sum(value ** 2 for value in noise_terms(p, ts_code).values()))
