# ============================================================================
# records.py: linearity and photon transfer through the model
# ============================================================================
"""Long records of the channel from a fitted parameter file: output against
charge at every ts_code, and a photon-transfer curve of synthetic frames with
a fixed-pattern offset."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from spot import model

SIDE = 256
SEED = 20261223
OFFSET_SEED = 20261224


def linearity(parameters, folder):
    electrons = np.geomspace(1e3, 1e5, 200)
    figure, axis = plt.subplots(figsize=(7, 4.5))
    rows = []
    for code in model.CODES:
        volts = [model.output(parameters, count, code) for count in electrons]
        axis.loglog(electrons, volts, lw=1, label=f"code {code}")
        rows.append((code, model.window(code) * 1e6, model.output_gain(parameters, code),
                     model.full_scale(parameters, code)))
    axis.set_xlabel("input charge (electrons)")
    axis.set_ylabel("double-sampled output (V)")
    axis.set_title(f"model linearity, corner {parameters.corner}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / "linearity.png", dpi=90)
    plt.close(figure)

    lines = ["ts_code  t_s_us  charge_gain  full_scale_e"]
    lines += [f"{code:7d}  {t_s:6.3f}  {gain:11.3f}  {full:12.0f}" for code, t_s, gain, full in rows]
    (folder / "full_scale.txt").write_text("\n".join(lines) + "\n")
    return lines


def offsets(parameters):
    """Fixed-pattern double-sampled offset of every pixel, in volts: the same
    draw for every frame."""
    return np.random.default_rng(OFFSET_SEED).normal(0.0, parameters.offset_sigma, size=(SIDE, SIDE))


def frame(parameters, mean_electrons, ts_code, rng, pattern=None, read_noise=None):
    """One frame in volts: Poisson signal, read noise, offset and clipping."""
    if read_noise is None:
        read_noise = model.read_noise(parameters, ts_code)
    if pattern is None:
        pattern = offsets(parameters)
    photons = rng.poisson(mean_electrons, size=(SIDE, SIDE))
    volts_per_electron = model.output_gain(parameters, ts_code) * model.ELECTRON / parameters.c_f
    read = rng.normal(0.0, read_noise, size=(SIDE, SIDE))
    return np.minimum((photons + read) * volts_per_electron + pattern, parameters.v_full)


def photon_transfer(parameters, folder, ts_code=7):
    """Temporal noise from frame pairs and spatial noise of one frame against
    the mean output; returns the read-noise floor in volts."""
    rng = np.random.default_rng(SEED)
    pattern = offsets(parameters)
    read_noise = model.read_noise(parameters, ts_code)
    levels = np.geomspace(1, 2e5, 40)
    means, temporal, spatial = [], [], []
    for level in levels:
        first = frame(parameters, level, ts_code, rng, pattern, read_noise)
        second = frame(parameters, level, ts_code, rng, pattern, read_noise)
        means.append(0.5 * (first.mean() + second.mean()))
        temporal.append((first - second).std() / np.sqrt(2))
        spatial.append(first.std())
    means, temporal, spatial = np.array(means), np.array(temporal), np.array(spatial)

    volts_per_electron = model.output_gain(parameters, ts_code) * model.ELECTRON / parameters.c_f
    floor = read_noise * volts_per_electron
    figure, axis = plt.subplots(figsize=(7, 4.5))
    axis.loglog(means * 1e3, temporal * 1e3, "o", ms=3, label=f"temporal, {SIDE} x {SIDE} frame pairs")
    axis.loglog(means * 1e3, spatial * 1e3, "s", ms=3, mfc="none", label="spatial, one frame with offsets")
    axis.axhline(floor * 1e3, color="gray", ls="--", label="read-noise floor")
    axis.axhline(parameters.offset_sigma * 1e3, color="green", ls="--", label="offset spread")
    shot = np.geomspace(means[means > 0].min(), parameters.v_full, 50)
    axis.loglog(shot * 1e3, np.sqrt(shot * volts_per_electron) * 1e3, color="gray", ls=":",
                label="shot noise, slope 1/2")
    axis.axvline(parameters.v_full * 1e3, color="red", ls="-.", label="full scale")
    axis.set_xlabel("mean output (mV)")
    axis.set_ylabel("noise (mV rms)")
    axis.set_title(f"model photon transfer, ts_code {ts_code}, corner {parameters.corner}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "photon_transfer.png", dpi=90)
    plt.close(figure)

    lines = ["mean_mv  temporal_mv  spatial_mv"]
    lines += [f"{mean * 1e3:7.3f}  {noise * 1e3:11.4f}  {space * 1e3:10.4f}"
              for mean, noise, space in zip(means, temporal, spatial)]
    (folder / "photon_transfer.txt").write_text("\n".join(lines) + "\n")
    return floor


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/model"))
    arguments = parser.parse_args()
    try:
        parameters = model.load(arguments.parameters)
    except model.ModelError as error:
        print(f"spot.records: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    for line in linearity(parameters, arguments.out):
        print(line)
    floor = photon_transfer(parameters, arguments.out)
    for name, value in model.noise_terms(parameters).items():
        print(f"model_noise_{name} = {value:.4g}")
    print(f"model_read_noise_e = {model.read_noise(parameters):.4g}")
    print(f"model_read_floor_mv = {floor * 1e3:.4g}")
    print(f"model_offset_sigma_mv = {parameters.offset_sigma * 1e3:.4g}")
    print(f"wrote {arguments.out}/linearity.png, photon_transfer.png, photon_transfer.txt, full_scale.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
