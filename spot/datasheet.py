# ============================================================================
# datasheet.py: channel datasheet from a sign-off run
# ============================================================================
"""python -m spot.datasheet [--out doc]: writes datasheet.md and its curves
from the last `signoff run` of every configuration in signoff/, the model
fitted in that run, and two channel runs at typ over temperature that it
makes itself. It fails when a report is missing or garbled, or was made from
sources that differ from the working tree."""

import argparse
import csv
import hashlib
import json
import math
import shutil
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from spot import measure, model, records
from spot.inl import InlError, read_cycles
from spot.measure import MeasureError, inl_percent, read_values
from spot.phases import draw as draw_phases

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["spot", "spot_integrator", "spot_sink"]
DRAWN = ["spot_integrator", "spot_sink"]
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
TEMPERATURE_RUNS = [0, 70]
DPI = 80

# The limits' descriptions are fixed, so what a figure counts beyond them is
# added here.
ABOUT_ADDED = {
    "current": "counting a thousandth of the reset-level servo with its IREF_RST and of the row drivers, "
               "which 1,000 columns share",
}


class DatasheetError(ValueError):
    """A sign-off run that is missing, garbled or of other sources."""


def log_figures(path):
    """{name: value} of the `name = number` lines of an ngspice log."""
    try:
        return measure.log_figures(Path(path).read_text(errors="replace"))
    except OSError:
        raise DatasheetError(f"{path} is missing") from None
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}") from None


# ============================================================================
# The run
# ============================================================================

def load_report(build, name):
    path = build / "signoff" / name / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"{path} is missing: run `signoff run signoff/{name}.toml` first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled JSON ({error.msg})") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' section")
    return report


def stale_inputs(report, root):
    """Sources whose content differs from what the run read."""
    stale = []
    for name, digest in report["inputs"].items():
        path = root / name
        try:
            actual = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError:
            stale.append(name)
            continue
        if actual != digest:
            stale.append(name)
    return stale


def git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def run_name(root, reports, build):
    """Commit and date of the sign-off runs, which must match the tree."""
    for name, report in reports.items():
        stale = stale_inputs(report, root)
        if stale:
            raise DatasheetError(f"the sign-off run of {name} read other sources than the tree "
                                 f"({', '.join(stale[:4])}): run `signoff run signoff/{name}.toml` again")
    commit = git(root, "rev-parse", "--short", "HEAD")
    tracked = sorted({name for report in reports.values() for name in report["inputs"]
                      if not name.startswith("build/")})
    changed = git(root, "status", "--porcelain", "--", *tracked) if tracked else ""
    stamp = max((build / "signoff" / name / "report.json").stat().st_mtime for name in reports)
    date = datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d")
    where = f"commit {commit}" + (" with uncommitted changes" if changed else "")
    return f"sign-off run of {where} on {date}"


# ============================================================================
# Rows, values and tags
# ============================================================================

def load_rows(root):
    """[[spec]] rows of the lock's limits and of the project's configuration,
    and the lock's corners by name."""
    rows, corners = [], {}
    for path, own in ((root / "signoff" / "spot.limits.toml", False), (root / "signoff" / "spot.toml", True)):
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows += [{**spec, "own": own} for spec in config.get("spec", [])]
        corners.update({corner["name"]: corner for corner in config.get("corner", [])})
    return rows, corners


def row_named(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    raise DatasheetError(f"no row {name} in the configuration")


def load_values(spec_folder):
    """values.csv of the run as {row: {corner: [value, ...]}}; a statistic
    over samples can give two values at one corner (both sides of the mean)."""
    path = spec_folder / "values.csv"
    values = {}
    try:
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                corner = line["where"].replace(",", " ").split()[0]
                values.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    except OSError:
        raise DatasheetError(f"{path} is missing") from None
    except (KeyError, ValueError, IndexError, TypeError):
        raise DatasheetError(f"{path}: garbled line") from None
    return values


def instantiated(deck_text, subcircuits):
    """Subcircuits that a deck instantiates, followed through their bodies."""
    def calls(text):
        names = set()
        for line in text.splitlines():
            if line[:1] in "xX":
                tokens = [token for token in line.split() if "=" not in token]
                if len(tokens) > 1:
                    names.add(tokens[-1])
        return names

    seen, todo = set(), calls(deck_text)
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        todo |= calls(subcircuits.get(name, ""))
    return seen


def subcircuit_bodies(text):
    bodies, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            name, lines = words[1], []
        elif words[:1] and words[0].lower() == ".ends" and name:
            bodies[name] = "\n".join(lines)
            name = None
        elif name:
            lines.append(line)
    return bodies


def bench_tag(folder):
    """extracted when a run of the bench simulates a drawn block, as the run
    folder's cells.spice says that it holds its extracted netlist."""
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    for run in runs:
        cells = run / "cells.spice"
        if not cells.exists():
            continue
        text = cells.read_text(errors="replace")
        decks = [path.read_text(errors="replace") for path in run.glob("*.sp")]
        used = set().union(*(instantiated(deck, subcircuit_bodies(text)) for deck in decks))
        drawn = [name for name in DRAWN if name in used and f"* {name}, extracted" in text]
        return "extracted" if drawn else "schematic"
    return None


TAGS = {"model": "model", "logic": "RTL", "flow": "routed"}


def row_tag(row, spec_folder):
    bench = row["figure"].split(".")[0]
    if bench in TAGS:
        return TAGS[bench]
    tag = bench_tag(spec_folder / bench)
    if tag is None:
        raise DatasheetError(f"no run folder of bench {bench} for row {row['name']}")
    return tag


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def margin(row, worst):
    """Distance of the worst figure inside its limit, negative outside."""
    sides = []
    if "min" in row:
        sides.append(worst - row["min"])
    if "max" in row:
        sides.append(row["max"] - worst)
    return min(sides)


def worst_of(row, figures):
    figures = list(figures)
    if "min" in row and "max" in row:
        return min(figures, key=lambda value: margin(row, value))
    return min(figures) if "min" in row else max(figures)


def number(value):
    if value == 0:
        return "0"
    size = abs(value)
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 0.1:
        return f"{value:.3f}"
    return f"{value:.2g}"


def status_of(report, name):
    for item in report["checks"].get("spec", {}).get("items", []):
        if item["name"] == name:
            if item["status"] == "pass":
                return "met"
            return "not met" + (", pending" if item.get("pending") else "")
    # stretch rows gate nothing and are reported among the notes
    mark = f"stretch row {name}, "
    for note in report["checks"].get("spec", {}).get("notes", []):
        if note.startswith(mark):
            return "met" if note[len(mark):].startswith("met") else "not met"
    raise DatasheetError(f"the report has no item for row {name}")


# ============================================================================
# Curves
# ============================================================================

def finish(figure, axis, path, labels, note, grid="both", legend="best"):
    """Labels, grid, legend and the run's note, then the PNG."""
    xlabel, ylabel, title = labels
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(axis=grid, alpha=0.3)
    axis.legend(fontsize=7, loc=legend)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def temperature_runs(root, build):
    """Charge gain at typ over temperature, from channel runs made here."""
    gains = {}
    for temp in TEMPERATURE_RUNS:
        out = build / "datasheet" / f"typ_{temp}C"
        shutil.rmtree(out, ignore_errors=True)
        command = ["signoff", "sim", "signoff/spot.toml", "channel", "--corner", "typ",
                   "--at", f"temp={temp}", "--out", str(out)]
        # the verdict of a typical-only row does not bear on the figure
        subprocess.run(command, cwd=root, capture_output=True, text=True)
        logs = list((out / "spec" / "channel").glob("*/run.log"))
        if len(logs) != 1:
            raise DatasheetError(f"the channel run at typ, {temp} C, left no log in {out}")
        figures = log_figures(logs[0])
        if "charge_gain" not in figures:
            raise DatasheetError(f"{logs[0]}: no charge_gain")
        gains[temp] = figures["charge_gain"]
    return gains


def plot_gain(values, extra, corners, rows, path, run):
    gain = {name: value for name, (value,) in values["gain_corners"].items()}
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, label, alpha in (("gain_corners", "every corner", 0.06), ("gain_typ", "typical", 0.10)):
        row = row_named(rows, name)
        axis.axhspan(row["min"], row["max"], color="green", alpha=alpha, label=f"{label}, {limit_text(row)}")
    lines = {"ss": [], "tt": [], "ff": []}
    for name in CORNERS:
        corner = corners[name]
        lines[corner["process"]].append((corner["temp"], gain[name], corner["vdd"]))
    for temp, value in extra.items():
        lines["tt"].append((temp, value, corners["typ"]["vdd"]))
    for process, points in lines.items():
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], "o-",
                  label=f"{process}, {points[0][2]:g} V")
    axis.set_ylim(13, 27)
    finish(figure, axis, path, ("temperature (C)", "charge gain G_i", "charge gain at a 1 us read window"),
           f"extracted core; {run}", legend="lower right")


def plot_inl(spec_folder, path, run, bench="inl", title="integral nonlinearity, ts_code 7"):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name in CORNERS:
        log = spec_folder / bench / name / "run.log"
        try:
            charges, outputs = read_cycles(log)
            fit = inl_percent(charges, outputs)
        except (InlError, MeasureError) as error:
            raise DatasheetError(f"{bench} at {name}: {error}") from None
        charges, outputs = np.array(charges), np.array(outputs)
        span = abs(fit.slope) * (charges.max() - charges.min())
        error = 100 * (outputs - (fit.slope * charges + fit.offset)) / span
        axis.plot(charges / 1e3, error, "o-", ms=3, label=f"{name}, {fit.percent:.2f} %")
    axis.axhline(0, color="gray", lw=0.8)
    finish(figure, axis, path, ("input charge (thousand electrons)", "deviation from the best-fit line (% of full scale)",
                                title), f"extracted core; {run}")


NOISE_TERMS = [("noise_sink_sample_e", "sink sample"), ("noise_amplifier_e", "integrator and hold"),
               ("noise_read_e", "read"), ("noise_reset_e", "column reset"), ("noise_vref_e", "VREF")]


def vref_pins(spec_folder):
    """The pin table with VREF's noise density, as the noise bench carries it."""
    path = spec_folder / "noise" / "typ" / "noise.txt"
    try:
        scalars = read_values(path)
        white, corner = scalars["vref_white"], scalars["vref_corner"]
    except (MeasureError, KeyError) as error:
        raise DatasheetError(f"{path}: no VREF density ({error})") from None
    density = (f"; its source must stay within {white * 1e9:.2g} nV/sqrt(Hz) white, "
               f"with a 1/f corner at most {corner:g} Hz")
    return [(pin, kind, level, function + density if pin == "VREF" else function)
            for pin, kind, level, function in PINS]


def noise_terms(spec_folder):
    log = spec_folder / "noise" / "typ" / "post.log"
    try:
        figures = read_values(log)
    except MeasureError as error:
        raise DatasheetError(f"noise: {error}") from None
    missing = [key for key, _ in NOISE_TERMS if key not in figures] + \
        [key for key in ("input_noise_e", "row_noise_e", "pixel_noise_e", "noise_servo_e")
         if key not in figures]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    return figures


def modelled_noise(terms):
    """The model's terms gathered as the noise bench prints them."""
    def total(*names):
        return math.sqrt(sum(terms[name] ** 2 for name in names))

    try:
        return {"sink sample": terms["sink_sample_e"],
                "integrator and hold": total("integrator_e", "hold_e"),
                "read": total("pixel_e", "sink_running_e"),
                "column reset": terms["column_reset_e"],
                "total": math.sqrt(sum(value ** 2 for value in terms.values()))}
    except KeyError as error:
        raise DatasheetError(f"the model has no noise term {error.args[0]}") from None


def plot_noise(figures, modelled, limit, path, run):
    labels = [label for _, label in NOISE_TERMS] + ["total"]
    bench = [figures[key] for key, _ in NOISE_TERMS] + [figures["input_noise_e"]]
    figure, axis = plt.subplots(figsize=(6, 3.8))
    place = np.arange(len(labels))
    axis.bar(place - 0.2, bench, 0.4, label="noise bench, .noise (extracted)")
    if modelled:
        axis.bar(place + 0.2, [modelled.get(label, np.nan) for label in labels], 0.4, label="model")
    axis.axhline(limit, color="red", ls="--", lw=1, label=f"limit, {limit:g} e")
    axis.set_xticks(place, labels, fontsize=7)
    finish(figure, axis, path, ("", "input-referred noise (e rms)", "noise by term in array operation, typ, ts_code 7"),
           run, grid="y")


def plot_wakeup(spec_folder, path, run):
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name in CORNERS:
        folder = spec_folder / "wakeup" / name
        data = folder / "wakeup_out.txt"
        edge = log_figures(folder / "run.log")
        try:
            table = np.loadtxt(data)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"wakeup at {name}: {error}") from None
        if table.ndim != 2 or table.shape[1] != 4 or "wake_us" not in edge or "pd_edge" not in edge:
            raise DatasheetError(f"{data}: expected time, OUT waking, time, OUT awake")
        time = (table[:, 0] - edge["pd_edge"]) * 1e6
        window = (time > -0.2) & (time < 2.5)
        difference = (table[window, 1] - table[window, 3]) * 1e3
        axis.plot(time[window], difference, lw=1, label=f"{name}, {edge['wake_us']:.2f} us")
    axis.axhspan(-1, 1, color="green", alpha=0.1, label="1 mV")
    axis.set_ylim(-20, 20)
    finish(figure, axis, path, ("time after the power-up edge (us)", "OUT against the awake run (mV)",
                                "wake-up out of a repeated row's sleep"), f"extracted core; {run}")


def layout_size(gds):
    import gdstk

    library = gdstk.read_gds(str(gds))
    top = library.top_level()
    if len(top) != 1:
        raise DatasheetError(f"{gds}: expected one top cell")
    (x0, y0), (x1, y1) = top[0].bounding_box()
    return x1 - x0, y1 - y0


UNITS = {"pct_mv": "%/mV", "us": "uS", "ms": "mS", "ua": "uA", "kohm": "kOhm", "db": "dB", "pct": "%",
         "ff": "fF", "pf": "pF", "e": "e rms", "mv": "mV", "uv": "uV", "mhz": "MHz"}


def whole_feedback(values, spec_folder):
    """Lines on the charge gain counted on the whole feedback capacitance."""
    path = spec_folder / "noise" / "typ" / "noise.txt"
    try:
        scalars = read_values(path)
        c_f, c_total = scalars["cf"], scalars["cf_total"]
        (gain,) = values["gain_typ"]["typ"]
    except (MeasureError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path} or gain_typ at typ: {error}") from None
    return [
        "The rows count the output charge on C_F's nine units, "
        f"{c_f * 1e15:.1f} fF at typ. The whole",
        "capacitance between OUT and the column, read by the noise bench at 100 kHz",
        f"on the extracted integrator, is {c_total * 1e15:.1f} fF, so the charge that leaves the",
        f"column is {gain * c_total / c_f:.2f} times the input charge where the row reads {gain:.2f}.",
    ]


def typ_figures(spec_folder, bench, names):
    """The named figures of a bench's run log at typ, in order."""
    path = spec_folder / bench / "typ" / "run.log"
    figures = log_figures(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def range_change(spec_folder, run):
    """Lines on the frame that pairs reads of two ranges, from its bench at typ."""
    first, second, mixed, reverse = typ_figures(
        spec_folder, "range_change", ("ds_range1_v", "ds_range2_v", "ds_mixed_v", "ds_reverse_v"))
    return [
        "A pixel's reset read and its signal read lie a frame apart, so the first",
        "frame read after gain changes pairs reset reads of the old range with",
        "signal reads of the new one. That frame must be discarded, and the next one",
        "is wholly in the new range. In the range change bench at typ "
        f"({run}), 100,000",
        f"electrons read {first:.3f} V in the first range and {second:.3f} V in the second, "
        f"but {mixed:.3f} V",
        f"with the reset read in the first and the signal read in the second, and {reverse:.3f} V",
        "the other way round, because each range leaves its own reset residual on",
        "its own capacitance.",
    ]


def first_frame(spec_folder, run):
    """Lines on the held gate's walk from the smear bench's dark rows at typ."""
    first, second, last, _, rows = typ_figures(
        spec_folder, "smear", ("gate_first_step_e", "gate_second_step_e", "gate_last_step_e", "gate_walk_mv",
                               "walk_rows"))
    rows = int(round(rows))
    lines = [
        "Only the first wake after rst_n acquires the sink gate directly, and every",
        "later row moves it by charge sharing. The gate therefore walks from the",
        "acquired level to its periodic one during the first frame. A share falls",
        "between a row's reset read and its signal read, so the gate's step at it",
        "is read as signal in that row. In the smear bench's dark run of "
        f"{rows} rows at typ ({run}), the step referred to the input is "
        f"{first:.0f} e in the first row, {second:.1f} e in the second and {last:.1f} e in row {rows}.",
    ]
    if second * last > 0 and abs(last) < abs(second):
        ratio = (last / second) ** (1 / (rows - 2))
        below = rows + math.log(abs(last)) / -math.log(ratio) if abs(last) > 1 else rows
        lines += [
            f"The step falls by {(1 - ratio) * 100:.1f} % a row, so it stays above 1 e for about",
            f"{below:.0f} rows. The first frame after reset must be discarded, and from the",
            "second frame the gate is periodic.",
        ]
    else:
        lines += ["The steps do not decay geometrically in this run, so the first frame after",
                  "reset must be discarded and the walk is not extrapolated."]
    return lines + [
        "",
        "The benches that judge reads start the held gate below its level. After a",
        "supply ramp every level shifter comes up asserted, so SMP and ACQ are closed",
        "while PD holds the replica off, and the auxiliary amplifier drives the held",
        "gate far above its level. The first wake's acquisition must then pull the",
        "gate down through the amplifier's NMOS mirror, and at slow_hot it does not",
        "finish before the first read. The first rows of the first frame after",
        "power-up therefore read saturated, until charge sharing has walked the gate",
        "back to its level.",
    ]


def model_figures(spec_folder):
    """The model bench's printed figures, with the unit that each name ends in."""
    figures = log_figures(spec_folder / "model" / "typ" / "command.log")
    if "gain_error_pct" not in figures:
        raise DatasheetError("the model bench's log has no gain_error_pct")
    rows = []
    for name, value in figures.items():
        suffix = next((key for key in UNITS if name.endswith("_" + key)), None)
        stem = name[:-len(suffix) - 1] if suffix else name
        rows.append([stem, f"{value:.5g}", UNITS.get(suffix, "")])
    return rows


# ============================================================================
# The document
# ============================================================================

DESCRIPTION = """\
spot-readout is the column readout channel of a current-mediated active pixel
for an X-ray fluoroscopy imager, in IHP SG13G2 with sg13_hv devices on 3.3 V
and 1.2 V logic. The selected pixel turns the voltage on its 1 pF detector
node into a column current. A cascoded baseline sink, copied from a replica
pixel at the reset level, removes the pixel's bias current, and a
folded-cascode integrator collects the rest on 320 fF of cap_cmim for a read
window T_S of (ts_code + 1) ticks of 125 ns, or on 1.28 pF in the second
gain range, where 400,000 electrons give 1.0 V. A buffer copies the integrator's
output onto two switched holds, and the double-sampled output is
V(OUTS) - V(OUTR), 1.0 V at 100,000 electrons and ts_code 7. A servo shared
by the array sets the reset level VRST so that a replica pixel keeps a set
transconductance, which holds the charge gain G_i = gm·T_S/C_PIX near 20
over process, supply and temperature. The amplifiers sleep between rows and
wake within the first ticks of a row. A SystemVerilog sequencer drives the
channel from one start pulse."""

DIAGRAM = """\
 detector 1 pF     row lines RST, SEL
        |          +------------+
        +-- PIX ---| spot_pixel |-- COL --+-------------------+
                   +------------+         |                   |
                                   +------+-----+   +---------+-------+
                      VRST ------->| spot_sink  |   | spot_integrator |-- OUT --> spot_hold --> OUTR, OUTS
                                   +------------+   +-----------------+
 clk, rst_n, start, ts_code, gain --> spot_seq --> spot_lvlshift --> PD, EN, IRST, SMP, ACQ, SHR, SHS, RNG
 IREF --> spot_bias;  IREF_RST, VREF --> spot_vrst --> VRST (array-wide)"""

PINS = [
    ("COL", "analog in", "3.3 V", "column line from the selected pixel"),
    ("OUTR", "analog out", "3.3 V", "held reset-level read, 2 pF load"),
    ("OUTS", "analog out", "3.3 V", "held signal read, 2 pF load"),
    ("OUT", "analog out", "3.3 V", "integrator output, for test only"),
    ("VREF", "analog in", "0.6 V", "integrator, hold and servo reference, shared by the array"),
    ("VRST", "analog in", "3.3 V", "reset level from spot_vrst, shared by the array"),
    ("IREF", "current in", "2 uA", "bias reference of spot_bias, one a column"),
    ("PD_LV, EN_LV, IRST_LV, SMP_LV, ACQ_LV, SHR_LV, SHS_LV, RNG_LV", "digital in", "1.2 V",
     "sequencer outputs, level-shifted inside the column"),
    ("VDD, VDDLV, VSS", "supply", "3.3 V, 1.2 V, 0 V", "analog supply, logic supply, ground"),
    ("IREF_RST", "current in", "2 uA", "spot_vrst reference, one an array"),
    ("FAST", "digital in", "3.3 V", "spot_vrst start-up mode, held high for 3 ms after the chip's reset, low in operation"),
    ("clk", "digital in", "1.2 V", "sequencer clock, 8 MHz (125 ns tick)"),
    ("rst_n", "digital in", "1.2 V", "sequencer reset, active low"),
    ("start", "digital in", "1.2 V", "starts a read, two a row, taken only in sleep"),
    ("ts_code[3:0]", "digital in", "1.2 V", "read window (ts_code + 1) x 125 ns, latched at a cycle's first start"),
    ("gain", "digital in", "1.2 V", "gain range, high for the second, latched with ts_code"),
    ("valid", "digital out", "1.2 V", "OUTR and OUTS hold a row"),
    ("pd, en, irst, smp, acq, shr, shs, rng", "digital out", "1.2 V", "to the column's *_LV pins; rng is the latched gain"),
    ("rst, sel", "digital out", "1.2 V", "to the row drivers of RST and SEL"),
]

TIMING = [
    ("wake, first start", "0 to 15", "PD low; SEL and EN 3 to 13; RST 4 to 11"),
    ("wake, second start", "0 to 15", "PD low; SMP 0 to 12; SEL and EN 3 to 13"),
    ("read window", "0 to T_S - 1", "SEL and EN; IRST open from here to the end of the read"),
    ("hold", "T_S to T_S + 11", "SHR after the first start, SHS after the second"),
    ("power-down", "T_S + 13", "PD and IRST asserted, one tick after the hold opens"),
]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def spec_table(rows, values, report, spec_folder, stretch=False, own=False):
    lines = []
    for row in rows:
        if row.get("stretch", False) != stretch or row["own"] != own:
            continue
        figures = values.get(row["name"])
        if not figures:
            raise DatasheetError(f"the run has no value for row {row['name']}")
        worst_at = {name: worst_of(row, corner) for name, corner in figures.items()}
        worst = worst_of(row, worst_at.values())
        cells = [number(worst_at[name]) if name in worst_at else "" for name in CORNERS]
        extra = [key for key in figures if key not in CORNERS]
        if extra:
            raise DatasheetError(f"row {row['name']}: values at {', '.join(extra)}")
        lines.append([f"{row['name']} ({row.get('unit', '') or '-'})", limit_text(row), *cells,
                      number(margin(row, worst)), status_of(report, row["name"]),
                      row_tag(row, spec_folder)])
    header = ["row (unit)", "limit", *CORNERS, "margin", "status", "tag"]
    return table(header, lines)


def about_table(rows):
    described = [[row["name"], ", ".join(filter(None, (row["about"], ABOUT_ADDED.get(row["name"]))))]
                 for row in rows]
    return table(["row", "what is measured"], described)


def write(root, build, out):
    reports = {name: load_report(build, name) for name in CONFIGS}
    run = run_name(root, reports, build)
    spec_folder = build / "signoff" / "spot" / "spec"
    rows, corners = load_rows(root)
    values = load_values(spec_folder)

    pictures = out / "datasheet"
    pictures.mkdir(parents=True, exist_ok=True)

    # model of the run
    parameters = model.load(spec_folder / "model" / "typ" / "model.json")
    model_folder = build / "datasheet" / "model"
    model_folder.mkdir(parents=True, exist_ok=True)
    full_scale = records.linearity(parameters, model_folder)
    floor = records.photon_transfer(parameters, model_folder)
    for name in ("linearity.png", "photon_transfer.png"):
        shutil.copy(model_folder / name, pictures / f"model_{name}")
    terms = model.noise_terms(parameters)

    # curves of the run
    gains = temperature_runs(root, build)
    plot_gain(values, gains, corners, rows, pictures / "gain_temperature.png",
              run + ", typ at 0 and 70 C from runs of `make datasheet`")
    plot_inl(spec_folder, pictures / "inl.png", run)
    plot_inl(spec_folder, pictures / "range2_inl.png", run, bench="range2_inl",
             title="integral nonlinearity, second range, ts_code 7")
    noise = noise_terms(spec_folder)
    noise_limit = row_named(rows, "noise")["max"]
    plot_noise(noise, modelled_noise(terms), noise_limit, pictures / "noise_terms.png", run)
    plot_wakeup(spec_folder, pictures / "wakeup.png", run)
    raw = spec_folder / "channel" / "typ" / "channel.raw"
    draw_phases(raw, pictures / "channel_typ.png", f"channel at typ, extracted core, {run}")
    areas = []
    for name in DRAWN:
        picture = build / "layout" / f"{name}.png"
        if not picture.exists():
            raise DatasheetError(f"{picture} is missing: run `make layout`")
        shutil.copy(picture, pictures / f"layout_{name}.png")
        width, height = layout_size(build / "layout" / f"{name}.gds")
        checks = reports[name]["checks"]
        areas.append([name, f"{width:.1f} x {height:.1f}",
                      f"{reports[name]['figures'][f'{name}.area_um2']:,.0f}",
                      checks["drc"]["status"], checks["lvs"]["status"], reports[name]["verdict"]])

    # ---------------------------------------------------------------- text
    text = [
        "# spot-readout datasheet",
        "",
        f"Written by `make datasheet` (spot/datasheet.py) from the {run}; edit the",
        "generator, not this file. Every figure is tagged: extracted (the drawn",
        "spot_integrator and spot_sink simulated with the wiring capacitance of their",
        "extraction, the other blocks as schematics), schematic, model (the Python",
        "model fitted in the same run), RTL (the sequencer's logic in Icarus) or",
        "routed (the sequencer after the stock OpenROAD flow).",
        "",
        "## 1 Description",
        "",
        DESCRIPTION,
        "",
        "## 2 Block diagram",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        "## 3 Pins",
        "",
        "The column's pins are those of spot_column, and the array-wide and sequencer",
        "pins follow them.",
        "",
        table(["pin", "type", "level", "function"], vref_pins(spec_folder)),
        "",
        "## 4 Sequencer timing",
        "",
        "spot_seq counts 125 ns ticks of clk. A start that arrives in sleep begins a",
        "wake of 16 ticks and a read, and a start at any other time is ignored. The",
        "first start of a cycle latches ts_code and gives the reset-level read, and",
        "the second gives the signal read with the same T_S. The table below gives",
        "each line's ticks, counted from the start of its phase.",
        "",
        table(["phase", "ticks", "lines asserted"], TIMING),
        "",
        "The first start of a cycle also latches gain, and rng follows it from the",
        "tick that begins that wake until the next cycle's first start.",
        "",
        "The sink samples in the second wake, which resets no row, so VRST has",
        "recovered from the last row's reset. Only the first wake after rst_n",
        "samples too, with ACQ asserted beside SMP, and drives the sink gate",
        "directly to its level before the first read when the gate starts below that",
        "level (section 4.1 gives the first wake after a supply ramp). Every later",
        "sample updates the gate by charge sharing. VALID rises as SHS opens at",
        "the end of the signal read, and stays high until the next accepted start.",
        "",
        "### 4.1 First frame after reset",
        "",
        *first_frame(spec_folder, run),
        "",
        "### 4.2 First frame after a change of gain",
        "",
        *range_change(spec_folder, run),
        "",
        "## 5 Operating conditions",
        "",
        "The channel is specified over the corners below, which the sign-off run",
        "simulates. Each output is loaded by 2 pF, the detector is 1 pF with an input",
        "of 1,000 to 100,000 electrons, and a row lasts 33.3 us.",
        "",
        table(["corner", "devices", "VDD (V)", "vdd_lv (V)", "temperature (C)", "passives"],
              [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['params']['vdd_lv']:g}",
                f"{corner['temp']:g}", corner.get("res", "typ")] for name, corner in corners.items()]),
        "",
        "## 6 Electrical characteristics",
        "",
        "The table below holds every row of the specification at each corner that it",
        f"names, from the {run}. The margin is the distance of the worst",
        "figure inside its limit, negative where the limit is missed.",
        "",
        spec_table(rows, values, reports["spot"], spec_folder),
        "",
        "The stretch rows are printed and gate nothing.",
        "",
        spec_table(rows, values, reports["spot"], spec_folder, stretch=True),
        "",
        "The project's own rows hold the blocks' loops, start-up and timing.",
        "",
        spec_table(rows, values, reports["spot"], spec_folder, own=True),
        "",
        "Each row measures the following.",
        "",
        about_table([row for row in rows if not row.get("stretch")]),
        "",
        f"The verdict of that run was SIGNOFF {reports['spot']['verdict']} for the channel.",
        "Rows that are not met stand in signoff/pending with their reasons.",
        "",
        "## 7 Drawn blocks",
        "",
        "The integrator and the sink are drawn from the kit's PCells (`make layout`),",
        "and each is signed off on its own.",
        "",
        table(["block", "size (um)", "area (um2)", "DRC", "LVS", "verdict"], areas),
        "",
        "![spot_integrator](datasheet/layout_spot_integrator.png)",
        "![spot_sink](datasheet/layout_spot_sink.png)",
        "",
        "## 8 Characteristic curves",
        "",
        "### 8.1 Charge gain over corners and temperature",
        "",
        "The charge gain is judged at the five corners of the sign-off run. The typical",
        "process is also run at 0 and 70 C by `make datasheet` on the same tree, where",
        "it reads " + " and ".join(f"{value:.2f} at {temp} C" for temp, value in gains.items()) + ".",
        "",
        *whole_feedback(values, spec_folder),
        "",
        "![gain over temperature](datasheet/gain_temperature.png)",
        "",
        "### 8.2 Integral nonlinearity",
        "",
        "![inl](datasheet/inl.png)",
        "",
        "### 8.3 Integral nonlinearity in the second range",
        "",
        "![inl, second range](datasheet/range2_inl.png)",
        "",
        "### 8.4 Noise by term",
        "",
        "The noise is an estimate from .noise in array operation, because ngspice has",
        "no periodic noise analysis. At typical it is "
        f"{noise['input_noise_e']:.0f} e rms against the limit of {noise_limit:g} e, "
        f"{'met' if noise['input_noise_e'] <= noise_limit else 'not met'}. Of it, "
        f"{noise['row_noise_e']:.0f} e is common to every column of a row (VRST through",
        f"the sink sample, {noise['noise_servo_e']:.0f} e, and VREF at the density of",
        f"its pin, {noise['noise_vref_e']:.0f} e), and {noise['pixel_noise_e']:.0f} e is "
        "the pixel's own. The integrator's term",
        "holds its copy in the sink sample, which partly cancels its read. The model's",
        "terms come from .noise runs of each block in the state that a read or a",
        "sample sees.",
        "",
        "![noise by term](datasheet/noise_terms.png)",
        "",
        "### 8.5 Wake-up",
        "",
        "![wake-up](datasheet/wakeup.png)",
        "",
        "### 8.6 One cycle at typical",
        "",
        "![channel at typ](datasheet/channel_typ.png)",
        "",
        "### 8.7 Photon transfer and linearity of every code",
        "",
        f"The model fitted at typ in the same run reads synthetic {records.SIDE} x {records.SIDE} frames",
        f"with Poisson signal and a fixed seed. Its read-noise floor is {floor * 1e3:.2f} mV at",
        "ts_code 7.",
        "",
        "![photon transfer](datasheet/model_photon_transfer.png)",
        "![linearity](datasheet/model_linearity.png)",
        "",
        "## 9 Model",
        "",
        "The model bench fits the model's parameters at typ from block simulations,",
        "and runs the channel on transistors at the same corner. Its figures are",
        "listed below, tagged model except transistor_charge_gain and",
        "transistor_charge_gain_range2 (extracted).",
        "",
        table(["figure", "value", "unit"], model_figures(spec_folder)),
        "",
        "The gain and full scale of each ts_code follow. A full scale above 100,000",
        "electrons lies outside the specified input range and is the model's",
        "extrapolation of the pixel.",
        "",
        "```",
        *full_scale,
        "```",
        "",
        "The model's noise terms at ts_code 7 are listed below.",
        "",
        table(["term", "e rms"], [[key, f"{value:.1f}"] for key, value in terms.items()]),
        "",
    ]
    (out / "datasheet.md").write_text("\n".join(text))
    return out / "datasheet.md"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    arguments = parser.parse_args()
    try:
        path = write(ROOT, arguments.build.resolve(), arguments.out.resolve())
    except (DatasheetError, model.ModelError) as error:
        print(f"spot.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
