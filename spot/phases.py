# ============================================================================
# phases.py: plot of the channel's five phases from a channel run
# ============================================================================
"""python -m spot.phases RUN_FOLDER OUT.png [--title TEXT]: reads channel.raw
that the channel deck writes in its run folder and draws the control lines,
the pixel node, the column, the integrator output and the two holds."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from spot.raw import RawError, read_plot  # noqa: E402

CONTROLS = [("pd_lv", "PD"), ("rst_far", "RST"), ("sel_far", "SEL"), ("smp_lv", "SMP"),
            ("irst_lv", "IRST"), ("shr_lv", "SHR"), ("shs_lv", "SHS")]


def find_raw(folder):
    folder = Path(folder)
    found = sorted(folder.rglob("channel.raw"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise RawError(f"no channel.raw under {folder}")
    return found[-1]


def draw(raw_path, png_path, title):
    plot = read_plot(raw_path, "transient")
    time = plot.scale * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 7.5),
                                gridspec_kw={"height_ratios": [1.4, 1, 1, 2]})

    # control lines, stacked
    for offset, (node, label) in enumerate(CONTROLS):
        level = plot[node] / max(plot[node].max(), 1e-9)
        axes[0].plot(time, 0.8 * level + 1.1 * offset, lw=0.8)
        axes[0].text(-0.3, 1.1 * offset + 0.3, label, ha="right", fontsize=7)
    axes[0].set_yticks([])
    axes[0].set_title(title, fontsize=9)

    axes[1].plot(time, plot["pix"], lw=0.8)
    axes[1].set_ylabel("PIX (V)", fontsize=8)
    axes[2].plot(time, plot["col"], lw=0.8)
    axes[2].set_ylabel("COL (V)", fontsize=8)
    for node, label in (("out", "OUT"), ("outr", "OUTR"), ("outs", "OUTS")):
        axes[3].plot(time, plot[node], lw=0.9, label=label)
    axes[3].set_ylabel("output (V)", fontsize=8)
    axes[3].set_xlabel("time (us)", fontsize=8)
    axes[3].legend(fontsize=7, loc="upper left")
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("png")
    parser.add_argument("--title", default="spot-readout channel, schematic")
    args = parser.parse_args(argv)
    try:
        draw(find_raw(args.folder), args.png, args.title)
    except RawError as error:
        print(f"spot.phases: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
