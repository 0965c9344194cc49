from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog

from . import measure, sweep, validate

# the pass marks take the kit's threshold from the midpoint grid, which every temperature holds
GRID = "check"
CURVES = ("idvg_lin", "idvg_sat")
KELVIN = 273.15
TNOM_K = 27.0 + KELVIN
FORMS = {
    "unbinned": (),
    "width_by_drain": ("WETA0", "WETAB"),
    "width_by_temperature": ("WKT1", "WKT2"),
    "both": ("WETA0", "WETAB", "WKT1", "WKT2"),
}
# HiGHS stops at 1e-7 by default, which is a visible share of a bound in mV
TOLERANCE = 1e-10


class ReachError(measure.MeasureError):
    pass


def temperatures():
    return sweep.FIT_TEMPS + sweep.CHECK_TEMPS


@dataclass(frozen=True)
class Point:
    w_um: float
    vds_v: float
    vbs_v: float
    temp_c: float

    def text(self):
        return (f"W = {self.w_um:g} um, |Vds| = {self.vds_v:g} V, |Vbs| = {abs(self.vbs_v):g} V, "
                f"{self.temp_c:g} C")


@dataclass(frozen=True)
class Thresholds:
    """Kit thresholds and unit shifts in volts, indexed by width, drain bias, body bias and temperature."""
    widths_um: tuple
    drains_v: tuple
    bodies_v: tuple
    temps_c: tuple
    vth_v: np.ndarray
    unit_v: np.ndarray

    @property
    def shape(self):
        return (len(self.widths_um), len(self.drains_v), len(self.bodies_v), len(self.temps_c))

    def point(self, flat):
        w, d, b, t = np.unravel_index(flat, self.shape)
        return Point(float(self.widths_um[w]), float(self.drains_v[d]), float(self.bodies_v[b]),
                     float(self.temps_c[t]))


@dataclass(frozen=True)
class Solve:
    worst: float
    error_mv: float
    unit_mv: float
    at: Point

    def as_json(self):
        return {"worst": self.worst, "w_um": self.at.w_um, "vds_v": self.at.vds_v, "vbs_v": self.at.vbs_v,
                "temp_c": self.at.temp_c, "error_mv": self.error_mv, "unit_mv": self.unit_mv}


@dataclass(frozen=True)
class Bound:
    form: str
    mv: Solve
    multiple: Solve


@dataclass(frozen=True)
class Reach:
    length_um: float
    thresholds: Thresholds
    bounds: dict

    @property
    def unit_range_mv(self):
        unit = 1e3 * self.thresholds.unit_v
        return float(unit.min()), float(unit.max())

    def as_json(self):
        least, most = self.unit_range_mv
        t = self.thresholds
        return {"measured": True, "length_um": self.length_um, "grid": GRID,
                "widths_um": list(t.widths_um), "drains_v": list(t.drains_v), "bodies_v": list(t.bodies_v),
                "temps_c": list(t.temps_c), "unit_mv": {"least": least, "most": most},
                "forms": {name: {"terms": list(FORMS[name]), "mv": bound.mv.as_json(),
                                 "multiple": bound.multiple.as_json()}
                          for name, bound in self.bounds.items()}}


# kit thresholds

def unit_shift(vgs, current, vth):
    """Threshold shift that moves |Id| by the Id mark's share at |Vgs| = Vth + the mark's margin."""
    vgs = np.asarray(vgs, dtype=float)
    magnitude = np.abs(np.asarray(current, dtype=float))
    at = vth + validate.MARGIN_V
    if vgs.shape != magnitude.shape or vgs.size < 3:
        raise ReachError("the unit shift needs three or more matching points")
    gm = measure.transconductance(vgs, magnitude)
    inner = vgs[1:-1]
    if not inner[0] <= at <= inner[-1]:
        raise ReachError(f"|Vgs| = {at:.4g} V lies outside the sweep's inner points "
                         f"{inner[0]:g} to {inner[-1]:g} V")
    current_at = float(np.interp(at, vgs, magnitude))
    gm_at = float(np.interp(at, inner, gm))
    if not (np.isfinite(current_at) and np.isfinite(gm_at) and gm_at > 0):
        raise ReachError(f"Id {current_at:.3g} A and gm {gm_at:.3g} S at |Vgs| = {at:.4g} V give no unit shift")
    return validate.ID_BOUND * current_at / gm_at


def _curves(plan, build, temp):
    try:
        data = sweep.load_curves(build, plan.flavour.name, temp, GRID)
    except FileNotFoundError as error:
        raise ReachError(f"no kit curves of {plan.flavour.name} at {temp:g} C: {error}") from None
    absent = [f"{curve}_{key}" for curve in CURVES for key in ("id_a", "vgs_v", "vds_v", "vbs_v")
              if f"{curve}_{key}" not in data]
    if absent:
        raise ReachError(f"the {GRID} curves of {plan.flavour.name} at {temp:g} C lack {', '.join(absent)}")
    return data


def kit_thresholds(plan, build):
    if not plan.cells:
        raise ReachError(f"the plan of {plan.flavour.name} holds no cell width at L = {plan.flavour.lmin_um:g} um")
    return thresholds(plan.flavour.name, plan.cells, {temp: _curves(plan, build, temp) for temp in temperatures()})


def thresholds(name, cells, curves_by_temp, units=True):
    """Thresholds of the (L, W) cells on the points of the reach; without units the unit shifts stay NaN."""
    temps = tuple(curves_by_temp)
    loaded = list(curves_by_temp.values())
    drains = tuple(float(loaded[0][f"{curve}_vds_v"][0]) for curve in CURVES)
    bodies = tuple(float(v) for v in loaded[0][f"{CURVES[0]}_vbs_v"])
    vth = np.full((len(cells), len(CURVES), len(bodies), len(temps)), np.nan)
    unit = np.full_like(vth, np.nan)
    for t, (temp, data) in enumerate(zip(temps, loaded)):
        swept = list(zip(np.round(data["l_um"], 6), np.round(data["w_um"], 6)))
        for d, curve in enumerate(CURVES):
            ids, vgs = data[f"{curve}_id_a"], data[f"{curve}_vgs_v"]
            if float(data[f"{curve}_vds_v"][0]) != drains[d]:
                raise ReachError(f"{curve} of {name} at {temp:g} C has another drain bias than at {temps[0]:g} C")
            if tuple(float(v) for v in data[f"{curve}_vbs_v"]) != bodies:
                raise ReachError(f"{curve} of {name} at {temp:g} C has other body biases than {CURVES[0]} "
                                 f"at {temps[0]:g} C")
            if ids.shape != (len(bodies), len(vgs), len(swept)):
                raise ReachError(f"{curve} of {name} at {temp:g} C has shape {ids.shape}, which does not match "
                                 f"its {len(bodies)} body biases, {len(vgs)} gate steps and {len(swept)} devices")
            for w, (l_um, w_um) in enumerate(cells):
                if (l_um, w_um) not in swept:
                    raise ReachError(f"the curves of {name} at {temp:g} C hold no L = {l_um:g}, W = {w_um:g} um device")
                index = swept.index((l_um, w_um))
                for b, vbs in enumerate(bodies):
                    try:
                        vth[w, d, b, t] = measure.threshold_cc(vgs, ids[b, :, index], measure.cc_level(w_um, l_um))
                        if units:
                            unit[w, d, b, t] = unit_shift(vgs, ids[b, :, index], vth[w, d, b, t])
                    except measure.MeasureError as error:
                        raise ReachError(f"{curve} of {name} at W = {w_um:g} um, |Vbs| = {abs(vbs):g} V, "
                                         f"{temp:g} C: {error}") from None
    return Thresholds(tuple(w for _, w in cells), drains, bodies, temps, vth, unit)


# linear programme

def columns(thresholds, form):
    """Design matrix of one form: one row per point, in the flat order of vth_v."""
    if form not in FORMS:
        raise ReachError(f"unknown card form '{form}'; known: {', '.join(FORMS)}")
    nw, nd, nb, nt = thresholds.shape
    w, d, b, t = (axis.ravel() for axis in np.indices(thresholds.shape))
    rows = np.arange(w.size)
    width_body = np.zeros((w.size, nw * nb))
    width_body[rows, w * nb + b] = 1.0
    drain_body_temp = np.zeros((w.size, nd * nb * nt))
    drain_body_temp[rows, (d * nb + b) * nt + t] = 1.0
    blocks = [width_body, drain_body_temp]
    inverse_w = 1.0 / np.asarray(thresholds.widths_um, dtype=float)[w]
    vds = np.asarray(thresholds.drains_v, dtype=float)[d]
    vbs = np.asarray(thresholds.bodies_v, dtype=float)[b]
    stretch = (np.asarray(thresholds.temps_c, dtype=float)[t] + KELVIN) / TNOM_K - 1.0
    if form in ("width_by_drain", "both"):
        blocks.append(np.column_stack([vds * inverse_w, vbs * vds * inverse_w]))
    if form in ("width_by_temperature", "both"):
        blocks.append(np.column_stack([stretch * inverse_w, vbs * stretch * inverse_w]))
    return np.hstack(blocks)


def solve(thresholds, form, scale_mv):
    """Least e with |kit - card| <= e * scale_mv at every point, for the best card of the form."""
    return solve_columns(thresholds, columns(thresholds, form), scale_mv, form)


def solve_columns(thresholds, matrix, scale_mv, form):
    """The same programme over any design matrix in the flat order of vth_v."""
    target = 1e3 * (thresholds.vth_v - thresholds.vth_v.mean()).ravel()
    scale = np.asarray(scale_mv, dtype=float).ravel()
    count = matrix.shape[1]
    upper = np.hstack([matrix, -scale[:, None]])
    lower = np.hstack([-matrix, -scale[:, None]])
    cost = np.zeros(count + 1)
    cost[-1] = 1.0
    result = linprog(cost, A_ub=np.vstack([upper, lower]), b_ub=np.concatenate([target, -target]),
                     bounds=[(None, None)] * count + [(0, None)], method="highs",
                     options={"primal_feasibility_tolerance": TOLERANCE, "dual_feasibility_tolerance": TOLERANCE})
    if result.status != 0:
        raise ReachError(f"the {form} programme did not solve: {result.message}")
    error = target - matrix @ result.x[:count]
    ratio = np.abs(error) / scale
    worst = float(ratio.max())

    if not np.isclose(worst, result.fun, rtol=1e-6, atol=1e-6):
        raise ReachError(f"the {form} programme reports {result.fun:.6g}, but its card reaches {worst:.6g}")

    # many points tie at the bound, and a slack one may touch it too; the largest dual weight marks the one that sets it
    weight = np.abs(result.ineqlin.marginals[:target.size]) + np.abs(result.ineqlin.marginals[target.size:])
    tied = np.isclose(ratio, worst, rtol=1e-7, atol=1e-9)
    flat = int(np.argmax(np.where(tied, weight, -1.0)))
    return worst, float(error[flat]), flat


def check(thresholds, temps=None):
    temps = temperatures() if temps is None else tuple(temps)
    vth = np.asarray(thresholds.vth_v, dtype=float)
    unit = np.asarray(thresholds.unit_v, dtype=float)
    if vth.shape != thresholds.shape or unit.shape != thresholds.shape:
        raise ReachError(f"thresholds of shape {vth.shape} and unit shifts of shape {unit.shape} do not match "
                         f"the axes {thresholds.shape} (width, drain, body, temperature)")
    for name in ("widths_um", "drains_v", "bodies_v", "temps_c"):
        axis = getattr(thresholds, name)
        if len(set(axis)) != len(axis) or not np.all(np.isfinite(axis)):
            raise ReachError(f"{name} {tuple(axis)} holds a repeated or non-finite value")
    if not thresholds.widths_um or min(thresholds.widths_um) <= 0:
        raise ReachError(f"widths {tuple(thresholds.widths_um)} are not positive")
    needed = ", ".join(f"{t:g}" for t in sorted(temps))
    missing = sorted(set(temps) - set(thresholds.temps_c))
    if missing:
        raise ReachError(f"no thresholds at {', '.join(f'{t:g}' for t in missing)} C; the reach needs {needed} C")
    extra = sorted(set(thresholds.temps_c) - set(temps))
    if extra:
        raise ReachError(f"thresholds at {', '.join(f'{t:g}' for t in extra)} C lie outside the reach's {needed} C")
    bad = np.flatnonzero(~np.isfinite(vth))
    if bad.size:
        raise ReachError(f"the threshold at {thresholds.point(bad[0]).text()} is not a number")
    bad = np.flatnonzero(~(np.isfinite(unit) & (unit > 0)))
    if bad.size:
        raise ReachError(f"the unit shift at {thresholds.point(bad[0]).text()} is not a positive number")


def reach(thresholds, length_um, temps=None):
    check(thresholds, temps)
    unit_mv = 1e3 * np.asarray(thresholds.unit_v, dtype=float).ravel()
    bounds = {}
    for form in FORMS:
        solves = []
        for scale in (np.ones_like(unit_mv), unit_mv):
            worst, error, flat = solve(thresholds, form, scale)
            solves.append(Solve(worst, error, float(unit_mv[flat]), thresholds.point(flat)))
        bounds[form] = Bound(form, *solves)
    return Reach(float(length_um), thresholds, bounds)


def measure_reach(plan, build):
    return reach(kit_thresholds(plan, build), plan.flavour.lmin_um)
