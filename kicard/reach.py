from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog

from . import measure, sweep, validate

# the pass marks take the kit's threshold from the midpoint grid, which every temperature holds
GRID = "check"
CURVES = ("idvg_lin", "idvg_sat")
KELVIN = 273.15
TNOM_K = 27.0 + KELVIN
PROGRAMMES = {"with": "drain with temperature", "apart": "drain apart from temperature"}
SETS = {"cell_length": "the cell length", "judged": "the judged geometries"}
PLAN = ("WETA0", "WETAB", "WKT1", "WKT2")
FORMS = {
    "unbinned": (),
    "width_by_drain": ("WETA0", "WETAB"),
    "width_by_temperature": ("WKT1", "WKT2"),
    "plan": PLAN,
}
COMMITTED = "committed"
# HiGHS stops at 1e-7 by default, which is a visible share of a bound in mV
TOLERANCE = 1e-10

# size-term columns on the drawn L and W in um, which stand for Leff and Weff
SIZE_COLUMNS = {
    "WETA0": lambda p: p.vds / p.w,
    "WETAB": lambda p: p.vbs * p.vds / p.w,
    "PETA0": lambda p: p.vds / (p.l * p.w),
    "PETAB": lambda p: p.vbs * p.vds / (p.l * p.w),
    "WKT1": lambda p: p.stretch / p.w,
    "WKT2": lambda p: p.vbs * p.stretch / p.w,
    "PKT1": lambda p: p.stretch / (p.l * p.w),
    "PKT2": lambda p: p.vbs * p.stretch / (p.l * p.w),
    "LKT1": lambda p: p.stretch / p.l,
    "LKT2": lambda p: p.vbs * p.stretch / p.l,
    "LKT1L": lambda p: p.stretch / p.l ** 2,
    "WKT1L": lambda p: p.stretch / (p.l * p.w),
    "PKT1L": lambda p: p.stretch / (p.l ** 2 * p.w),
}

# every size term of these falls in the static part
STATIC_BASES = ("VTH0", "VFB", "K1", "K2", "K3", "K3B", "W0", "LPE0", "LPEB", "DVT0", "DVT1", "DVT2", "DVT0W",
                "DVT1W", "DVT2W", "NDEP", "NSUB", "XJ", "PHIN", "VBM")
# the L terms of these fall in the drain part, which is free for each length
DRAIN_BASES = ("ETA0", "ETAB", "DSUB", "DVTP0", "DVTP1")

# bases outside BSIM4's threshold equation; the swing terms among them still move the 100 nA threshold
OUTSIDE_BASES = ("U0", "UA", "UB", "UC", "UD", "UP", "LP", "EU", "VSAT", "A0", "AGS", "A1", "A2", "B0", "B1",
                 "KETA", "RDSW", "RDW", "RSW", "PRWG", "PRWB", "WR", "PCLM", "PDIBLC1", "PDIBLC2", "PDIBLCB",
                 "DROUT", "PVAG", "DELTA", "FPROUT", "PDITS", "PDITSD", "PSCBE1", "PSCBE2", "VOFF", "VOFFL",
                 "NFACTOR", "MINV", "CDSC", "CDSCB", "CDSCD", "CIT", "UTE", "UA1", "UB1", "UC1", "UD1", "AT",
                 "PRT", "ALPHA0", "ALPHA1", "BETA0", "AGIDL", "BGIDL", "CGIDL", "EGIDL", "CGSL", "CGDL",
                 "CKAPPAS", "CKAPPAD", "CF", "CLC", "CLE", "VFBCV", "NOFF", "VOFFCV", "ACDE", "MOIN", "NGATE",
                 "XRCRG1", "XRCRG2")


class ReachError(measure.MeasureError):
    pass


def temperatures():
    return sweep.FIT_TEMPS + sweep.CHECK_TEMPS


def stretch_of(temp_c):
    return (np.asarray(temp_c, dtype=float) + KELVIN) / TNOM_K - 1.0


@dataclass(frozen=True)
class Point:
    l_um: float
    w_um: float
    vds_v: float
    vbs_v: float
    temp_c: float

    def text(self):
        return (f"L = {self.l_um:g} um, W = {self.w_um:g} um, |Vds| = {self.vds_v:g} V, "
                f"|Vbs| = {abs(self.vbs_v):g} V, {self.temp_c:g} C")

    def short(self):
        return where(self.as_json())

    def as_json(self):
        return {"l_um": self.l_um, "w_um": self.w_um, "vds_v": self.vds_v, "vbs_v": self.vbs_v,
                "temp_c": self.temp_c}


def where(found):
    return (f"{found['l_um']:g}x{found['w_um']:g}, {found['vds_v']:g} V, {abs(found['vbs_v']):g} V, "
            f"{found['temp_c']:g} C")


@dataclass(frozen=True)
class Thresholds:
    """Kit thresholds and unit shifts in volts, indexed by geometry (L, W), drain bias, body bias and temperature."""
    geometries: tuple
    drains_v: tuple
    bodies_v: tuple
    temps_c: tuple
    vth_v: np.ndarray
    unit_v: np.ndarray

    @property
    def shape(self):
        return (len(self.geometries), len(self.drains_v), len(self.bodies_v), len(self.temps_c))

    def point(self, flat):
        g, d, b, t = np.unravel_index(flat, self.shape)
        l_um, w_um = self.geometries[g]
        return Point(float(l_um), float(w_um), float(self.drains_v[d]), float(self.bodies_v[b]),
                     float(self.temps_c[t]))

    def subset(self, geometries):
        geometries = tuple(geometries)
        missing = [g for g in geometries if g not in self.geometries]
        if missing:
            raise ReachError(f"no thresholds at {', '.join(f'L = {l:g} um, W = {w:g} um' for l, w in missing)}")
        rows = [self.geometries.index(g) for g in geometries]
        return Thresholds(geometries, self.drains_v, self.bodies_v, self.temps_c,
                          np.asarray(self.vth_v)[rows], np.asarray(self.unit_v)[rows])


@dataclass(frozen=True)
class Solve:
    worst: float
    error_mv: float
    unit_mv: float
    at: Point

    def as_json(self):
        return {"worst": self.worst, **self.at.as_json(), "error_mv": self.error_mv, "unit_mv": self.unit_mv}


@dataclass(frozen=True)
class Bound:
    mv: Solve
    multiple: Solve

    def as_json(self):
        return {"mv": self.mv.as_json(), "multiple": self.multiple.as_json()}


@dataclass(frozen=True)
class Terms:
    """Size terms of a form, sorted by what the programme does with them."""
    given: tuple
    columns: tuple
    absorbed: tuple
    outside: tuple

    def as_json(self):
        return {"given": list(self.given), "columns": list(self.columns), "absorbed": list(self.absorbed),
                "not_acting": list(self.outside)}


@dataclass(frozen=True)
class Span:
    """The reach over one set of geometries: for each form its terms and its bound in each programme."""
    thresholds: Thresholds
    terms: dict
    bounds: dict

    @property
    def unit_range_mv(self):
        unit = 1e3 * np.asarray(self.thresholds.unit_v, dtype=float)
        return float(unit.min()), float(unit.max())

    def as_json(self):
        least, most = self.unit_range_mv
        return {"geometries": [list(g) for g in self.thresholds.geometries],
                "unit_mv": {"least": least, "most": most},
                "forms": {form: {"terms": list(self.terms[form]),
                                 **{programme: bound.as_json() for programme, bound in by_programme.items()}}
                          for form, by_programme in self.bounds.items()}}


@dataclass(frozen=True)
class Reach:
    thresholds: Thresholds
    committed: Terms
    spans: dict

    def as_json(self):
        t = self.thresholds
        return {"measured": True, "grid": GRID, "drains_v": list(t.drains_v), "bodies_v": list(t.bodies_v),
                "temps_c": list(t.temps_c), "programmes": dict(PROGRAMMES), "committed": self.committed.as_json(),
                "sets": {name: span.as_json() for name, span in self.spans.items()}}


# size terms

def classify(names):
    """Sort upper-case size terms into those with a column, those the static or drain parts absorb and those
    outside the threshold equation; any other name is refused."""
    given = tuple(str(name).upper() for name in names)
    columns, absorbed, outside = [], [], []
    for name in given:
        axis, base = name[:1], name[1:]
        if name in SIZE_COLUMNS:
            columns.append(name)
        elif axis in ("L", "W", "P") and base in STATIC_BASES:
            absorbed.append(name)
        elif axis == "L" and base in DRAIN_BASES:
            absorbed.append(name)
        elif axis in ("L", "W", "P") and base in OUTSIDE_BASES:
            outside.append(name)
        elif axis in ("W", "P") and base in DRAIN_BASES:
            raise ReachError(f"{name} couples width to drain bias in a way that the threshold programme has "
                             f"no column for")
        else:
            raise ReachError(f"{name} is no size term of a parameter that the threshold programme knows")
    repeated = sorted({n for n in given if given.count(n) > 1})
    if repeated:
        raise ReachError(f"{', '.join(repeated)} stand in the form more than once")
    return Terms(given, tuple(columns), tuple(absorbed), tuple(outside))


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


def geometry_sets(flavour, cells):
    """The cell geometries alone, and with the 3 Lmin and the 10x10 device beside them."""
    cells = tuple(cells)
    judged = cells + tuple(g for g in (sweep.dits_geometry(flavour), sweep.LARGE) if g not in cells)
    return {"cell_length": cells, "judged": judged}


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
    """Kit thresholds over every geometry of the reach."""
    if not plan.cells:
        raise ReachError(f"the plan of {plan.flavour.name} holds no cell width at L = {plan.flavour.lmin_um:g} um")
    geometries = geometry_sets(plan.flavour, plan.cells)["judged"]
    return thresholds(plan.flavour.name, geometries, {temp: _curves(plan, build, temp) for temp in temperatures()})


def thresholds(name, geometries, curves_by_temp, units=True):
    """Thresholds of the (L, W) geometries on the points of the reach; without units the unit shifts stay NaN."""
    geometries = tuple((float(l_um), float(w_um)) for l_um, w_um in geometries)
    temps = tuple(curves_by_temp)
    loaded = list(curves_by_temp.values())
    drains = tuple(float(loaded[0][f"{curve}_vds_v"][0]) for curve in CURVES)
    bodies = tuple(float(v) for v in loaded[0][f"{CURVES[0]}_vbs_v"])
    vth = np.full((len(geometries), len(CURVES), len(bodies), len(temps)), np.nan)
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
            for g, (l_um, w_um) in enumerate(geometries):
                if (l_um, w_um) not in swept:
                    raise ReachError(f"the curves of {name} at {temp:g} C hold no L = {l_um:g}, W = {w_um:g} um device")
                index = swept.index((l_um, w_um))
                for b, vbs in enumerate(bodies):
                    try:
                        vth[g, d, b, t] = measure.threshold_cc(vgs, ids[b, :, index], measure.cc_level(w_um, l_um))
                        if units:
                            unit[g, d, b, t] = unit_shift(vgs, ids[b, :, index], vth[g, d, b, t])
                    except measure.MeasureError as error:
                        raise ReachError(f"{curve} of {name} at L = {l_um:g} um, W = {w_um:g} um, "
                                         f"|Vbs| = {abs(vbs):g} V, {temp:g} C: {error}") from None
    return Thresholds(geometries, drains, bodies, temps, vth, unit)


# linear programme

@dataclass(frozen=True)
class _Axes:
    l: np.ndarray
    w: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    stretch: np.ndarray


def _one_hot(index, count):
    block = np.zeros((index.size, count))
    block[np.arange(index.size), index] = 1.0
    return block


def columns(thresholds, programme, terms=(), length_term=True):
    """Design matrix of one programme and one form's column terms: one row per point, in the flat order of vth_v.
    length_term keeps the KT1L column, which every card has."""
    if programme not in PROGRAMMES:
        raise ReachError(f"unknown programme '{programme}'; known: {', '.join(PROGRAMMES)}")
    unknown = [name for name in terms if name not in SIZE_COLUMNS]
    if unknown:
        raise ReachError(f"{', '.join(unknown)} have no column in the threshold programme")
    ng, nd, nb, nt = thresholds.shape
    g, d, b, t = (axis.ravel() for axis in np.indices(thresholds.shape))
    lengths = sorted({l_um for l_um, _ in thresholds.geometries})
    of_length = np.array([lengths.index(l_um) for l_um, _ in thresholds.geometries])[g]
    vds = np.asarray(thresholds.drains_v, dtype=float)[d]
    axes = _Axes(np.array([l_um for l_um, _ in thresholds.geometries], dtype=float)[g],
                 np.array([w_um for _, w_um in thresholds.geometries], dtype=float)[g],
                 vds, np.asarray(thresholds.bodies_v, dtype=float)[b],
                 stretch_of(np.asarray(thresholds.temps_c, dtype=float)[t]))

    # static part
    blocks = [_one_hot(g * nb + b, ng * nb)]

    # drain part, shared by every width at one length
    if programme == "with":
        blocks.append(vds[:, None] * _one_hot((of_length * nb + b) * nt + t, len(lengths) * nb * nt))
    else:
        blocks.append(vds[:, None] * _one_hot(of_length * nb + b, len(lengths) * nb))

    # temperature part, shared by every geometry
    blocks.append(_one_hot(b * nt + t, nb * nt))
    if length_term:
        blocks.append((axes.stretch / axes.l)[:, None])

    # size terms
    for name in terms:
        blocks.append(SIZE_COLUMNS[name](axes)[:, None])
    return np.hstack(blocks)


def solve(thresholds, matrix, scale_mv, label):
    """Least e with |kit - card| <= e * scale_mv at every point, over cards in the span of the matrix's columns;
    gives e, the error in mV at the point that sets it, and that point's flat index."""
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
        raise ReachError(f"the {label} programme did not solve: {result.message}")
    error = target - matrix @ result.x[:count]
    ratio = np.abs(error) / scale
    worst = float(ratio.max())

    if not np.isclose(worst, result.fun, rtol=1e-6, atol=1e-6):
        raise ReachError(f"the {label} programme reports {result.fun:.6g}, but its card reaches {worst:.6g}")

    # many points tie at the bound, and a slack one may touch it too; the largest dual weight marks the one that sets it
    weight = np.abs(result.ineqlin.marginals[:target.size]) + np.abs(result.ineqlin.marginals[target.size:])
    tied = np.isclose(ratio, worst, rtol=1e-7, atol=1e-9)
    flat = int(np.argmax(np.where(tied, weight, -1.0)))
    return worst, float(error[flat]), flat


def bound(thresholds, programme, terms=(), length_term=True, label=""):
    """The least worst error of one programme and form, in mV and as a multiple of the unit shift."""
    matrix = columns(thresholds, programme, terms, length_term)
    unit_mv = 1e3 * np.asarray(thresholds.unit_v, dtype=float).ravel()
    solves = []
    for scale in (np.ones_like(unit_mv), unit_mv):
        worst, error, flat = solve(thresholds, matrix, scale, f"{label or 'threshold'}, {PROGRAMMES[programme]}")
        solves.append(Solve(worst, error, float(unit_mv[flat]), thresholds.point(flat)))
    return Bound(*solves)


def check(thresholds, temps=None):
    temps = temperatures() if temps is None else tuple(temps)
    vth = np.asarray(thresholds.vth_v, dtype=float)
    unit = np.asarray(thresholds.unit_v, dtype=float)
    if vth.shape != thresholds.shape or unit.shape != thresholds.shape:
        raise ReachError(f"thresholds of shape {vth.shape} and unit shifts of shape {unit.shape} do not match "
                         f"the axes {thresholds.shape} (geometry, drain, body, temperature)")
    for name in ("drains_v", "bodies_v", "temps_c"):
        axis = getattr(thresholds, name)
        if len(set(axis)) != len(axis) or not np.all(np.isfinite(axis)):
            raise ReachError(f"{name} {tuple(axis)} holds a repeated or non-finite value")
    sizes = np.asarray(thresholds.geometries, dtype=float)
    if (not thresholds.geometries or len(set(thresholds.geometries)) != len(thresholds.geometries)
            or sizes.shape != (len(thresholds.geometries), 2) or not np.all(np.isfinite(sizes) & (sizes > 0))):
        raise ReachError(f"geometries {tuple(thresholds.geometries)} are not distinct positive (L, W) pairs")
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


def reach(thresholds, sets, committed=(), temps=None):
    """Bounds of every form in both programmes over each named set of geometries."""
    check(thresholds, temps)
    terms = classify(committed)
    forms = dict(FORMS, **{COMMITTED: terms.columns})
    spans = {}
    for name, geometries in sets.items():
        if name not in SETS:
            raise ReachError(f"unknown set of geometries '{name}'; known: {', '.join(SETS)}")
        chosen = thresholds.subset(geometries)
        bounds = {form: {programme: bound(chosen, programme, names, label=form.replace("_", " "))
                         for programme in PROGRAMMES}
                  for form, names in forms.items()}
        spans[name] = Span(chosen, forms, bounds)
    return Reach(thresholds, terms, spans)


def measure_reach(plan, build, committed=()):
    return reach(kit_thresholds(plan, build), geometry_sets(plan.flavour, plan.cells), committed)


# a card against the kit

def card_worst(kit, card):
    """Worst card less kit threshold, in mV and as a multiple of the kit's unit shift, each with where it lies,
    and the geometries it covers."""
    if np.shape(card.vth_v) != kit.shape or card.geometries != kit.geometries:
        raise ReachError(f"the card's thresholds over {card.geometries} do not match the kit's over {kit.geometries}")
    error = (np.asarray(card.vth_v, dtype=float) - np.asarray(kit.vth_v, dtype=float)).ravel()
    worst = {"geometries": kit.geometries}
    for kind, values in (("mv", 1e3 * error), ("multiple", error / np.asarray(kit.unit_v, dtype=float).ravel())):
        if not np.all(np.isfinite(values)):
            flat = int(np.flatnonzero(~np.isfinite(values))[0])
            raise ReachError(f"the card's threshold error at {kit.point(flat).text()} is not a number")
        flat = int(np.argmax(np.abs(values)))
        worst[kind] = (float(values[flat]), kit.point(flat).short())
    return worst


# report tables

def tables(entry, card=None):
    """Markdown tables of a sweep.json reach entry, one per set of geometries; card adds the row 'this card'
    from card_worst for each set."""
    lines = []
    for name, found in entry["sets"].items():
        sizes = ", ".join(f"{l_um:g}x{w_um:g}" for l_um, w_um in found["geometries"])
        unit = found["unit_mv"]
        head = " | ".join(f"{PROGRAMMES[p]} ({kind})" for p in PROGRAMMES for kind in ("mV", "multiple"))
        lines += [f"### Over {SETS[name]}", "",
                  f"L x W in um: {sizes}. The unit shift runs from {unit['least']:.2f} to {unit['most']:.2f} mV.", "",
                  f"| form | terms | {head} |", "|---|---|" + "---|" * 2 * len(PROGRAMMES)]
        for form, bounds in found["forms"].items():
            cells = []
            for programme in PROGRAMMES:
                mv, multiple = bounds[programme]["mv"], bounds[programme]["multiple"]
                cells += [f"{mv['worst']:.2f} at {where(mv)}", f"{multiple['worst']:.3f} at {where(multiple)}"]
            lines.append(f"| {form.replace('_', ' ')} | {', '.join(bounds['terms']) or 'none'} | "
                         f"{' | '.join(cells)} |")
        if card is not None:
            mine = card[name]
            figures = [f"{mine['mv'][0]:+.2f} at {mine['mv'][1]}",
                       f"{mine['multiple'][0]:+.3f} at {mine['multiple'][1]}"]
            lines.append(f"| this card | its own | {' | '.join(figures * len(PROGRAMMES))} |")
        lines.append("")
    return lines


def committed_lines(entry):
    terms = entry["committed"]
    if not terms["given"]:
        return ["No committed size term was given, so the committed form has no column beyond the unbinned one."]
    parts = [f"The committed form names {', '.join(terms['given'])}."]
    for key, one, many in (("columns", "has a column", "have a column"),
                           ("absorbed", "is absorbed by the static and drain parts",
                            "are absorbed by the static and drain parts"),
                           ("not_acting", "does not act on the threshold", "do not act on the threshold")):
        if terms[key]:
            parts.append(f"{', '.join(terms[key])} {one if len(terms[key]) == 1 else many}.")
    return [" ".join(parts)]
