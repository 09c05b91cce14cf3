# ============================================================================
# raw.py: reader of ngspice raw files
# ============================================================================
"""Read ngspice raw files, binary or ascii, real or complex, one or more plots.

Every defect of the file (missing, truncated, garbled) raises RawError, and so
does a request for a vector that the plot does not hold.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read, or a vector that it does not hold."""


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list
    units: list
    data: dict = field(repr=False)

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.data[self.names[0]]

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawError(f"vector '{name}' not in plot '{self.name}' "
                           f"(has {', '.join(self.names)})")
        return self.data[key]

    def _key(self, name):
        wanted = name.lower()
        for candidate in (wanted, f"v({wanted})"):
            for key in self.names:
                if key.lower() == candidate:
                    return key
        return None


# ============================================================================
# Header
# ============================================================================

def _header_field(lines, label, path):
    for line in lines:
        if line.lower().startswith(label.lower() + ":"):
            return line.split(":", 1)[1].strip()
    raise RawError(f"{path}: header has no '{label}' line")


def _parse_header(text, path):
    lines = text.splitlines()
    title = _header_field(lines, "Title", path)
    name = _header_field(lines, "Plotname", path)
    flags = _header_field(lines, "Flags", path).lower()
    try:
        nvars = int(_header_field(lines, "No. Variables", path))
        npoints = int(_header_field(lines, "No. Points", path))
    except ValueError as error:
        raise RawError(f"{path}: bad count in header ({error})") from None
    if nvars < 1 or npoints < 0:
        raise RawError(f"{path}: bad counts {nvars} variables, {npoints} points")

    start = next((i for i, line in enumerate(lines)
                  if line.lower().startswith("variables:")), None)
    if start is None:
        raise RawError(f"{path}: header has no variable list")
    rows = lines[start + 1:start + 1 + nvars]
    names, units = [], []
    for index, row in enumerate(rows):
        parts = row.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f"{path}: garbled variable line '{row.strip()}'")
        names.append(parts[1])
        units.append(parts[2])
    if len(names) != nvars:
        raise RawError(f"{path}: {len(names)} variables listed, {nvars} declared")
    return title, name, flags, names, units, npoints


# ============================================================================
# Values
# ============================================================================

def _binary_values(blob, offset, nvars, npoints, is_complex, path):
    width = 16 if is_complex else 8
    size = nvars * npoints * width
    if len(blob) - offset < size:
        raise RawError(f"{path}: truncated, {len(blob) - offset} of {size} data bytes")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(npoints, nvars), offset + size


def _number(token, is_complex, path):
    try:
        if is_complex:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise RawError(f"{path}: garbled value '{token}'") from None


def _ascii_values(blob, offset, nvars, npoints, is_complex, path):
    end = blob.find(b"\nTitle:", offset)
    end = len(blob) if end < 0 else end + 1
    tokens = blob[offset:end].decode("latin-1").split()
    if len(tokens) != npoints * (nvars + 1):
        raise RawError(f"{path}: {len(tokens)} ascii tokens, expected "
                       f"{npoints * (nvars + 1)} (truncated or garbled)")
    values = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    for point in range(npoints):
        row = tokens[point * (nvars + 1):(point + 1) * (nvars + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: point {point} is labelled '{row[0]}'")
        values[point] = [_number(token, is_complex, path) for token in row[1:]]
    return values, end


# ============================================================================
# Files
# ============================================================================

def read_raw(path):
    """All plots of a raw file, in file order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror}") from None
    if not blob.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file")

    plots, offset = [], 0
    while offset < len(blob):
        markers = [(blob.find(tag, offset), tag) for tag in (b"Binary:\n", b"Values:\n")]
        markers = [(position, tag) for position, tag in markers if position >= 0]
        if not markers:
            raise RawError(f"{path}: plot without Binary: or Values: section")
        position, tag = min(markers)
        header = blob[offset:position].decode("latin-1")
        title, name, flags, names, units, npoints = _parse_header(header, path)
        is_complex = "complex" in flags
        reader = _binary_values if tag == b"Binary:\n" else _ascii_values
        values, offset = reader(blob, position + len(tag), len(names), npoints,
                                is_complex, path)

        scale = values[:, 0].real
        if npoints and not np.all(np.isfinite(scale)):
            raise RawError(f"{path}: scale '{names[0]}' holds non-finite values")
        data = {}
        for column, key in enumerate(names):
            vector = values[:, column]
            # ngspice writes every vector of a complex plot as complex, the scale too
            data[key] = vector.real.copy() if column == 0 else vector.copy()
        plots.append(Plot(title, name, flags, names, units, data))

        while offset < len(blob) and blob[offset:offset + 1] in b"\r\n":
            offset += 1
        if offset < len(blob) and not blob.startswith(b"Title:", offset):
            raise RawError(f"{path}: {len(blob) - offset} stray bytes after plot '{name}'")
    return plots


def read_plot(path, name=None):
    """One plot: the only one, or the one whose name starts with name."""
    plots = read_raw(path)
    if name is None:
        if len(plots) != 1:
            raise RawError(f"{path}: {len(plots)} plots, name the one wanted")
        return plots[0]
    matches = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(matches) != 1:
        found = ", ".join(plot.name for plot in plots)
        raise RawError(f"{path}: {len(matches)} plots named '{name}' (found {found})")
    return matches[0]
