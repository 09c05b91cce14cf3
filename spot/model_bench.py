# ============================================================================
# model_bench.py: fit the model from block runs, compare with the channel
# ============================================================================
"""Command bench of the model. Runs the model decks of benches/ (blocks,
pixel, integrator in each range, noise), the offset deck and the whole channel deck
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner in
$SIGNOFF_CORNER, writes model.json in $SIGNOFF_DIR and prints the fitted
parameters with gain_error_pct, and gain_error_range2_pct from the
integrator step and the channel again in the second range."""

import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from spot import model, noise
from spot.measure import MeasureError, log_figures

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"spot_pixel", "spot_sink", "spot_integrator", "spot_hold", "spot_bias", "spot_lvlshift", "spot_vrst"}
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
MODEL_SECTION = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$", re.IGNORECASE)

# the specification's full scale, and the seeds of the offset's mismatch run
FULL_SCALE = 100_000
OFFSET_SEEDS = (101, 102, 103)
R_FB = 300e3
# the second range's charge over the first's, for the same output
RANGE2_CHARGE = 4


class BenchError(RuntimeError):
    """A simulation that failed or left a figure unmeasured."""


# ---------------------------------------------------------------- decks

def inline(path, seen=None, keep=()):
    """The deck's text with the project's includes pasted in, leaf cells
    dropped because the netlist of the run supplies them. Includes named in
    keep are left to ngspice, which finds them in the run's folder."""
    seen = set() if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match[1] in keep:
            lines.append(line)
            continue
        if match:
            target = (Path(path).parent / match[1]).resolve()
            if target.stem in CELLS or target in seen:
                continue
            seen.add(target)
            lines.append(inline(target, seen, keep))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def header():
    try:
        return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run through signoff") from None


def model_deck(name, folder, **values):
    """A model deck of benches/ as the run's text, the run's header after its
    title line. Any values go as .param lines into NAME_values.spice in
    folder, which the deck includes."""
    path = Path(folder) / f"{name}_values.spice"
    if values:
        lines = [f"* {path.name}: written by spot.model_bench for one run"]
        lines += [f".param {key} = {float(value)!r}" for key, value in values.items()]
        path.write_text("\n".join(lines) + "\n")
    text = inline(ROOT / "benches" / f"{name}.sp", keep={path.name})
    return text.replace("\n", f"\n{header()}", 1)


def run(deck, name, folder):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    try:
        return log_figures(log)
    except MeasureError as error:
        raise BenchError(f"{name}: {error}, see {name}.log") from None


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck}: {', '.join(missing)} not measured")
    return [figures[name] for name in names]


def range2_channel(deck, charge):
    """The channel deck in the second range: its charge set, C_F's unit
    count 36 and gain high at the sequencer's input, so that each cycle
    latches the second range. Each edit must find its line exactly once, so
    a changed channel deck fails here."""
    edits = [
        (r"^\.param qin = \S+$", f".param qin = {charge!r}\n.param gain_level = 1"),
        (r"^\.param cf = \{9\*", ".param cf = {36*"),
        (r"^write channel\.raw$", "write channel_range2.raw"),
    ]
    for pattern, replacement in edits:
        deck, count = re.subn(pattern, replacement, deck, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"channel deck: {pattern} found {count} times, not once")
    return deck


# ---------------------------------------------------------------- spectra

def fit_flicker(frequency, density):
    """White and 1/f parts (W, K) of a density W + K/f, by least squares on
    the relative error."""
    frequency, density = _spectrum(frequency, density)
    matrix = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    if white <= 0:
        raise BenchError("a current noise density has no white part")
    return white, max(flicker, 0.0)


def fit_rolloff(frequency, density, knee=1e3):
    """(W, K, f_c) of (W + K/f)/(1 + (f/f_c)^2) for the density of a node
    that is sampled: K from the band below knee, where a frame-apart
    difference takes it, f_c where f times the density above the 1/f part
    peaks, and W so that the fit keeps the density's integral, which is
    what a sample takes of the rest."""
    frequency, density = _spectrum(frequency, density)
    low = frequency <= knee
    if np.count_nonzero(low) < 2 or np.all(low):
        raise BenchError(f"a sampled density needs points below and above {knee:g} Hz")
    inverse = 1 / (frequency[low] * density[low])
    flicker = float(np.sum(inverse) / np.sum(inverse ** 2))
    excess = np.clip(density - flicker / frequency, 0, None)
    corner = float(frequency[np.argmax(excess * frequency)])
    total = np.trapezoid(density, frequency)
    rest = total - np.trapezoid(model.spectrum(0.0, flicker, corner, frequency), frequency)
    pole = np.trapezoid(model.spectrum(1.0, 0.0, corner, frequency), frequency)
    if rest <= 0:
        raise BenchError("a sampled density is all 1/f noise, with no white part to fit")
    return rest / pole, flicker, corner


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 3:
        raise BenchError("a noise density needs three points or more on its frequency grid")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)
            and frequency[0] > 0):
        raise BenchError("a noise density is not positive and finite on a rising grid")
    return frequency, density


def kept_density(path, prefixes, referred=False):
    """Frequency and the power density of the devices under prefixes, at the
    output or, with referred, at the run's input source."""
    try:
        spectrum = noise.read_spectrum(path, at_output=prefixes)
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    base = spectrum.current if referred else spectrum.output
    return spectrum.frequency, base ** 2 * spectrum.at_output


def noise_parameters(folder, figures, c_f, temp):
    """Noise parameters of the model from the noise deck's runs."""
    folder = Path(folder)
    # Read currents below 20 MHz, where the window still weighs them; above,
    # the devices' capacitance carries current into the held nodes.
    frequency, pixel = kept_density(folder / "noise_pixel.raw", ["n.xpixr."])
    band = frequency <= 2e7
    pixel_white, pixel_flicker = fit_flicker(frequency[band], pixel[band])
    frequency, sink = kept_density(folder / "noise_sink.raw", ["n.xsinkr."])
    sink_white, sink_flicker = fit_flicker(frequency[band], sink[band])

    try:
        sampled = noise.read_output_density(folder / "noise_sample.raw")
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    sample_white, sample_flicker, sample_corner = fit_rolloff(sampled.frequency, sampled.density ** 2)

    c_share, c_gate, c_col, g_col, c_f_total, g_read, c_f_total_range2 = need(
        figures, ["c_share", "c_gate", "c_col", "g_col", "c_f_total", "g_read", "c_f_total_range2"], "noise")
    amp_white, amp_flicker, amp_corner = amplifier_noise(folder / "noise_amplifier.raw", c_f_total, c_col, g_col)
    amp_range2 = amplifier_noise(folder / "noise_amplifier_range2.raw", c_f_total_range2, c_col, g_col)

    frequency, hold = kept_density(folder / "noise_hold.raw", ["n.xhold."])
    hold_white, hold_flicker, hold_corner = fit_rolloff(frequency, hold)

    return dict(
        pixel_white=pixel_white, pixel_flicker=pixel_flicker, sink_white=sink_white, sink_flicker=sink_flicker,
        sample_white=sample_white, sample_flicker=sample_flicker, sample_corner=sample_corner,
        share=c_share / (c_share + c_gate), c_share=c_share,
        c_reset=reset_capacitance(folder / "noise_reset.raw", c_f, temp),
        amp_white=amp_white, amp_flicker=amp_flicker, amp_corner=amp_corner,
        hold_white=hold_white, hold_flicker=hold_flicker, hold_corner=hold_corner, c_col=c_col,
        c_f_total=c_f_total, g_read=g_read, c_f_total_range2=c_f_total_range2,
        amp_white_range2=amp_range2[0], amp_flicker_range2=amp_range2[1], amp_corner_range2=amp_range2[2],
        c_reset_range2=reset_capacitance(folder / "noise_reset_range2.raw", c_f, temp))


def amplifier_noise(path, c_f_total, c_col, g_col):
    """(W, K, f_c) of the integrator's input noise in its closed loop.

    The amplifier's part of OUT over the noise gain that RFB and the column
    give, 1 + Y_col·Z_F, is its input noise rolled off by its loop. The
    selected pixel's conductance is part of Y_col and sets that gain below
    about 500 kHz. The amplifier is a transconductor, so RFB on its output
    costs that gain a further G/gm_o, which the run's own gain from VREF to
    OUT shows between 10 Hz and 10 kHz."""
    try:
        amplifier = noise.read_spectrum(path, at_output=["n.xint.", "n.xbias.", "rref"])
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    ideal = np.abs(noise.bench_gain(amplifier.frequency, c_f_total, R_FB, c_col, g_col))
    band = (amplifier.frequency >= 10) & (amplifier.frequency <= 1e4)
    if np.count_nonzero(band) < 3:
        raise BenchError(f"{Path(path).name} must cover 10 Hz to 10 kHz")
    division = float(np.median((amplifier.output / amplifier.current / ideal)[band]))
    gain = (ideal * division) ** 2
    return fit_rolloff(amplifier.frequency, amplifier.output ** 2 * amplifier.at_output / gain)


def reset_capacitance(path, c_f, temp):
    """kT/C capacitance of the charge that the column net keeps as IRST
    opens, from the reset state's charge over the nine units of C_F. The
    amplifier and the reference are the integrator's term; the reset switch
    stays in."""
    try:
        reset = noise.read_output_density(path, ["n.xint.", "n.xbias.", "rref"], ["n.xint.xtgn.", "n.xint.xtgp."])
        column = c_f ** 2 * noise.sampled_voltage_variance(reset.frequency, reset.density ** 2, model.FRAME)
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    kt = model.BOLTZMANN * (temp + 273.15)
    return column / (2 * kt)


# ---------------------------------------------------------------- offset

def mismatch_header(seed):
    """The run's header with the kit's mismatch sections and a seed of its
    own, so that each run draws one fixed sample."""
    try:
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run through signoff") from None
    lines, sections = [], 0
    for line in text.splitlines():
        match = MODEL_SECTION.match(line)
        if match:
            line = f"{match[1]}{match[2]}_mismatch"
            sections += 1
        lines.append(re.sub(r"\bseed=\d+", f"seed={seed}", line))
    if sections != 5 or not any(f"seed={seed}" in line for line in lines):
        raise BenchError("the run's header has not the five model sections and a seed that a mismatch run needs")
    return "\n".join(lines) + f"\n.include {netlist}\n"


def offset_spread(folder):
    """Mean and sigma (V) of the double-sampled offset over the fixed seeds."""
    deck = inline(ROOT / "benches" / "offset.sp")
    offsets = []
    for seed in OFFSET_SEEDS:
        figures = run(deck.replace("\n", f"\n{mismatch_header(seed)}", 1), f"offset_{seed}", folder)
        offsets += need(figures, ["ds_offset_mv"], f"offset_{seed}")
    offsets = np.array(offsets) * 1e-3
    if np.ptp(offsets) == 0:
        raise BenchError("every offset sample gave the same, so mismatch did not act")
    return float(offsets.mean()), float(offsets.std(ddof=1))


# ---------------------------------------------------------------- fit and compare

def fit(folder):
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    top = header()

    blocks = run(model_deck("model_blocks", folder), "model_blocks", folder)
    vrst, i_pixel, gm_op, g, g_held, i_sink, gm_sink, gate, c_load = need(
        blocks, ["vrst_v", "i_pixel", "gm_op", "g", "g_held", "i_sink", "gm_sink", "gate_v", "c_load"], "blocks")

    # Full scale drawn from PIX in two halves after a reset with SEL high: the
    # reset read's level, C_PIX + C_par, and gm with its slope from the three
    # read currents.
    charge = FULL_SCALE * model.ELECTRON
    pixel = run(model_deck("model_pixel", folder, vrst=vrst, qin=charge / 2), "model_pixel", folder)
    levels = need(pixel, ["v_reset", "v_half", "v_full"], "pixel")
    currents = np.abs(need(pixel, ["i_reset", "i_half", "i_full"], "pixel"))
    if not levels[0] > levels[1] > levels[2] or not currents[0] > currents[1] > currents[2]:
        raise BenchError("pixel: PIX and the read current do not fall with the charge")
    curve = np.polyfit(np.array(levels) - levels[0], currents, 2)
    gm, gm_slope = curve[1], 2 * curve[0]
    c_par = charge / (levels[0] - levels[2]) - model.C_PIX

    qin = 0.32e-12
    step = run(model_deck("model_integrator", folder, vrst=vrst, qin=qin), "model_integrator", folder)
    out_0, far_0, far_mid, out_hold, out_end, col_0, col_hold, col_end, c_f, gm_o, outr, outs = need(
        step, ["out_0", "far_0", "far_mid", "out_hold", "out_end", "col_0", "col_hold", "col_end", "c_f",
               "gm_o_op", "outr_v", "outs_v"], "integrator")

    # the second range's step, four times the charge for the same output step
    qin_range2 = RANGE2_CHARGE * qin
    step = run(model_deck("model_integrator_range2", folder, vrst=vrst, qin=qin_range2), "model_integrator_range2",
               folder)
    out_0_range2, far_0_range2, far_mid_range2, out_hold_range2 = need(
        step, ["out_0", "far_0", "far_mid", "out_hold"], "integrator_range2")

    figures = run(model_deck("model_noise", folder, vrst=vrst, gate=gate, c_f=c_f, r_fb=R_FB), "model_noise", folder)
    noisy = noise_parameters(folder, figures, c_f, temp)
    offset_mean, offset_sigma = offset_spread(folder)

    # The far end sits K·I below its level while the charge flows, and the
    # settled column against the settled output gives the open-loop gain.
    current = qin / 1.01e-6
    k = (far_0 - far_mid) / current
    k_range2 = (far_0_range2 - far_mid_range2) / (RANGE2_CHARGE * current)
    dc_gain = (out_end - out_0) / (col_0 - col_end)
    parameters = model.Parameters(
        corner=corner, temp_c=temp, gm=gm, g=g, i_pixel=i_pixel, gm_o=gm_o, k=k,
        dc_gain=dc_gain, e_settle=0.0, hold_transfer=(outs - outr) / (out_hold - out_0), c_f=c_f, c_par=c_par,
        i_sink=i_sink, gm_sink=gm_sink, v_full=1.0, gm_slope=gm_slope, offset_sigma=offset_sigma,
        k_range2=k_range2, e_settle_range2=0.0, **noisy)
    transfer = c_f * (out_hold - out_0) / qin
    e_settle = 1 - model.e_a(parameters) - transfer
    c_f_range2 = model.feedback(parameters, 2).c_f
    transfer_range2 = c_f_range2 * (out_hold_range2 - out_0_range2) / qin_range2
    parameters = replace(parameters, e_settle=e_settle,
                         e_settle_range2=1 - model.e_a(parameters, 2) - transfer_range2)

    # The sequencer's output buffers are the kit's standard cells.
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    deck = inline(ROOT / "benches" / "channel.sp")
    channel = run(deck.replace("\n", f"\n{top}.include {cells}\n", 1), "channel", folder)
    charge_gain, ds_fullscale, cf_ff = need(channel, ["charge_gain", "ds_fullscale_v", "cf_ff"], "channel")
    parameters = replace(parameters, v_full=ds_fullscale)
    electrons = ds_fullscale * cf_ff * 1e-15 / (charge_gain * model.ELECTRON)

    deck = range2_channel(deck, RANGE2_CHARGE * FULL_SCALE * model.ELECTRON)
    channel = run(deck.replace("\n", f"\n{top}.include {cells}\n", 1), "channel_range2", folder)
    gain_range2, ds_range2, cf_range2_ff = need(channel, ["charge_gain", "ds_fullscale_v", "cf_ff"], "channel_range2")
    electrons_range2 = ds_range2 * cf_range2_ff * 1e-15 / (gain_range2 * model.ELECTRON)
    # e_settle is all that the nine units of C_F miss at the hold; the
    # charge still on the column is only part of it.
    e_column = parameters.c_col * (col_0 - col_hold) / qin
    extra = dict(gm_op=gm_op, g_held=g_held, c_load=c_load, offset_mean=offset_mean, electrons=electrons,
                 e_column=e_column, gain_range2=gain_range2, electrons_range2=electrons_range2)
    return parameters, charge_gain, extra


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, transistors, extra = fit(folder)
        terms = model.noise_terms(parameters)
    except (BenchError, model.ModelError) as error:
        print(f"spot.model_bench: {error}", file=sys.stderr)
        return 1
    model.save(parameters, folder / "model.json")
    gain = model.output_gain(parameters, 7, extra["electrons"])
    gain_range2 = model.output_gain(parameters, 7, extra["electrons_range2"], gain_range=2)
    terms_range2 = model.noise_terms(parameters, gain_range=2)
    figures = {
        "model_charge_gain": gain,
        "transistor_charge_gain": transistors,
        "gain_error_pct": (gain - transistors) / transistors * 100,
        "model_charge_gain_small": model.output_gain(parameters),
        "model_gm_us": parameters.gm * 1e6,
        "model_gm_op_us": extra["gm_op"] * 1e6,
        "model_gm_slope_pct_mv": parameters.gm_slope / parameters.gm * 1e-1,
        "model_g_us": parameters.g * 1e6,
        "model_g_held_us": extra["g_held"] * 1e6,
        "model_g_read_us": parameters.g_read * 1e6,
        "model_i_pixel_ua": parameters.i_pixel * 1e6,
        "model_gm_o_ms": parameters.gm_o * 1e3,
        "model_k_kohm": parameters.k * 1e-3,
        "model_dc_gain_db": 20 * math.log10(parameters.dc_gain),
        "model_e_a_pct": model.e_a(parameters) * 100,
        "model_e_settle_pct": parameters.e_settle * 100,
        "model_e_column_pct": extra["e_column"] * 100,
        "model_c_f_ff": parameters.c_f * 1e15,
        "model_c_f_total_ff": parameters.c_f_total * 1e15,
        "model_c_par_ff": parameters.c_par * 1e15,
        "model_c_col_pf": parameters.c_col * 1e12,
        "model_c_load_pf": extra["c_load"] * 1e12,
        "model_i_sink_ua": parameters.i_sink * 1e6,
        "model_gm_sink_us": parameters.gm_sink * 1e6,
        "model_hold_transfer": parameters.hold_transfer,
        "model_share": parameters.share,
        "model_c_reset_ff": parameters.c_reset * 1e15,
        "model_amp_corner_mhz": parameters.amp_corner * 1e-6,
        "model_offset_mean_mv": extra["offset_mean"] * 1e3,
        "model_offset_sigma_mv": parameters.offset_sigma * 1e3,
    }
    figures.update({f"model_noise_{name}": value for name, value in terms.items()})
    figures.update({
        "model_noise_read_e": math.hypot(terms["pixel_e"], terms["sink_running_e"]),
        "model_noise_amplifier_e": math.hypot(terms["integrator_e"], terms["hold_e"]),
        "model_noise_total_e": model.read_noise(parameters),
    })

    # second range
    figures.update({
        "model_charge_gain_range2": gain_range2,
        "transistor_charge_gain_range2": extra["gain_range2"],
        "gain_error_range2_pct": (gain_range2 - extra["gain_range2"]) / extra["gain_range2"] * 100,
        "model_charge_gain_small_range2": model.output_gain(parameters, gain_range=2),
        "model_k_range2_kohm": parameters.k_range2 * 1e-3,
        "model_e_a_range2_pct": model.e_a(parameters, 2) * 100,
        "model_e_settle_range2_pct": parameters.e_settle_range2 * 100,
        "model_c_f_range2_ff": model.feedback(parameters, 2).c_f * 1e15,
        "model_c_f_total_range2_ff": parameters.c_f_total_range2 * 1e15,
        "model_c_reset_range2_ff": parameters.c_reset_range2 * 1e15,
        "model_amp_corner_range2_mhz": parameters.amp_corner_range2 * 1e-6,
    })
    figures.update({f"model_noise_{name[:-2]}_range2_e": value for name, value in terms_range2.items()})
    figures.update({
        "model_noise_read_range2_e": math.hypot(terms_range2["pixel_e"], terms_range2["sink_running_e"]),
        "model_noise_amplifier_range2_e": math.hypot(terms_range2["integrator_e"], terms_range2["hold_e"]),
        "model_noise_total_range2_e": model.read_noise(parameters, gain_range=2),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
