# ============================================================================
# size.py: device sizes of the channel from the gain budget
# ============================================================================
"""Print the device sizes that the netlists use: `python3 -m spot.size --gain 20 --ts 1u`.

Every block has one function that returns its devices. sizes() collects them
as block -> device -> (w, l) in metres, and grids() gives each rounding grid.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from spot.tables import TABLE_DIR, TableError, load, select


class SizeError(RuntimeError):
    """A size that cannot be computed from the budget and the tables."""


@dataclass(frozen=True)
class Device:
    name: str
    w: float
    l: float
    grid: float
    reason: str


# ============================================================================
# Budget constants
# ============================================================================

C_F = 320e-15           # feedback capacitor
C_PIX = 1e-12           # detector node
C_PAR = 0.2e-12         # AMP gate and overlap, READ and RESET junctions on PIX
I_PIX = 3e-6            # pixel current in the read
G_RATIO = 1.3           # g = dI/dV_COL over the composite gm, with body effect
GM_O = 0.6e-3           # integrator transconductance
C_L = 0.4e-12           # integrator load
E_RESIDUE = 0.013       # charge left on the column at 70 dB
VDD = 3.3
V_COL = 0.6             # column at VREF

AMP_AREA_MIN = 100e-12
DEGENERATION_MIN = 0.2
READ_W = 2e-6
READ_SHARE = 0.5        # READ's part of the degeneration that the AMP leaves room for
RESET_W = 0.6e-6
RESET_L = 0.6e-6

UM = 1e-6


# ============================================================================
# Lookups
# ============================================================================

def collection_factor(gm):
    """1/(1 + g*K): the share of the pixel's charge that reaches C_F."""
    k = (C_L + C_F) / (GM_O * C_F)
    return 1.0 / (1.0 + G_RATIO * gm * k)


def charge_gain(gm, t_s):
    return gm * t_s * (1 - E_RESIDUE) * collection_factor(gm) / (C_PIX + C_PAR)


def gm_needed(gain, t_s):
    """Composite gm that gives the charge gain, from G_i*C*(1 + g*K) = gm*T_S*(1 - e)."""
    c_total = C_PIX + C_PAR
    k = (C_L + C_F) / (GM_O * C_F)
    denominator = t_s * (1 - E_RESIDUE) - gain * c_total * G_RATIO * k
    if gain <= 0 or t_s <= 0 or denominator <= 0:
        raise SizeError(f"no gm gives G_i = {gain} at T_S = {t_s:g} s with this integrator")
    return gain * c_total / denominator


@lru_cache(maxsize=None)
def _cached_table(name, folder):
    return load(name, folder)


def table(name):
    return _cached_table(name, str(TABLE_DIR))


def round_up(value, grid):
    return math.ceil(value / grid - 1e-9) * grid


def saturation_point(device, length, density):
    """gm/ID and gmb/gm at a current density (A/m) and length, from the tables."""
    rows = select(table(device), l_um=length / UM)
    order = np.argsort(rows["id_w_a_per_m"])
    density_grid = rows["id_w_a_per_m"][order]
    if not density_grid[0] <= density <= density_grid[-1]:
        raise SizeError(f"{device} l={length / UM:g}u: {density:.3g} A/m is outside the table")
    log_density = np.log(density_grid)
    gm_id = np.interp(math.log(density), log_density, rows["gm_id_per_v"][order])
    gmb_gm = np.interp(math.log(density), log_density, rows["gmb_gm"][order])
    return gm_id, gmb_gm


def triode_resistance(device, length, width, vgs, vsb):
    rows = select(table(f"{device}_triode"), l_um=length / UM, vsb_v=vsb)
    if not rows["vgs_v"][0] <= vgs <= rows["vgs_v"][-1]:
        raise SizeError(f"{device} triode table does not reach VGS = {vgs} V")
    return 1.0 / (np.interp(vgs, rows["vgs_v"], rows["gds_w_s_per_m"]) * width)


def table_lengths(device):
    return sorted(set(np.round(table(device)["l_um"] * UM, 12)))


# ============================================================================
# spot_pixel
# ============================================================================

def pixel(gain=20.0, t_s=1e-6):
    """AMP, READ and RESET of the pixel, and the composite gm that they give."""
    device = "sg13_hv_nmos"
    gm = gm_needed(gain, t_s)

    # AMP: the longest length whose 100 um2 device leaves room for READ degeneration.
    # gm1*R_READ = 1 would need gm/ID above 20 at 3 uA, which is weak inversion at
    # any length and too much gate capacitance on PIX, so the degeneration is as large
    # as the minimum area allows.
    amp = None
    for length in reversed(table_lengths(device)):
        width = round_up(AMP_AREA_MIN / length, 0.5 * UM)
        gm_id, gmb_gm = saturation_point(device, length, I_PIX / width)
        gm1 = gm_id * I_PIX
        degeneration = (gm1 / gm - 1) / (1 + gmb_gm)
        if degeneration >= DEGENERATION_MIN:
            amp = (width, length, gm_id, gmb_gm, gm1, degeneration)
            break
    if amp is None:
        raise SizeError(f"no AMP of {AMP_AREA_MIN / UM**2:g} um2 reaches gm = {gm * 1e6:.1f} uS")
    amp_w, amp_l, gm_id, gmb_gm, gm1, degeneration = amp

    # READ: triode at VGS = VDD - V_COL with COL as source, rounded up to more degeneration.
    # The reset-level servo holds the composite gm, so READ takes only part of the
    # room; a heavier READ makes the servo ask for more current than the sink can
    # pass at slow and hot.
    r_target = READ_SHARE * degeneration / gm1
    vgs, vsb = VDD - V_COL, V_COL
    lengths = table_lengths(device)
    resistances = [triode_resistance(device, length, READ_W, vgs, vsb) for length in lengths]
    if not resistances[0] <= r_target <= resistances[-1]:
        raise SizeError(f"READ of w={READ_W / UM:g}u cannot reach {r_target:.0f} Ohm")
    read_l = round_up(np.interp(r_target, resistances, lengths), 0.5 * UM)
    r_read = np.interp(read_l, lengths, resistances)

    gm_final = gm1 / (1 + (1 + gmb_gm) * gm1 * r_read)
    devices = [
        Device("AMP", amp_w, amp_l, 0.5 * UM,
               f"{amp_w * amp_l / UM**2:.0f} um2 for mismatch, gm/ID {gm_id:.1f} at "
               f"{I_PIX / amp_w:.2f} A/m, gm1 {gm1 * 1e6:.1f} uS, longest L with "
               f"gm1*R_READ >= {DEGENERATION_MIN}"),
        Device("READ", READ_W, read_l, 0.5 * UM,
               f"triode {r_read / 1e3:.2f} kOhm for {r_target / 1e3:.2f} kOhm, L rounded up, "
               f"W 2 um, light enough for the servo's current at slow and hot"),
        Device("RESET", RESET_W, RESET_L, 0.1 * UM,
               "near-minimum switch, small junction and overlap on PIX"),
    ]
    summary = {
        "gm_needed": gm,
        "gm_composite": gm_final,
        "gain": charge_gain(gm_final, t_s),
        "degeneration": gm1 * r_read,
    }
    return devices, summary


# ============================================================================
# All blocks
# ============================================================================

BLOCKS = {
    "spot_pixel": pixel,
}


def sizes(gain=20.0, t_s=1e-6):
    return {block: {item.name: (item.w, item.l) for item in function(gain, t_s)[0]}
            for block, function in BLOCKS.items()}


def grids(gain=20.0, t_s=1e-6):
    return {block: {item.name: item.grid for item in function(gain, t_s)[0]}
            for block, function in BLOCKS.items()}


def si(text):
    """A number with an optional SPICE scale suffix (1u, 0.6u, 20e-6)."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
              "meg": 1e6, "g": 1e9}
    lowered = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * scales[suffix]
    return float(lowered)


def microns(value):
    return f"{value / UM:g}u"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spot.size")
    parser.add_argument("--gain", type=float, default=20.0, help="charge gain G_i")
    parser.add_argument("--ts", type=si, default=1e-6, help="read window T_S, e.g. 1u")
    args = parser.parse_args(argv)

    try:
        for block, function in BLOCKS.items():
            devices, summary = function(args.gain, args.ts)
            print(f"# {block}: G_i {args.gain:g} at T_S {args.ts / UM:g} us needs "
                  f"gm {summary['gm_needed'] * 1e6:.1f} uS at {I_PIX * 1e6:g} uA")
            print(f"{'device':<8}{'w':<8}{'l':<8}reason")
            for item in devices:
                print(f"{item.name:<8}{microns(item.w):<8}{microns(item.l):<8}{item.reason}")
            print(f"# estimate: composite gm {summary['gm_composite'] * 1e6:.1f} uS, "
                  f"gm1*R_READ {summary['degeneration']:.2f}, G_i {summary['gain']:.1f}")
    except (SizeError, TableError) as error:
        print(f"spot.size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
