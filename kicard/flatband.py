import math
from dataclasses import dataclass

import numpy as np

from . import card as cards

TERMS = ("lvth0", "lk1", "lk2")
STEP_V = 0.0025
REACH_V = 0.8
LEAST_POINTS = 5
BOLTZMANN_OVER_Q = 8.617087e-5


class FlatBandError(Exception):
    pass


@dataclass(frozen=True)
class Shift:
    volts: float
    points: int
    rms_slope: float


def accumulation(vgs, cgg):
    """The branch from the sweep's first gate bias to the Cgg minimum."""
    vgs, cgg = np.asarray(vgs, dtype=float), np.asarray(cgg, dtype=float)
    if vgs.shape != cgg.shape or vgs.ndim != 1:
        raise FlatBandError(f"the gate biases ({vgs.shape}) and Cgg ({cgg.shape}) are no matching curve")
    if not np.all(np.isfinite(cgg)):
        raise FlatBandError("the Cgg curve holds a point that is not a number")
    lowest = int(np.argmin(cgg))
    return vgs[:lowest + 1], cgg[:lowest + 1]


def gate_shift(vgs, kit_cgg, card_cgg):
    """The gate shift dV that best lays the card's accumulation branch on the kit's, kit(V) = card(V - dV).

    The branches are compared as dCgg/dVgs, so that a constant overlap difference does not pull the shift."""
    kit_v, kit_c = accumulation(vgs, kit_cgg)
    card_v, card_c = accumulation(vgs, card_cgg)
    if min(kit_v.size, card_v.size) < LEAST_POINTS:
        raise FlatBandError(f"the accumulation branch holds {min(kit_v.size, card_v.size)} points, fewer than "
                            f"{LEAST_POINTS}")
    kit_slope = np.gradient(kit_c, kit_v)
    card_slope = np.gradient(card_c, card_v)
    best = None
    for shift in np.arange(-REACH_V, REACH_V + STEP_V / 2, STEP_V):
        moved = kit_v - shift
        inside = (moved >= card_v[0] - 1e-12) & (moved <= card_v[-1] + 1e-12)
        if inside.sum() < LEAST_POINTS:
            continue
        trial = np.interp(moved[inside], card_v, card_slope)
        cost = float(np.mean((trial - kit_slope[inside]) ** 2))
        if best is None or cost < best[0]:
            best = (cost, round(float(shift), 6), int(inside.sum()))
    if best is None:
        raise FlatBandError(f"no gate shift within {REACH_V:g} V lays {LEAST_POINTS} points of the branches together")
    return Shift(best[1], best[2], math.sqrt(best[0]))


def surface_potential(ndep, tnom_c=27.0, phin=0.0):
    """phi = Vtm0 ln(NDEP / ni) + PHIN + 0.4 at TNOM, as BSIM4 4.5 computes it."""
    tnom = tnom_c + 273.15
    vtm0 = BOLTZMANN_OVER_Q * tnom
    gap = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) * math.sqrt(tnom / 300.15) * math.exp(21.5565981 - gap / (2.0 * vtm0))
    return vtm0 * math.log(ndep / intrinsic) + phin + 0.4


def body_change(vbs, kit_vth, card_vth, delta_k1, lpeb_factor, phi):
    """The K2 change that lays the card's threshold shift with body bias on the kit's, by least squares.

    kit_vth and card_vth hold one row of thresholds over vbs for each geometry, and vbs holds 0 and reverse biases
    as the sweep normalises them. The K1 change moves the body effect by delta_k1 Lpe_Vb (sqrt(phi - Vbs) -
    sqrt(phi)) first, and K2 then takes -delta_k2 Vbs."""
    vbs = np.asarray(vbs, dtype=float)
    kit_vth, card_vth = np.atleast_2d(kit_vth), np.atleast_2d(card_vth)
    if kit_vth.shape != card_vth.shape or kit_vth.shape[-1] != vbs.size:
        raise FlatBandError(f"the thresholds of kit {kit_vth.shape} and card {card_vth.shape} do not match "
                            f"{vbs.size} body biases")
    if not (np.all(np.isfinite(kit_vth)) and np.all(np.isfinite(card_vth))):
        raise FlatBandError("a threshold of the body sweep is not a number")
    if 0.0 not in list(vbs):
        raise FlatBandError("the body sweep needs Vbs = 0")
    # a sweep of zero biases alone leaves the least squares at 0 / 0
    if not np.any(vbs < 0):
        biases = ", ".join(f"{v:g}" for v in vbs)
        raise FlatBandError(f"the body sweep ({biases} V) holds no reverse bias below 0 V, which K2 needs")
    zero = list(vbs).index(0.0)
    wanted = (kit_vth - kit_vth[:, [zero]]) - (card_vth - card_vth[:, [zero]])
    moved = delta_k1 * lpeb_factor * (np.sqrt(phi - vbs) - math.sqrt(phi))
    depth = np.broadcast_to(-vbs, wanted.shape)
    return float(np.sum((wanted - moved) * depth) / np.sum(depth * depth))


@dataclass(frozen=True)
class Start:
    shift_v: float
    delta_k1: float
    delta_k2: float
    delta_vth0: float
    leff_um: float
    phi: float
    terms: dict
    clipped: tuple


def start(values, polarity, shift_v, vbs, kit_vth, card_vth, length_um, bounds):
    """LK1, LK2 and LVTH0 that move the card's flat band at the cell length by the measured gate shift.

    In capMod 2 the flat band is the zero-bias threshold less phi and K1 sqrt(phi). With the zero-bias threshold
    held, a flat-band shift dV asks for dK1 = -dV / sqrt(phi). VTH0 then takes back the part dK1 (sqrt(1 + LPE0 /
    Leff) - 1) sqrt(phi) that the K1 term adds to the zero-bias threshold, and K2 keeps the body effect where the
    kit has it. bounds maps each term to its (low, high)."""
    current = dict(cards.DEFAULTS)
    current.update(values)
    phi = surface_potential(current["ndep"])
    leff_um = length_um - 2e6 * current["lint"]
    leff_m = 1e-6 * leff_um
    if leff_um <= 0 or 1 + current["lpe0"] / leff_m <= 0 or 1 + current["lpeb"] / leff_m <= 0:
        raise FlatBandError(f"the effective length {leff_um:g} um with LPE0 and LPEB of the card has no threshold")
    lpe0_factor = math.sqrt(1 + current["lpe0"] / leff_m) - 1
    lpeb_factor = math.sqrt(1 + current["lpeb"] / leff_m)
    delta_k1 = -shift_v / math.sqrt(phi)
    delta_k2 = body_change(vbs, kit_vth, card_vth, delta_k1, lpeb_factor, phi)
    sign = 1.0 if polarity == "nmos" else -1.0
    delta_vth0 = -sign * delta_k1 * lpe0_factor * math.sqrt(phi)

    # binunit 1 takes a length term over Leff in um, so a term is its change at the cell length times Leff
    wanted = {"lk1": delta_k1 * leff_um, "lk2": delta_k2 * leff_um, "lvth0": delta_vth0 * leff_um}
    terms, clipped = {}, []
    for name, value in wanted.items():
        low, high = bounds[name]
        terms[name] = min(max(value, low), high)
        if terms[name] != value:
            clipped.append(name)

    # a NaN passes the bounds untouched, and the card writer would put it into the card
    results = {"delta_k1": delta_k1, "delta_k2": delta_k2, "delta_vth0": delta_vth0, **terms}
    broken = [name for name, value in results.items() if not math.isfinite(value)]
    if broken:
        raise FlatBandError(f"the start from a gate shift of {shift_v:g} V is not finite in {', '.join(broken)}")
    return Start(shift_v, delta_k1, delta_k2, delta_vth0, leff_um, phi, terms, tuple(clipped))
