# ============================================================================
# make_cases.py: writes the measurement tests' case files
# ============================================================================
# Every other file in tests/cases is written by this script and must not be
# edited by hand. Run `python3 tests/cases/make_cases.py` to write them again
# beside it, or give a folder to write them there. Only the standard library
# is used, so that a rerun gives the same bytes on any machine.
import random
import sys
from pathlib import Path

HEADER = "Written by tests/cases/make_cases.py, which writes it again when run"

# integrator ramp
C_F = 320e-15
T_S = 1e-6
V_REF = 0.6
RAMP_CURRENT = 320e-9
RAMP_START = 2e-6
RAMP_STOP = 6e-6
RAMP_POINTS = 400
RAMP_SEED = 7

# inl cycles, electrons in and volts out
CHARGES = [1000, 10000, 25000, 50000, 75000, 100000]


def number(value):
    return repr(float(value))


def write_columns(folder, name, names, rows):
    lines = [f"# {HEADER}", ",".join(names)]
    lines += [",".join(number(value) for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def write_text(folder, name, lines, comment="*"):
    (folder / name).write_text("\n".join([f"{comment} {HEADER}", *lines]) + "\n")


# ============================================================================
# Waveforms
# ============================================================================

def ramp(folder):
    """A known current into C_F for T_S from 2 us, both signs, on an uneven
    time grid."""
    draw = random.Random(RAMP_SEED)
    time = sorted([0.0, RAMP_STOP] + [draw.uniform(0, RAMP_STOP) for _ in range(RAMP_POINTS)])
    rows = []
    for t in time:
        charge = min(max(t - RAMP_START, 0.0), T_S)
        rows.append((t, V_REF + RAMP_CURRENT * charge / C_F, V_REF - RAMP_CURRENT * charge / C_F))
    write_columns(folder, "ramp.csv", ["time_s", "rising_v", "falling_v"], rows)


def interpolate(t, corners):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise ValueError(f"{t} is outside the corners")


def pulse(folder):
    """0 to 3.3 V from 1 to 2 us, back to 0 V from 5 to 5.5 us."""
    corners = [(0, 0), (1e-6, 0), (2e-6, 3.3), (5e-6, 3.3), (5.5e-6, 0), (10e-6, 0)]
    time = [k / 1e7 for k in range(101)]
    write_columns(folder, "pulse.csv", ["time_s", "level_v"], [(t, interpolate(t, corners)) for t in time])


def reads(folder):
    """Held samples for double sampling: OUTR steps to 0.62 V at 3 us and
    OUTS to 1.62 V at 8 us, and one output node read at 3.5 and 8.5 us."""
    time = [k / 1e7 for k in range(101)]
    rows = [(t, 0.62 if t >= 3e-6 else 0.0, 1.62 if t >= 8e-6 else 0.0) for t in time]
    write_columns(folder, "double_sampled.csv", ["time_s", "outr_v", "outs_v"], rows)
    corners = [(0, 0.6), (3e-6, 0.62), (4e-6, 0.62), (7e-6, 1.62), (8e-6, 1.62), (10e-6, 1.62)]
    write_columns(folder, "reads.csv", ["time_s", "out_v"], [(t, interpolate(t, corners)) for t in time])


# ============================================================================
# Logs and level files
# ============================================================================

def figures(folder):
    write_text(folder, "figures.log", ["Note: x = y", "charge_gain         =  1.99191e+01", "GAIN_ERROR_PCT = 0.0077",
                                       "No. of Data Rows : 10", "reset_residual_v = 5.43e-01 V"])
    write_text(folder, "figures_garbled.log", ["ds_fullscale_v = 1.0e-3e"])


def inl_log(folder, name, outputs, charges=CHARGES, garble=None):
    lines = ["Circuit: inl", "Doing analysis at TEMP = 27.000000"]
    lines += [f"charge_{k}_e = {q}" for k, q in enumerate(charges)]
    lines += [f"ds_{k} = {v:.6e}" for k, v in enumerate(outputs)]
    if garble:
        lines = [line.replace(*garble) for line in lines]
    write_text(folder, name, lines)


def inl(folder):
    """Cycles on a straight line, with one point bent, read in both orders,
    with a garbled value and with the output of the last cycle missing."""
    line = [1e-5 * q for q in CHARGES]
    inl_log(folder, "inl_straight.log", [1e-5 * q + 0.002 for q in CHARGES])
    bent = list(line)
    bent[3] += 0.02
    inl_log(folder, "inl_bent.log", bent)
    low = list(line)
    low[1] -= 0.01
    inl_log(folder, "inl_forward.log", low)
    inl_log(folder, "inl_reversed.log", list(reversed(low)), list(reversed(CHARGES)))
    inl_log(folder, "inl_garbled.log", line, garble=("ds_2 = ", "ds_2 = 0.1x"))
    inl_log(folder, "inl_missing_cycle.log", line[:-1])


def swing_levels(folder):
    levels = {"reset7_v": 0.9, "signal7_v": 2.0, "reset15_v": 0.7, "step_start": 1e-6, "step_period": 1.3e-6,
              "steps": 15}
    write_text(folder, "swing_levels_missing.txt", ["reset7_v = 0.9", "signal7_v = 2.0"])
    lines = [f"{name} = {value}" for name, value in levels.items()]
    write_text(folder, "swing_levels_garbled.txt",
               [line.replace("signal7_v = 2.0", "signal7_v = 2.0.1") for line in lines])


# ============================================================================
# Decks and raw files
# ============================================================================

def raw(folder):
    """The deck whose raw files the reader's tests read, the edits that
    damage them, and a file of bytes that is no raw file at all."""
    deck = ["rc and divider for the raw reader", f"* {HEADER}",
            "vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)",
            "r1 in out 1k",
            "c1 out 0 1n",
            "r2 in mid 3k",
            "r3 mid 0 1k",
            ".control",
            "set num_threads=1",
            "tran 5n 4u",
            "write tran_binary.raw v(out) v(mid)",
            "ac dec 10 1k 10meg",
            "write ac_binary.raw v(out)",
            "set filetype=ascii",
            "write ac_ascii.raw v(out)",
            "setplot tran1",
            "write tran_ascii.raw v(out) v(mid)",
            "set appendwrite",
            "write both.raw v(out)",
            "setplot ac1",
            "write both.raw v(out)",
            ".endc",
            ".end"]
    (folder / "raw_rc.sp").write_text("\n".join(deck) + "\n")

    # raw files are never committed, so the damaged ones are made from the
    # deck's own output by these edits
    damage = ["# The deck's raw files, damaged: the last bytes cut off both transient",
              "# files, a value of the ASCII file garbled, a header word of the binary",
              "# file misspelt, and zero bytes after its end.",
              "",
              "[truncated]",
              'sources    = ["tran_binary.raw", "tran_ascii.raw"]',
              "drop_bytes = 40",
              "",
              "[garbled_value]",
              'source = "tran_ascii.raw"',
              "line   = 5",
              'text   = "\\t1.0x-03"',
              "",
              "[garbled_header]",
              'source = "tran_binary.raw"',
              'old    = "No. Points:"',
              'new    = "No. Pints:"',
              "",
              "[extra_bytes]",
              'source     = "tran_binary.raw"',
              "zero_bytes = 24"]
    write_text(folder, "raw_damage.toml", damage, comment="#")
    (folder / "not_raw.bin").write_bytes(f"{HEADER}\n".encode() + bytes(range(256)) * 4)


def stop_decks(folder):
    """Two copies of a deck that changes trtol at a stop, tight and loose."""
    for name, trtol in (("stop_tight.sp", 7), ("stop_loose.sp", 1000)):
        deck = ["trtol changed at a stop", f"* {HEADER}",
                "vin in 0 sin(0 1 5meg)",
                "r1 in out 1k",
                "c1 out 0 1n",
                ".tran 1n 4u 0 100n",
                ".control",
                "set num_threads=1",
                "stop when time = 2u",
                "run",
                f"option trtol={trtol}",
                "resume",
                "write stop.raw v(out)",
                ".endc",
                ".end"]
        (folder / name).write_text("\n".join(deck) + "\n")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for write in (ramp, pulse, reads, figures, inl, swing_levels, raw, stop_decks):
        write(folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
