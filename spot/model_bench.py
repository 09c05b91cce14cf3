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
from pathlib import Path

from spot import model

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"spot_pixel", "spot_sink", "spot_integrator", "spot_hold", "spot_bias", "spot_lvlshift", "spot_vrst"}
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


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


BLOCKS = """model blocks: pixel, sink and column at the read bias
{header}
.include {root}/benches/lib/column_load.spice

* ---------------------------------------------------------------- supplies and references
VDD     vdd      0  {{vdd}}
VREFS   vref     0  0.6
IREFRST 0  iref_rst 2u
RIRST   iref_rst 0  10Meg
IREF    0  iref     2u
RIREF   iref     0  10Meg
VPD     pd       0  0
VPDB    pdb      0  {{vdd}}
VON     on       0  {{vdd}}
VOFF    off      0  0

* ---------------------------------------------------------------- servo sets VRST
XVRST   iref_rst vref vrst vdd 0 spot_vrst
CVRST   vrst 0 10n

* ---------------------------------------------------------------- pixel read, column held at VREF
VPIX    pix      0  1.6 ac 0
VCOL    col      0  0.6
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
set gm = "$&tmp"
alter @vpix[dc] = $vrst_v
alter @vcol[dc] = 0.601
op
let tmp = abs(abs(i(vcol)) - $ipix) / 1m
set g = "$&tmp"
alter @vcol[dc] = 0.6
alter @vpix[acmag] = 1
ac lin 1 100k 100k
let tmp = abs(imag(i(vpix))) / (2 * pi * 100k)
set c_par = "$&tmp"
alter @vpix[acmag] = 0
alter @vload[acmag] = 1
ac lin 1 100k 100k
let tmp = abs(imag(i(vload))) / (2 * pi * 100k)
set c_load = "$&tmp"
echo "vrst_v = $vrst_v"
echo "i_pixel = $ipix"
echo "gm = $gm"
echo "g = $g"
echo "i_sink = $isink"
echo "gm_sink = $gm_sink"
echo "c_par = $c_par"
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


def run(deck, name, folder):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck}: {', '.join(missing)} not measured")
    return [figures[name] for name in names]


# ---------------------------------------------------------------- fit and compare

def fit(folder):
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    top = header()

    blocks = run(BLOCKS.format(header=top, root=ROOT), "blocks", folder)
    vrst, i_pixel, gm, g, i_sink, gm_sink, c_par, c_load = need(
        blocks, ["vrst_v", "i_pixel", "gm", "g", "i_sink", "gm_sink", "c_par", "c_load"], "blocks")

    qin = 0.32e-12
    step = run(INTEGRATOR.format(header=top, root=ROOT, vrst=vrst, qin=qin), "integrator", folder)
    out_0, far_0, far_mid, out_hold, out_end, col_0, col_end, c_f, gm_o, outr, outs = need(
        step, ["out_0", "far_0", "far_mid", "out_hold", "out_end", "col_0", "col_end", "c_f", "gm_o_op",
               "outr_v", "outs_v"], "integrator")

    # The far end sits K·I below its level while the charge flows, and the
    # settled column against the settled output gives the open-loop gain.
    current = qin / 1.01e-6
    k = (far_0 - far_mid) / current
    dc_gain = (out_end - out_0) / (col_0 - col_end)
    parameters = model.Parameters(
        corner=corner, temp_c=temp, gm=gm, g=g, i_pixel=i_pixel, gm_o=gm_o, k=k,
        dc_gain=dc_gain, e_settle=0.0, hold_transfer=(outs - outr) / (out_hold - out_0), c_f=c_f, c_par=c_par, c_col=c_load,
        i_sink=i_sink, gm_sink=gm_sink, v_full=1.0)
    transfer = c_f * (out_hold - out_0) / qin
    e_settle = 1 - model.e_a(parameters) - transfer
    parameters = model.Parameters(**{**parameters.__dict__, "e_settle": e_settle})

    # The sequencer's output buffers are the kit's standard cells.
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    deck = inline(ROOT / "benches" / "channel.sp")
    channel = run(deck.replace("\n", f"\n{top}.include {cells}\n", 1), "channel", folder)
    charge_gain, ds_fullscale = need(channel, ["charge_gain", "ds_fullscale_v"], "channel")
    parameters = model.Parameters(**{**parameters.__dict__, "v_full": ds_fullscale * 1.0})
    return parameters, charge_gain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, transistors = fit(folder)
    except (BenchError, model.ModelError) as error:
        print(f"spot.model_bench: {error}", file=sys.stderr)
        return 1
    model.save(parameters, folder / "model.json")
    gain = model.output_gain(parameters)
    figures = {
        "model_gm_us": parameters.gm * 1e6,
        "model_g_us": parameters.g * 1e6,
        "model_i_pixel_ua": parameters.i_pixel * 1e6,
        "model_gm_o_ms": parameters.gm_o * 1e3,
        "model_k_kohm": parameters.k * 1e-3,
        "model_dc_gain_db": 20 * math.log10(parameters.dc_gain),
        "model_e_a_pct": model.e_a(parameters) * 100,
        "model_e_settle_pct": parameters.e_settle * 100,
        "model_c_f_ff": parameters.c_f * 1e15,
        "model_c_par_ff": parameters.c_par * 1e15,
        "model_c_col_pf": parameters.c_col * 1e12,
        "model_i_sink_ua": parameters.i_sink * 1e6,
        "model_gm_sink_us": parameters.gm_sink * 1e6,
        "model_hold_transfer": parameters.hold_transfer,
        "model_charge_gain": gain,
        "transistor_charge_gain": transistors,
        "gain_error_pct": (gain - transistors) / transistors * 100,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
