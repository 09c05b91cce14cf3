# ============================================================================
# model_bench.py: fit the model from block runs, compare with the channel
# ============================================================================
"""Command bench of the model. Runs the pixel, sink, integrator and whole
channel decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner in
$SIGNOFF_CORNER, writes model.json in $SIGNOFF_DIR and prints the fitted
parameters and gain_error_pct."""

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


class BenchError(RuntimeError):
    """A simulation that failed or left a figure unmeasured."""


# ---------------------------------------------------------------- decks

def inline(path, seen=None):
    """The deck's text with the project's includes pasted in, leaf cells
    dropped because the netlist of the run supplies them."""
    seen = set() if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (Path(path).parent / match[1]).resolve()
            if target.stem in CELLS or target in seen:
                continue
            seen.add(target)
            lines.append(inline(target, seen))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def header():
    try:
        return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run through signoff") from None


# references, controls and the servo that sets VRST, as the blocks and noise
# decks share them
SOURCES = """IREFRST 0  iref_rst 2u
RIRST   iref_rst 0  10Meg
IREF    0  iref     2u
RIREF   iref     0  10Meg
VPD     pd       0  0
VPDB    pdb      0  {vdd}
VON     on       0  {vdd}
VOFF    off      0  0
XVRST   iref_rst vref vrst model_fast vdd 0 spot_vrst
VMODELFAST model_fast 0 0
CVRST   vrst     0  10n
"""


BLOCKS = """model blocks: pixel, sink and column at the read bias
{header}
.include {root}/benches/lib/column_load.spice

* ---------------------------------------------------------------- supplies, references, servo
VDD     vdd      0  {{vdd}}
VREFS   vref     0  0.6
{sources}
* ---------------------------------------------------------------- pixel read, column held at VREF
* RPIX opens to let PIX float on the detector, as it does in a read
VPIX    pix_src  0  1.6
RPIX    pix_src  pix 1m
CDET    pix      0  1p
VCOL    col      0  0.6 ac 0
XPIX    pix col vdd vrst off on 0 spot_pixel

* ---------------------------------------------------------------- sink, acquiring directly
VSCOL   scol     0  0.6
XBIAS   iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias
XSINK   scol vdd vrst on off on off on off pd pdb vbn 0 spot_sink

* ---------------------------------------------------------------- column load alone
VLOAD   near     0  0.6 ac 0
XLOAD   far near vrst vdd 0 spot_column_load

.option rshunt=1e12

.control
op
let tmp = v(vrst)
set vrst_v = "$&tmp"
alter @vpix[dc] = $vrst_v
op
let tmp = abs(i(vcol))
set ipix = "$&tmp"
let tmp = abs(i(vscol))
set isink = "$&tmp"
let gm_out = @n.xsink.xout.nsg13_hv_nmos[gm]
let gmb_out = @n.xsink.xout.nsg13_hv_nmos[gmb]
let r_source = v(xsink.os) / @n.xsink.xout.nsg13_hv_nmos[ids]
let tmp = gm_out / (1 + (gm_out + gmb_out) * r_source)
set gm_sink = "$&tmp"
alter @vpix[dc] = $vrst_v + 1m
op
let tmp = abs(abs(i(vcol)) - $ipix) / 1m
set gm_op = "$&tmp"
alter @vpix[dc] = $vrst_v
alter @vcol[dc] = 0.601
op
let tmp = abs(abs(i(vcol)) - $ipix) / 1m
set g_held = "$&tmp"
alter @vcol[dc] = 0.6
let tmp = v(xsink.gate)
set gate_v = "$&tmp"
* PIX floating keeps its charge, so it follows COL through the AMP and READ
alter @rpix[resistance] = 1e8
alter @vcol[acmag] = 1
ac lin 1 100k 100k
let tmp = abs(real(i(vcol)))
set g = "$&tmp"
alter @vcol[acmag] = 0
alter @rpix[resistance] = 1m
alter @vload[acmag] = 1
ac lin 1 100k 100k
let tmp = abs(imag(i(vload))) / (2 * pi * 100k)
set c_load = "$&tmp"
echo "vrst_v = $vrst_v"
echo "i_pixel = $ipix"
echo "gm_op = $gm_op"
echo "g = $g"
echo "g_held = $g_held"
echo "i_sink = $isink"
echo "gm_sink = $gm_sink"
echo "gate_v = $gate_v"
echo "c_load = $c_load"
quit
.endc
.end
"""


INTEGRATOR = """model integrator: charge step through the column, settling and gain
{header}
.include {root}/benches/lib/column_load.spice

VDD     vdd       0  {{vdd}}
VREFS   vref_src  0  0.6
RREF    vref_src  vref 1k
CREF    vref      0  100p
IREF    0  iref   2u
RIREF   iref      0  10Meg
VVRST   vrst      0  {vrst}

* ---------------------------------------------------------------- controls, 2 ns edges through 1 kOhm
.param tr = 2n
VPD     pd_src    0  0
VPDB    pdb_src   0  {{vdd}}
VIRST   irst_src  0  pwl(0 {{vdd}} 1u {{vdd}} {{1u+tr}} 0)
VIRSTB  irstb_src 0  pwl(0 0 1u 0 {{1u+tr}} {{vdd}})
* SHR closed 1.3 to 1.9 us, SHS closed 3.1 to 4.5 us, each after the charge
VSHR    shr_src   0  pwl(0 0 1.3u 0 {{1.3u+tr}} {{vdd}} 1.9u {{vdd}} {{1.9u+tr}} 0)
VSHRB   shrb_src  0  pwl(0 {{vdd}} 1.3u {{vdd}} {{1.3u+tr}} 0 1.9u 0 {{1.9u+tr}} {{vdd}})
VSHS    shs_src   0  pwl(0 0 3.1u 0 {{3.1u+tr}} {{vdd}} 4.5u {{vdd}} {{4.5u+tr}} 0)
VSHSB   shsb_src  0  pwl(0 {{vdd}} 3.1u {{vdd}} {{3.1u+tr}} 0 4.5u 0 {{4.5u+tr}} {{vdd}})
RPD     pd_src    pd    1k
RPDB    pdb_src   pdb   1k
RIRST   irst_src  irst  1k
RIRSTB  irstb_src irstb 1k
RSHR    shr_src   shr   1k
RSHRB   shrb_src  shrb  1k
RSHS    shs_src   shs   1k
RSHSB   shsb_src  shsb  1k

* ---------------------------------------------------------------- blocks
XBIAS   iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias
XINT    col vref out irst irstb pd pdb vbp vbpc vbn vbnc vdd 0 spot_integrator
XHOLD   out shr shrb shs shsb irst irstb vref vbp vbn outr outs vdd 0 spot_hold
XLOADR  outr 0 cap_cmim w=36.5u l=36.5u
XLOADS  outs 0 cap_cmim w=36.5u l=36.5u
XLOAD   far col vrst vdd 0 spot_column_load

* ---------------------------------------------------------------- charge in
* {qin} C drawn from the far end over 1 us from 2 us, 10 ns edges, 10 GOhm
.param qin = {qin}
IIN     far 0 pwl(0 0 2u 0 2.01u {{qin/1.01u}} 3.01u {{qin/1.01u}} 3.02u 0)
RIN     far 0 10G

.param cf = {{9*(4.815*4.815*cap_carea + 4*4.815*40e-18)}}
.option rshunt=1e12
.tran 5n 9u 0 20n
.meas tran out_0    find v(out) at=1.85u
.meas tran outr_v   find v(outr) at=5u
.meas tran outs_v   find v(outs) at=5u
.meas tran far_0    find v(far) at=1.9u
.meas tran far_mid  find v(far) at=2.8u
.meas tran out_hold find v(out) at=4.5u
.meas tran out_end  find v(out) at=9u
.meas tran col_0    find v(col) at=1.9u
.meas tran col_hold find v(col) at=4.5u
.meas tran col_end  find v(col) at=9u
.meas tran c_f      param='cf'
.control
run
let gm_o = @n.xint.xinn.nsg13_hv_pmos[gm]
echo "gm_o_op = $&gm_o"
quit
.endc
.end
"""


PIXEL = """model pixel: reset with SEL high, then full scale drawn from PIX in two steps
{header}
VDD     vdd      0  {{vdd}}
VVRST   vrst     0  {vrst}
VSEL    sel      0  {{vdd}}
VCOL    col      0  0.6

* ---------------------------------------------------------------- reset until 1 us, 10 ns edge through 1 kOhm
VRSTS   rst_src  0  pwl(0 {{vdd}} 1u {{vdd}} 1.01u 0)
RRST    rst_src  rst 1k

* ---------------------------------------------------------------- detector, half of {qin} C at 2 us and at 3.5 us
CDET    pix      0  1p
RDET    pix      0  1e15
IPH     pix      0  pwl(0 0 2u 0 2.01u {{qin/0.51u}} 2.51u {{qin/0.51u}} 2.52u 0
+                        3.5u 0 3.51u {{qin/0.51u}} 4.01u {{qin/0.51u}} 4.02u 0)
.param qin = {qin}
XPIX    pix col vdd vrst rst sel 0 spot_pixel

.tran 5n 5u 0 10n
.meas tran i_reset  find i(vcol) at=1.9u
.meas tran i_half   find i(vcol) at=3.4u
.meas tran i_full   find i(vcol) at=4.9u
.meas tran v_reset  find v(pix)  at=1.9u
.meas tran v_half   find v(pix)  at=3.4u
.meas tran v_full   find v(pix)  at=4.9u
.end
"""


NOISE = """model noise: pixel and sink in the read, sampled sink, column reset, integrator, hold buffer
{header}
.include {root}/benches/lib/column_load.spice

VDD     vdd      0  {{vdd}}
VREFS   vref_src 0  0.6 ac 0
RREF    vref_src vref 1k
CREF    vref     0  100p
{sources}XBIAS   iref pd pdb vbp vbpc vbn vbnc vdd 0 spot_bias

* ---------------------------------------------------------------- pixel in the read
* PIX and COL held; HPIXR gives the current at COL as 1 V per A
VPIXR   pixr     0  {vrst} ac 0
VCOLR   colr     0  0.6
XPIXR   pixr colr vdd pixr off on 0 spot_pixel
HPIXR   ipixr    0  VCOLR 1

* ---------------------------------------------------------------- sink in the read
* EN high, SMP and ACQ low, the held gate at its level through 1 kOhm
VSCOLR  scolr    0  0.6 ac 0
XSINKR  scolr vdd vrst on off off on off on pd pdb vbn 0 spot_sink
VGATER  gater    0  {gate}
RGATER  gater    xsinkr.gate 1k
HSINKR  isinkr   0  VSCOLR 1

* ---------------------------------------------------------------- column
* Starts in the state in which SMP opens in a normal row: IRST closed, SEL,
* EN and SMP high, ACQ low. The held gate gets its level through 1 kOhm.
VSEL    sel      0  {{vdd}}
VEN     en       0  {{vdd}}
VENB    enb      0  0
VSMP    smp      0  {{vdd}}
VSMPB   smpb     0  0
VIRST   irst     0  {{vdd}}
VIRSTB  irstb    0  0
* RPIXC rises to 300 MOhm to let PIX float on its detector for one AC run
VPIXC   pixc_src 0  {vrst}
RPIXC   pixc_src pixc 1m
CDETC   pixc     0  1p
XPIXC   pixc far vdd vrst off sel 0 spot_pixel
XLOAD   far col vrst vdd 0 spot_column_load
XSINKC  col vdd vrst en enb smp smpb off on pd pdb vbn 0 spot_sink
XINT    col vref out irst irstb pd pdb vbp vbpc vbn vbnc vdd 0 spot_integrator
XWCOL   col      0  cparasitic c=20f
XWOUT   out      0  cparasitic c=20f
VGATEC  gatec    0  {gate}
RGATEC  gatec    xsinkc.gate 1k
IGATE   0  xsinkc.gate dc 0 ac 0
* SH floats only with both of its switches open, which SMP alone cannot
* give, so RSHB can force the share switch's gate low for its capacitance.
VSHB    shb_low  0  0
RSHB    shb_low  xsinkc.shb 1e12
ISH     0  xsinkc.sh dc 0 ac 0
RFB     out      col 1e12
ITEST   0  col   dc 0 ac 0

* Charge on the column net over C_F: C_F with its wiring at its voltage and
* the load's capacitance spread over its four sections; gains set once both
* are known.
EQW1    qw1      0    xload.n1 0 0
EQW2    qw2      qw1  xload.n2 0 0
EQW3    qw3      qw2  xload.n3 0 0
EQW4    qw4      qw3  col      0 0
EQF     qc       qw4  col out  1

* ---------------------------------------------------------------- hold buffer on a closed hold
* Awake with IRST open, SHS closed, its input at a read's level. Its gates
* float on their dividers, so each is tied through 1 GH to the level that
* the divider gives, open above a few hertz and without noise.
VINH    inh      0  1.1 ac 0
VIRSTH  irsth    0  0
VIRSTBH irstbh   0  {{vdd}}
XHOLD   inh off on on off irsth irstbh vref vbp vbn outrh outsh vdd 0 spot_hold
XLOADR  outrh    0  cap_cmim w=36.5u l=36.5u
XLOADS  outsh    0  cap_cmim w=36.5u l=36.5u
BGIN    gin_lvl  0  v = v(vref) + 0.7 * (v(xhold.plate) - v(vref))
BGFB    gfb_lvl  0  v = v(vref) + 0.7 * (v(xhold.buf) - v(vref))
LGIN    gin_lvl  xhold.gin 1G
LGFB    gfb_lvl  xhold.gfb 1G

.option rshunt=1e12

.control
op
let tmp = v(vdd)
set vdd_v = "$&tmp"

* ---------------------------------------------------------------- reads, hold, sampled sink
noise v(ipixr) vpixr dec 10 1 1g 1
setplot previous
write noise_pixel.raw
noise v(isinkr) vscolr dec 10 1 1g 1
setplot previous
write noise_sink.raw
noise v(outsh) vinh dec 10 1 1g 1
setplot previous
write noise_hold.raw
noise v(xsinkc.sh) itest dec 10 1 1g 1
setplot previous
write noise_sample.raw
* the gate's own capacitance with its tie opened
alter @rgatec[resistance] = 1e12
alter @igate[acmag] = 1
ac lin 1 100k 100k
let tmp = 1 / (2 * pi * 100k * abs(v(xsinkc.gate)))
echo "c_gate = $&tmp"
alter @igate[acmag] = 0
alter @rgatec[resistance] = 1k
alter @vsmp[dc] = 0
alter @vsmpb[dc] = $vdd_v
alter @rshb[resistance] = 1m
alter @ish[acmag] = 1
ac lin 1 100k 100k
let tmp = 1 / (2 * pi * 100k * abs(v(xsinkc.sh)))
echo "c_share = $&tmp"
alter @ish[acmag] = 0
alter @rshb[resistance] = 1e12

* ---------------------------------------------------------------- integrating
* IRST open, pixel selected and sink enabled; {r_fb} Ohm across C_F keeps
* the read state against the pixel-to-sink mismatch. VREF driven, then
* ITEST: the first run gives the column's admittance over the feedback
* network's, the second the feedback network's own, so C_F comes with its
* wiring.
alter @virst[dc] = 0
alter @virstb[dc] = $vdd_v
alter @rfb[resistance] = {r_fb}
alter @vrefs[acmag] = 1
ac lin 1 100k 100k
let ratio = (v(out) - v(col)) / v(col)
let tmp = mean(real(ratio))
set ratio_re = "$&tmp"
let tmp = mean(imag(ratio))
set ratio_im = "$&tmp"
alter @vrefs[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let ratio = $ratio_re + j($ratio_im)
let y_f = 1 / (ratio * v(col) + v(col) - v(out))
let y_col = ratio * y_f
let tmp = mean(imag(y_col)) / omega
set c_col_v = "$&tmp"
echo "c_col = $c_col_v"
let tmp = mean(real(y_col))
echo "g_col = $&tmp"
let tmp = mean(imag(y_f)) / omega
set c_f_total_v = "$&tmp"
echo "c_f_total = $c_f_total_v"
let tmp = mean(real(y_f))
set y_f_re = "$&tmp"
let tmp = mean(imag(y_f))
set y_f_im = "$&tmp"
alter @itest[acmag] = 0

* the column's conductance in a read, PIX floating on its detector
alter @rpixc[resistance] = 300e6
alter @vrefs[acmag] = 1
ac lin 1 100k 100k
let y_read = (v(out) - v(col)) / v(col) * ($y_f_re + j($y_f_im))
let tmp = mean(real(y_read))
echo "g_read = $&tmp"
alter @rpixc[resistance] = 1m
noise v(out) vrefs dec 10 1 1g 1
setplot previous
write noise_amplifier.raw
alter @vrefs[acmag] = 0

* ---------------------------------------------------------------- reset
* IRST closed, SEL, EN and SMP low
alter @virst[dc] = $vdd_v
alter @virstb[dc] = 0
alter @vsel[dc] = 0
alter @ven[dc] = 0
alter @venb[dc] = $vdd_v
alter @rfb[resistance] = 1e12
let section = $c_col_v / (4 * {c_f})
let plate = $c_f_total_v / {c_f}
set section_v = "$&section"
set plate_v = "$&plate"
alter @eqw1[gain] = $section_v
alter @eqw2[gain] = $section_v
alter @eqw3[gain] = $section_v
alter @eqw4[gain] = $section_v
alter @eqf[gain] = $plate_v
noise v(qc) itest dec 10 1 1g 1
setplot previous
write noise_reset.raw
quit
.endc
.end
"""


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
        frequency, sample = sampled.frequency, sampled.density
        # the amplifier and the reference are the integrator's term; the
        # reset switch stays in
        reset = noise.read_output_density(folder / "noise_reset.raw", ["n.xint.", "n.xbias.", "rref"],
                                          ["n.xint.xtgn.", "n.xint.xtgp."])
        column = c_f ** 2 * noise.sampled_voltage_variance(reset.frequency, reset.density ** 2, model.FRAME)
        amplifier = noise.read_spectrum(folder / "noise_amplifier.raw", at_output=["n.xint.", "n.xbias.", "rref"])
    except noise.NoiseError as error:
        raise BenchError(str(error)) from None
    sample_white, sample_flicker, sample_corner = fit_rolloff(frequency, sample ** 2)

    # The amplifier's part of OUT over the noise gain that RFB and the column
    # give, 1 + Y_col·Z_F, is its input noise rolled off by its loop. The
    # selected pixel's conductance is part of Y_col and sets that gain below
    # about 500 kHz. The amplifier is a transconductor, so RFB on its output
    # costs that gain a further G/gm_o, which the run's own gain from VREF
    # to OUT shows between 10 Hz and 10 kHz.
    c_share, c_gate, c_col, g_col, c_f_total, g_read = need(
        figures, ["c_share", "c_gate", "c_col", "g_col", "c_f_total", "g_read"], "noise")
    ideal = np.abs(noise.bench_gain(amplifier.frequency, c_f_total, R_FB, c_col, g_col))
    band = (amplifier.frequency >= 10) & (amplifier.frequency <= 1e4)
    if np.count_nonzero(band) < 3:
        raise BenchError("noise_amplifier.raw must cover 10 Hz to 10 kHz")
    division = float(np.median((amplifier.output / amplifier.current / ideal)[band]))
    gain = (ideal * division) ** 2
    amp_white, amp_flicker, amp_corner = fit_rolloff(
        amplifier.frequency, amplifier.output ** 2 * amplifier.at_output / gain)

    frequency, hold = kept_density(folder / "noise_hold.raw", ["n.xhold."])
    hold_white, hold_flicker, hold_corner = fit_rolloff(frequency, hold)

    kt = model.BOLTZMANN * (temp + 273.15)
    return dict(
        pixel_white=pixel_white, pixel_flicker=pixel_flicker, sink_white=sink_white, sink_flicker=sink_flicker,
        sample_white=sample_white, sample_flicker=sample_flicker, sample_corner=sample_corner,
        share=c_share / (c_share + c_gate), c_share=c_share, c_reset=column / (2 * kt),
        amp_white=amp_white, amp_flicker=amp_flicker, amp_corner=amp_corner,
        hold_white=hold_white, hold_flicker=hold_flicker, hold_corner=hold_corner, c_col=c_col,
        c_f_total=c_f_total, g_read=g_read)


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

    blocks = run(BLOCKS.format(header=top, root=ROOT, sources=SOURCES), "blocks", folder)
    vrst, i_pixel, gm_op, g, g_held, i_sink, gm_sink, gate, c_load = need(
        blocks, ["vrst_v", "i_pixel", "gm_op", "g", "g_held", "i_sink", "gm_sink", "gate_v", "c_load"], "blocks")

    # Full scale drawn from PIX in two halves after a reset with SEL high: the
    # reset read's level, C_PIX + C_par, and gm with its slope from the three
    # read currents.
    charge = FULL_SCALE * model.ELECTRON
    pixel = run(PIXEL.format(header=top, vrst=vrst, qin=charge / 2), "pixel", folder)
    levels = need(pixel, ["v_reset", "v_half", "v_full"], "pixel")
    currents = np.abs(need(pixel, ["i_reset", "i_half", "i_full"], "pixel"))
    if not levels[0] > levels[1] > levels[2] or not currents[0] > currents[1] > currents[2]:
        raise BenchError("pixel: PIX and the read current do not fall with the charge")
    curve = np.polyfit(np.array(levels) - levels[0], currents, 2)
    gm, gm_slope = curve[1], 2 * curve[0]
    c_par = charge / (levels[0] - levels[2]) - model.C_PIX

    qin = 0.32e-12
    step = run(INTEGRATOR.format(header=top, root=ROOT, vrst=vrst, qin=qin), "integrator", folder)
    out_0, far_0, far_mid, out_hold, out_end, col_0, col_hold, col_end, c_f, gm_o, outr, outs = need(
        step, ["out_0", "far_0", "far_mid", "out_hold", "out_end", "col_0", "col_hold", "col_end", "c_f",
               "gm_o_op", "outr_v", "outs_v"], "integrator")

    figures = run(NOISE.format(header=top, root=ROOT, sources=SOURCES, vrst=vrst, gate=gate, c_f=c_f, r_fb=R_FB),
                  "noise", folder)
    noisy = noise_parameters(folder, figures, c_f, temp)
    offset_mean, offset_sigma = offset_spread(folder)

    # The far end sits K·I below its level while the charge flows, and the
    # settled column against the settled output gives the open-loop gain.
    current = qin / 1.01e-6
    k = (far_0 - far_mid) / current
    dc_gain = (out_end - out_0) / (col_0 - col_end)
    parameters = model.Parameters(
        corner=corner, temp_c=temp, gm=gm, g=g, i_pixel=i_pixel, gm_o=gm_o, k=k,
        dc_gain=dc_gain, e_settle=0.0, hold_transfer=(outs - outr) / (out_hold - out_0), c_f=c_f, c_par=c_par,
        i_sink=i_sink, gm_sink=gm_sink, v_full=1.0, gm_slope=gm_slope, offset_sigma=offset_sigma, **noisy)
    transfer = c_f * (out_hold - out_0) / qin
    e_settle = 1 - model.e_a(parameters) - transfer
    parameters = replace(parameters, e_settle=e_settle)

    # The sequencer's output buffers are the kit's standard cells.
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    deck = inline(ROOT / "benches" / "channel.sp")
    channel = run(deck.replace("\n", f"\n{top}.include {cells}\n", 1), "channel", folder)
    charge_gain, ds_fullscale, cf_ff = need(channel, ["charge_gain", "ds_fullscale_v", "cf_ff"], "channel")
    parameters = replace(parameters, v_full=ds_fullscale)
    electrons = ds_fullscale * cf_ff * 1e-15 / (charge_gain * model.ELECTRON)
    # e_settle is all that the nine units of C_F miss at the hold; the
    # charge still on the column is only part of it.
    e_column = parameters.c_col * (col_0 - col_hold) / qin
    extra = dict(gm_op=gm_op, g_held=g_held, c_load=c_load, offset_mean=offset_mean, electrons=electrons,
                 e_column=e_column)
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
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
