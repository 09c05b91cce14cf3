# ============================================================================
# logic.py: sequencer testbench and reset test in Icarus
# ============================================================================
"""Compiles and runs tb/spot_seq_tb.sv and tb/spot_seq_reset_tb.sv against
rtl/spot_seq.sv, and prints `failures` and `reset_unknowns` for the logic
bench. Exits non-zero when either simulation cannot be built or run, or when
its log lacks a clean figure."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/spot_seq.sv"
TIMEOUT_S = 300

# bench, testbench top, the figure it prints, the figure printed here
RUNS = [
    ("spot_seq_tb", "tb/spot_seq_tb.sv", "logic.failures", "failures"),
    ("spot_seq_reset_tb", "tb/spot_seq_reset_tb.sv", "reset_unknowns", "reset_unknowns"),
]


class LogicError(RuntimeError):
    """A simulation that did not build or run, or a log without its figure."""


def read_figure(text, name):
    """The count printed once as `name = N` in an Icarus log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    values = [match[1] for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise LogicError(f"{name} is missing from the simulation log")
    if len(values) > 1:
        raise LogicError(f"{name} is printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"garbled {name} '{values[0]}'")
    return int(values[0])


def run(command, log):
    # Icarus takes TEMP as its temporary folder, and make exports TEMP=0 to
    # its recipes.
    environment = {key: value for key, value in os.environ.items() if key != "TEMP"}
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{command[0]} did not run: {error}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return text


def simulate(folder, top, testbench, figure):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", top, testbench, RTL],
        folder / f"{top}_compile.log")
    return read_figure(run(["vvp", "-n", str(image)], folder / f"{top}.log"), figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, testbench, figure, printed in RUNS:
            figures[printed] = simulate(folder, top, testbench, figure)
    except LogicError as error:
        print(f"spot.logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
