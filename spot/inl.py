# ============================================================================
# inl.py: integral nonlinearity from the inl bench's cycles
# ============================================================================
"""Reads $SIGNOFF_DIR/run.log of the inl deck, whose lines `charge_K_e = N` and
`ds_K = V` give each cycle's input charge in electrons and double-sampled
output in volts, and prints `inl_pct` against the best-fit line over the
input range, as a percentage of the fitted full-scale output."""

import os
import re
import sys
from pathlib import Path

from spot.measure import MeasureError, inl_percent

LINE = re.compile(r"^\s*(charge_(\d+)_e|ds_(\d+))\s*=\s*(\S+)\s*$")


class InlError(ValueError):
    """A log that is missing, garbled or short of cycles."""


def read_cycles(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise InlError(f"cannot read {path}: {error.strerror}") from None
    charges, outputs = {}, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[4])
        except ValueError:
            raise InlError(f"{path}: garbled value in '{line.strip()}'") from None
        if match[2] is not None:
            charges[int(match[2])] = value
        else:
            outputs[int(match[3])] = value
    if not charges or sorted(charges) != sorted(outputs):
        raise InlError(f"{path}: cycles with a charge {sorted(charges)} and with an output {sorted(outputs)} differ")
    cycles = sorted(charges)
    return [charges[k] for k in cycles], [outputs[k] for k in cycles]


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise InlError("SIGNOFF_DIR is not set")
        charges, outputs = read_cycles(Path(folder) / "run.log")
        linearity = inl_percent(charges, outputs)
    except (InlError, MeasureError) as error:
        print(f"spot.inl: {error}", file=sys.stderr)
        return 1
    print(f"inl_pct = {linearity.percent:.4g}")
    print(f"gain_v_per_ke = {linearity.slope * 1000:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
