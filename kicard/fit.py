import hashlib
import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from threadpoolctl import threadpool_limits

from . import card as cards
from . import form as forms
from . import flatband, kit, measure, pool, selection, sweep, validate

MAX_PASSES = 2
DIFF_STEP = 1e-3
FTOL = 1e-4
XTOL = 1e-8
GTOL = 1e-8
# a solve has converged once a round of the solver, restarted from its best card, lowers the cost by no more than
# this share
STALL = 0.01
RUNS_A_PARAMETER = {"start": 40, "short": 80, "temp": 60, "other": 30}
# a later pass starts each stage from its converged result of the pass before and needs fewer runs, so it has counts
# of its own
LATER_RUNS_A_PARAMETER = {"short": 30, "temp": 20, "other": 20}
STOPS = {1: "gradient tolerance", 2: "cost tolerance", 3: "step tolerance", 4: "cost and step tolerance"}
NEAR_LOW, NEAR_HIGH = 1e-8, 1e-6
VTH_BOUND_V = 0.002
ANCHOR = 50.0
# a geometry has eight threshold entries against hundreds of current entries, while a few mV of threshold
# error uses up the Id mark near threshold, so each threshold entry of the short and temp stages weighs ten
THRESHOLD_WEIGHT = 10.0
# the mid-supply current of a cell width is one entry against hundreds, while the cells' slow-slew delay needs
# it within about 1.5%, so it weighs ten as well
MID_WEIGHT = 10.0
# A0 and AGS act on the 10x10 device through the whole bulk-charge factor and on an Lmin device through about a
# third of it, so the 10x10 saturation sweep weighs ten in the short stage to keep them for the long device
LONG_WEIGHT = 10.0
ROOM = 27.0
# the C-V stages read only capacitance, yet DTOX and NGATE of the cv stage and DLC and DWC of the overlap stage move
# the drain current too, so a stage that moves one is followed by the worst Id error at 27 C, which may grow by a
# point at most
GUARDED = {"cv": ("dtox", "ngate"), "overlap": ("dlc", "dwc")}
GUARD_GROWTH = 0.01
# every parameter is pulled towards the value its stage started from by this weight a unit of its range. The targets
# hardly see some parameters, such as RSH beside RDSW, and without the pull the optimiser's path alone decides where
# they end, so a start nudged by 1e-6 ended elsewhere.
PULL = 0.3
# a cost this small has nothing left to lose, so its relative fall says nothing of convergence
COST_FLOOR = 1e-12


class FitError(Exception):
    pass


class _Spent(Exception):
    pass


@dataclass(frozen=True)
class Target:
    temp: float
    curve: str
    roles: tuple
    region: str
    weight: float = 1.0


@dataclass(frozen=True)
class Stage:
    name: str
    targets: tuple
    figure: str


STAGE_PLAN = (
    Stage("oxide", (Target(ROOM, "cgg", ("large",), "top"),), "cgg_top"),
    Stage("vth", (Target(ROOM, "idvg_lin", ("large",), "threshold"),), "vth_large"),
    Stage("swing", (Target(ROOM, "idvg_lin", ("large",), "sub"),), "sub_large"),
    Stage("mobility", (Target(ROOM, "idvg_lin", ("large",), "above"),), "above_large"),
    Stage("short", (Target(ROOM, "idvg_lin", ("cells", "dits"), "current"),
                    Target(ROOM, "idvg_sat", ("cells", "dits"), "current"),
                    Target(ROOM, "idvg_lin", ("cells", "dits"), "near"),
                    Target(ROOM, "idvg_sat", ("cells", "dits"), "near"),
                    Target(ROOM, "idvd", ("cells", "dits"), "current"),
                    Target(ROOM, "idvg_lin", ("length",), "current"),
                    Target(ROOM, "idvg_sat", ("length",), "current"),
                    Target(ROOM, "idvd", ("length",), "current"),
                    Target(ROOM, "idvg_sat", ("large",), "current", LONG_WEIGHT),
                    Target(ROOM, "idvg_lin", ("cells", "dits"), "threshold", THRESHOLD_WEIGHT),
                    Target(ROOM, "idvg_sat", ("cells", "dits"), "threshold", THRESHOLD_WEIGHT),
                    Target(ROOM, "idvg_lin", ("large",), "threshold", ANCHOR),
                    Target(ROOM, "mid", ("cells",), "all", MID_WEIGHT)), "short_marks"),
    Stage("dits", (Target(ROOM, "idvd", ("dits",), "current"),
                   Target(ROOM, "idvd", ("large",), "current")), "dits_output"),
    Stage("cv", (Target(ROOM, "cgg", ("large",), "inversion"),), "cgg_inversion"),
    Stage("overlap", (Target(ROOM, "cgg", ("large",), "all"),
                      Target(ROOM, "cgg", ("cells",), "all")), "cgg_all"),
    Stage("temp", tuple(Target(t, c, sweep.JUDGED, "current")
                        for t in (-40.0, 125.0) for c in ("idvg_lin", "idvg_sat", "idvd"))
          + tuple(Target(t, c, sweep.JUDGED, "threshold", THRESHOLD_WEIGHT)
                  for t in (-40.0, 125.0) for c in ("idvg_lin", "idvg_sat"))
          + tuple(Target(t, "mid", ("cells",), "all", MID_WEIGHT) for t in (-40.0, 125.0)),
          "temp_marks"),
)
STAGES = {s.name: s for s in STAGE_PLAN}
ORDER = tuple(s.name for s in STAGE_PLAN)
assert ORDER == cards.STAGES


def limit_for(count, stage=None, number=1):
    """The run limit of a solve of count parameters in the given pass, a count of runs for each parameter and one
    more."""
    counts = RUNS_A_PARAMETER if number == 1 else LATER_RUNS_A_PARAMETER
    return counts.get(stage, counts["other"]) * (count + 1)


def run_limit(stage, groups=None, number=1):
    return limit_for(len((groups or cards.GROUPS)[stage]), stage, number)


@dataclass
class Curves:
    flavour: kit.Flavour
    geometries: list
    fit: dict
    check: dict
    digest: str

    def roles(self, names):
        found = sweep.roles_of(self.flavour.name, self.geometries)
        chosen = [index for index, g in enumerate(self.geometries) if set(found[g]) & set(names)]
        if not chosen:
            raise FitError(f"{self.flavour.name}: no swept geometry has the role {', '.join(names)}")
        return chosen


def load(build, flavour_name):
    flavour = kit.flavour(flavour_name)
    fit, check, digest = {}, {}, hashlib.sha256()
    for temp in sweep.FIT_TEMPS + sweep.CHECK_TEMPS:
        for grid in sweep.grids_for(temp):
            path = sweep.curves_path(build, flavour_name, temp, grid)
            if not path.is_file():
                raise FitError(f"{path} is missing; run kicard sweep --device {flavour_name} first")
            digest.update(path.read_bytes())
            (fit if grid == "fit" else check)[temp] = sweep.load_curves(build, flavour_name, temp, grid)
    first = fit[ROOM]
    geometries = [(float(l), float(w)) for l, w in zip(first["l_um"], first["w_um"])]
    for grid, loaded in (("fit", fit), ("check", check)):
        for temp, data in loaded.items():
            found = [(float(l), float(w)) for l, w in zip(data["l_um"], data["w_um"])]
            if found != geometries:
                raise FitError(f"{sweep.curves_path(build, flavour_name, temp, grid)} holds the geometries "
                               f"{_sizes(found)}, where the curves at {ROOM:g} C hold {_sizes(geometries)}; "
                               f"sweep {flavour_name} again")
    return Curves(flavour, geometries, fit, check, digest.hexdigest())


def _sizes(geometries):
    return ", ".join(f"{l:g}x{w:g}" for l, w in geometries)


def subset(data, indices):
    out = {}
    for key, value in data.items():
        if key.endswith(("_id_a", "_ib_a", "_cgg_f", "_cgd_f")):
            out[key] = value[..., indices]
        elif key in ("l_um", "w_um"):
            out[key] = value[indices]
        else:
            out[key] = value
    return out


class Values:
    """Card values with the stage that owns each group; a write outside the writing stage's group raises.

    groups maps each stage to its parameters, the base groups with the size terms of the card form."""

    def __init__(self, polarity, start=None, groups=None):
        self.polarity = polarity
        self.groups = groups or cards.GROUPS
        self.values = cards.starting_values(polarity)
        for stage, group in self.groups.items():
            for p in group:
                self.values.setdefault(p.name, p.start)
        if start:
            self.values.update(start)

    def owner(self, name):
        return next((stage for stage, group in self.groups.items() if any(p.name == name for p in group)), None)

    def write(self, stage, updates):
        own = {p.name for p in self.groups[stage]}
        for name in updates:
            if name not in own:
                raise cards.FrozenParameterError(
                    f"stage {stage} may not write {name}, which belongs to {self.owner(name) or 'no stage'}")
        self.values.update(updates)

    def candidate(self, owners, updates):
        """owners is one stage or a tuple of stages, which together own every updated name."""
        owners = (owners,) if isinstance(owners, str) else owners
        owner = {p.name: stage for stage in owners for p in self.groups[stage]}
        trial = Values(self.polarity, dict(self.values), self.groups)
        for name, value in updates.items():
            trial.write(owner.get(name, owners[0]), {name: value})
        return trial.values


# card evaluation

def card_job(curves, values, temp, grid, curve_names, indices, name):
    flavour = curves.flavour
    text = values if isinstance(values, str) else cards.card_text(flavour.name, flavour.polarity, values)
    chosen = [sweep.GRIDS[grid][c] for c in curve_names]
    geometries = [curves.geometries[i] for i in indices]
    return sweep.device_job(flavour, text, "* card under fit, inlined", cards.subckt_name(flavour.name),
                            cards.INNER, geometries, temp, chosen, grid, False, name)


def evaluate(runner, curves, values, plan, grid):
    """plan maps temp to (curve names, geometry indices); values are card values or a whole card text."""
    jobs, temps = [], []
    for temp, (names, indices) in plan.items():
        jobs.append(card_job(curves, values, temp, grid, names, indices, f"{curves.flavour.name} card {temp:g} C {grid}"))
        temps.append(temp)
    results = runner.run(jobs)
    out = {}
    for temp, result in zip(temps, results):
        names, indices = plan[temp]
        out[temp] = sweep.to_curves(result, [sweep.GRIDS[grid][c] for c in names], curves.flavour,
                                    [curves.geometries[i] for i in indices])
    return out


def body_thresholds(data, geometries):
    """Thresholds at 100 nA W/L of the linear sweep, one row over the body biases for each geometry."""
    vgs = data["idvg_lin_vgs_v"]
    return np.array([[measure.threshold_cc(vgs, data["idvg_lin_id_a"][body, :, k], measure.cc_level(w, l))
                      for body in range(len(data["idvg_lin_vbs_v"]))]
                     for k, (l, w) in enumerate(geometries)])


def target_masks(kit_data, geometries, target):
    """Mask and residual kind of a target on the kit's arrays of its geometries."""
    if target.curve == "cgg":
        shape = kit_data["cgg_cgg_f"].shape
        vth = body_thresholds(kit_data, geometries)[:, list(kit_data["idvg_lin_vbs_v"]).index(0.0)]
        vg = np.broadcast_to(kit_data["cgg_vgs_v"][None, :, None], shape)
        drain0 = np.broadcast_to((kit_data["cgg_vds_v"] == 0)[:, None, None], shape)
        if target.region == "top":
            mask = drain0 & (vg >= kit_data["cgg_vgs_v"].max() - 1e-9)
        elif target.region == "inversion":
            mask = drain0 & (vg >= vth[None, None, :] + 0.3)
        else:
            if "cgg_cgd_f" not in kit_data:
                raise FitError("the kit curves hold no Cgd; run kicard sweep again")
            mask = np.ones(shape, dtype=bool)
            return {"cgg": (mask, "relative"), "cgd": (mask, "relative")}
        return {"cgg": (mask, "relative")}
    if target.curve == "mid":
        if "mid_id_a" not in kit_data:
            raise FitError("the kit curves hold no mid-supply point; run kicard sweep again")
        return {"mid": (np.ones(kit_data["mid_id_a"].shape, dtype=bool), "relative")}
    area = validate.regions(kit_data, geometries)[target.curve]
    if target.region == "threshold":
        return {f"{target.curve}:{target.region}": (np.ones(len(geometries), dtype=bool), target.region)}
    if target.region == "near":
        squares = np.array([w / l for l, w in geometries])
        magnitude = np.abs(kit_data[f"{target.curve}_id_a"])
        mask = (magnitude >= NEAR_LOW * squares) & (magnitude <= NEAR_HIGH * squares) & ~area["gidl"]
        return {target.curve: (mask, "decade")}
    if target.region == "sub":
        return {target.curve: (area["sub"], "decade")}
    if target.region == "above":
        return {target.curve: (area["above"], "relative")}
    return {target.curve: (area["above"], "relative"), f"{target.curve}:sub": (area["sub"], "decade")}


def _trial_threshold(vgs, current, level):
    # a trial card far from the kit may not cross the level inside the sweep. The sweep's end then stands in,
    # so the residual stays large and finite instead of stopping the stage.
    magnitude = np.abs(current)
    if magnitude[-1] < level:
        return float(vgs[-1])
    if magnitude[0] >= level:
        return float(vgs[0])
    return measure.threshold_cc(vgs, current, level)


def threshold_residuals(kit_data, card_data, curve, geometries, keep):
    """Card less kit threshold at 100 nA W/L for every body bias, in units of the vth stage's bound times 0.05."""
    vgs = kit_data[f"{curve}_vgs_v"]
    out = []
    for index, (l_um, w_um) in enumerate(geometries):
        if not keep[index]:
            continue
        level = measure.cc_level(w_um, l_um)
        for body in range(kit_data[f"{curve}_id_a"].shape[0]):
            difference = (_trial_threshold(vgs, card_data[f"{curve}_id_a"][body, :, index], level)
                          - measure.threshold_cc(vgs, kit_data[f"{curve}_id_a"][body, :, index], level))
            out.append(0.05 * difference / VTH_BOUND_V)
    return np.array(out)


def residuals(kit_data, card_data, masks, geometries=None):
    parts = []
    for key, (mask, kind) in masks.items():
        curve = key.split(":")[0]
        if kind == "threshold":
            parts.append(threshold_residuals(kit_data, card_data, curve, geometries, mask))
            continue
        field_ = f"cgg_{curve}_f" if curve in ("cgg", "cgd") else f"{curve}_id_a"
        model, reference = card_data[field_][mask], kit_data[field_][mask]
        with np.errstate(divide="ignore", invalid="ignore"):
            error = measure.decade_error(model, reference) if kind == "decade" else measure.relative_error(model, reference)
        parts.append(np.nan_to_num(error, nan=10.0, posinf=10.0, neginf=-10.0))
    return np.concatenate(parts) if parts else np.zeros(0)


# acceptance figures

def figure(stage, curves, runner, values):
    """The stage's own acceptance figure, judged on the midpoint grid."""
    name = STAGES[stage].figure
    geometries = curves.geometries
    roles = curves.roles
    if name in ("cgg_top", "cgg_inversion", "cgg_all"):
        indices = roles(("large",)) if name != "cgg_all" else roles(sweep.JUDGED)
        card = evaluate(runner, curves, values, {ROOM: (["cgg"], indices)}, "check")[ROOM]
        kit_data = subset(curves.check[ROOM], indices)
        geos = [geometries[i] for i in indices]
        region = {"cgg_top": "top", "cgg_inversion": "inversion", "cgg_all": "all"}[name]
        masks = target_masks(kit_data, geos, Target(ROOM, "cgg", (), region))
        found = []
        for key, (mask, _) in masks.items():
            if not mask.any():
                return _unjudged(f"{key.capitalize()} at the {region} points")
            with np.errstate(divide="ignore", invalid="ignore"):
                error = measure.relative_error(card[f"cgg_{key}_f"], kit_data[f"cgg_{key}_f"])[mask]
            value, _ = measure.worst(error)
            found.append((key.capitalize(), value, int(mask.sum())))
        text = "; ".join(f"worst {key} error {100 * value:+.2f}% over {count} {region} points"
                         for key, value, count in found)
        if len(found) == 1:
            value = found[0][1]
            return {"text": text, "value": value, "bound": validate.CGG_BOUND,
                    "passed": abs(value) <= validate.CGG_BOUND}
        share = capacitance_share(found)
        return {"text": text, "value": share, "bound": 1.0, "passed": share <= 1.0}
    if name == "vth_large":
        indices = roles(("large",))
        card = evaluate(runner, curves, values, {ROOM: (["idvg_lin"], indices)}, "check")[ROOM]
        kit_data = subset(curves.check[ROOM], indices)
        (l_um, w_um), = [geometries[i] for i in indices]
        level = measure.cc_level(w_um, l_um)
        vgs = kit_data["idvg_lin_vgs_v"]
        shifts = [measure.threshold_cc(vgs, card["idvg_lin_id_a"][b, :, 0], level)
                  - measure.threshold_cc(vgs, kit_data["idvg_lin_id_a"][b, :, 0], level)
                  for b in range(len(kit_data["idvg_lin_vbs_v"]))]
        value, at = measure.worst(np.array(shifts))
        body = abs(kit_data["idvg_lin_vbs_v"][at[0]])
        return {"text": f"worst threshold difference {1e3 * value:+.2f} mV at |Vbs| = {body:g} V", "value": value,
                "bound": VTH_BOUND_V, "passed": abs(value) <= VTH_BOUND_V}
    selection = {
        "sub_large": ([ROOM], ["idvg_lin"], ("large",)),
        "above_large": ([ROOM], ["idvg_lin"], ("large",)),
        "short_marks": ([ROOM], ["idvg_lin", "idvg_sat", "idvd"], ("cells", "dits")),
        "dits_output": ([ROOM], ["idvd"], ("dits",)),
        "temp_marks": ([-40.0, 125.0], ["idvg_lin", "idvg_sat", "idvd", "cgg"], sweep.JUDGED),
    }[name]
    temps, names, wanted = selection
    indices = roles(wanted)
    judged = evaluate(runner, curves, values, {t: (names, indices) for t in temps}, "check")
    geos = [geometries[i] for i in indices]
    marks = validate.Marks()
    for temp in temps:
        validate.judge(subset(curves.check[temp], indices), judged[temp], geos, temp, marks, curves=names)
    required = {"sub_large": [marks.decade], "above_large": [marks.id], "short_marks": [marks.id, marks.decade],
                "dits_output": [marks.id], "temp_marks": [marks.id, marks.decade, marks.cgg]}[name]
    empty = [m.figure for m in required if not m.points]
    if empty:
        return _unjudged(", ".join(empty))
    chosen = list(required)
    if name not in ("sub_large", "above_large"):
        chosen += [m for m in marks.all() if m.points and all(m is not r for r in required)]
    passed = all(m.passed for m in chosen)
    text = "; ".join(f"{m.figure} {_show(m)} at {m.where}" for m in chosen)
    value = max(abs(m.worst) / m.bound for m in chosen)
    return {"text": text, "value": value, "bound": 1.0, "passed": passed}


def capacitance_share(found):
    """The larger of the Cgg and Cgd errors as a share of its mark; found holds (name, error, points)."""
    bounds = {"Cgg": validate.CGG_BOUND, "Cgd": validate.CGD_BOUND}
    return max(abs(value) / bounds[key] for key, value, _ in found)


def _unjudged(what):
    return {"text": f"no point was judged for {what}", "value": float("inf"), "bound": 1.0, "passed": False}


def _show(mark):
    if mark.figure.startswith("log10"):
        return f"{mark.worst:+.3f} decade"
    return f"{100 * mark.worst:+.2f}%"


# stages

@dataclass
class StageResult:
    values: dict
    runs: int
    converged: bool
    cost: float
    figure: dict
    current: bool = True
    passes: int = 1
    seconds: float = 0.0
    guard: dict = None
    jacobians: int = 0
    fall: float = 0.0
    stop: str = ""
    costs: list = field(default_factory=list)
    rounds: int = 0


@dataclass
class Problem:
    """One stage's residual in the unit cube of its group, with the plan of ngspice runs behind one evaluation."""
    stage: str
    group: list
    start: np.ndarray
    plan: dict
    function: object


def problem(stage, curves, values, runner, owners=None, targets=None):
    """owners and targets default to the stage's own group and targets; the start estimate passes several."""
    owners = owners or (stage,)
    group = [cards.signed(p, curves.flavour.polarity) for owner in owners for p in values.groups[owner]]
    targets = targets or STAGES[stage].targets
    plan, masks, kit_parts, geometries = {}, {}, {}, {}
    for target in targets:
        indices = curves.roles(target.roles)
        names, chosen = plan.setdefault(target.temp, ([], []))
        if target.curve not in names:
            names.append(target.curve)
        for i in indices:
            if i not in chosen:
                chosen.append(i)
    for temp, (names, chosen) in plan.items():
        chosen.sort()
    for target in targets:
        names, chosen = plan[target.temp]
        kit_data = subset(curves.fit[target.temp], chosen)
        geos = [curves.geometries[i] for i in chosen]
        wanted = set(curves.roles(target.roles))
        for key, (mask, kind) in target_masks(kit_data, geos, target).items():
            keep = mask.copy()
            for position, index in enumerate(chosen):
                if index not in wanted:
                    keep[..., position] = False
            label = f"{key}@{target.region}:{'-'.join(target.roles)}"
            masks.setdefault(target.temp, {})[label] = (keep, kind, target.weight)
        kit_parts[target.temp] = kit_data
        geometries[target.temp] = geos

    current = dict(cards.DEFAULTS)
    current.update(values.values)
    current.update({k: v for k, v in cards.derived(current).items() if k not in values.values})
    start = np.array([min(max(p.to_unit(current[p.name]), 0.0), 1.0) for p in group])

    def function(unit):
        trial = values.candidate(owners, {p.name: p.from_unit(u) for p, u in zip(group, unit)})
        card = evaluate(runner, curves, trial, plan, "fit")
        parts = []
        for temp in plan:
            for key, (mask, kind, weight) in masks[temp].items():
                parts.append(weight * residuals(kit_parts[temp], card[temp], {key.split("@")[0]: (mask, kind)},
                                                geometries[temp]))
        parts.append(PULL * (unit - start))
        return np.concatenate(parts)

    return Problem(stage, group, start, plan, function)


def fit_stage(stage, curves, values, runner, number=1):
    setup = problem(stage, curves, values, runner)
    earlier = dict(values.values)
    before = room_current(curves, runner, earlier) if stage in GUARDED else None
    solved = solve(setup, run_limit(stage, values.groups, number), curves)
    fitted = solved.values
    values.write(stage, fitted)
    judged = figure(stage, curves, runner, values.values)
    checked = None
    if before is not None:
        moved = [name for name in GUARDED[stage] if fitted.get(name, earlier.get(name)) != earlier.get(name)]
        if moved:
            checked = guard(before, room_current(curves, runner, values.values), moved)
    return StageResult(fitted, solved.runs, solved.converged, solved.cost, with_guard(judged, checked),
                       seconds=solved.seconds, guard=checked, jacobians=solved.jacobians, fall=solved.fall,
                       stop=solved.stop, costs=solved.costs, rounds=solved.rounds)


def room_current(curves, runner, values):
    """The worst Id error at 27 C over the judged geometries, on the midpoint grid."""
    indices = curves.roles(sweep.JUDGED)
    names = list(validate.CURRENT_CURVES)
    card = evaluate(runner, curves, values, {ROOM: (names, indices)}, "check")[ROOM]
    marks = validate.judge(subset(curves.check[ROOM], indices), card, [curves.geometries[i] for i in indices],
                           ROOM, curves=names)
    if not marks.id.points:
        raise FitError(f"{curves.flavour.name}: no Id point at {ROOM:g} C to follow a C-V stage with")
    return {"worst": marks.id.worst, "where": marks.id.where}


def guard(before, after, moved):
    """The check of the 27 C current after a C-V stage that moved the named parameters."""
    grown = abs(after["worst"]) - abs(before["worst"])
    return {"moved": list(moved), "before": before["worst"], "after": after["worst"], "where": after["where"],
            "passed": grown <= GUARD_GROWTH,
            "text": f"{', '.join(n.upper() for n in moved)} moved, and the worst Id error at {ROOM:g} C went from "
                    f"{100 * before['worst']:+.2f}% to {100 * after['worst']:+.2f}% at {after['where']}"}


def with_guard(judged, checked):
    if not checked:
        return judged
    return dict(judged, text=f"{judged['text']}; {checked['text']}", passed=judged["passed"] and checked["passed"])


@dataclass
class Solved:
    values: dict
    runs: int
    converged: bool
    cost: float
    seconds: float
    jacobians: int
    fall: float
    stop: str
    costs: list
    rounds: int


def jacobian_of(function, unit, here):
    """Forward differences of DIFF_STEP in unit space, taken backwards where the step would leave the upper bound."""
    columns = []
    for index in range(unit.size):
        step = DIFF_STEP if unit[index] + DIFF_STEP <= 1.0 else -DIFF_STEP
        moved = unit.copy()
        moved[index] += step
        columns.append((function(moved) - here) / (moved[index] - unit[index]))
    return np.column_stack(columns)


def fall_of(before, after):
    """The relative fall of the cost from before to after."""
    return (before - after) / before if before > 0 else 0.0


def stopped(status, fall, spent, cost):
    """Whether a solve converged and why it stopped. A solver stop on its tolerances counts as converged only where
    its last round lowered the cost by no more than STALL or the cost has reached COST_FLOOR."""
    if spent:
        return False, "run limit"
    if status <= 0:
        return False, f"solver status {status}"
    if fall > STALL and cost > COST_FLOOR:
        return False, f"{STOPS[status]}, while the cost still fell {100 * fall:.2f}% in its last round"
    return True, STOPS[status]


def solve(setup, limit, curves):
    """Least squares of one problem within its run limit; the best card evaluated wins.

    The solver stops on its tolerances as soon as one step gains little, which also happens where its trust region
    has shrunk on a rough patch of the residual while the cost would still fall. So each round restarts it from the
    best card with a fresh Jacobian, until a round lowers the cost by no more than STALL."""
    spent = {"runs": 0, "best": (np.inf, setup.start.copy()), "last": None, "costs": [], "first": None}

    def counted(unit):
        if spent["runs"] + len(setup.plan) > limit:
            raise _Spent()
        spent["runs"] += len(setup.plan)
        vector = setup.function(unit)
        cost = float(np.sum(vector ** 2))
        spent["last"] = (unit.copy(), vector)
        if spent["first"] is None:
            spent["first"] = cost
        if cost < spent["best"][0]:
            spent["best"] = (cost, unit.copy())
        return vector

    # the solver asks for the Jacobian at the point it has just evaluated, so that evaluation is reused
    def jacobian(unit):
        last = spent["last"]
        here = last[1] if last is not None and np.array_equal(last[0], unit) else counted(unit)
        spent["costs"].append(float(np.sum(here ** 2)))
        return jacobian_of(counted, unit, here)

    started = time.monotonic()
    status, out_of_runs, rounds, fall = 0, False, 0, 0.0
    # the solver takes another path with another BLAS thread count, so it runs on one thread whatever loaded
    # NumPy first; an environment variable set after that load does nothing
    with threadpool_limits(limits=1, user_api="blas"):
        try:
            while True:
                begun = spent["best"][0]
                result = least_squares(counted, spent["best"][1], jac=jacobian, bounds=(0.0, 1.0), method="trf",
                                       x_scale=1.0, ftol=FTOL, xtol=XTOL, gtol=GTOL, max_nfev=10 * limit)
                rounds += 1
                status = result.status
                fall = fall_of(spent["first"] if rounds == 1 else begun, spent["best"][0])
                if status <= 0 or fall <= STALL or spent["best"][0] <= COST_FLOOR:
                    break
        except _Spent:
            out_of_runs = True
    cost, unit = spent["best"]
    if not np.isfinite(cost):
        raise FitError(f"stage {setup.stage} of {curves.flavour.name} made no card evaluation")
    converged, stop = stopped(status, fall, out_of_runs, cost)
    fitted = {p.name: float(p.from_unit(u)) for p, u in zip(setup.group, unit)}
    return Solved(fitted, spent["runs"], converged, cost, round(time.monotonic() - started, 1),
                  len(spent["costs"]), fall, stop, spent["costs"], rounds)


# start estimate of the large device

LARGE_STAGES = ("vth", "swing", "mobility")


def kit_estimates(curves, toxe):
    """VTH0 from the kit's constant-current threshold and U0 from its peak gm, on the 10x10 linear sweep at Vbs = 0."""
    data = curves.fit[ROOM]
    large = curves.geometries.index(sweep.LARGE)
    body = list(data["idvg_lin_vbs_v"]).index(0.0)
    vgs, current = data["idvg_lin_vgs_v"], data["idvg_lin_id_a"][body, :, large]
    l_um, w_um = sweep.LARGE
    vth = measure.threshold_cc(vgs, current, measure.cc_level(w_um, l_um))
    _, gm = measure.peak_transconductance(vgs, current)
    cox = cards.DEFAULTS["epsrox"] * cards.EPSILON_0 / toxe
    vds = abs(float(data["idvg_lin_vds_v"][0]))
    sign = 1.0 if curves.flavour.polarity == "nmos" else -1.0
    return {"vth0": sign * vth, "u0": gm * l_um / (w_um * cox * vds)}


def start_estimate(curves, values, runner):
    """Starting values of the vth, swing and mobility groups from one joint fit of their targets on the 10x10 device.

    Fitted in turn, the three groups cannot tell VTH0 from VOFF and U0, since the constant-current threshold that vth
    matches moves with both. Each stage then starts from this estimate and is judged on its own."""
    guess = kit_estimates(curves, values.values["toxe"])
    for name, value in guess.items():
        parameter = cards.signed(cards.parameter(name), curves.flavour.polarity)
        values.write(cards.group_of(name), {name: min(max(value, parameter.low), parameter.high)})
    targets = tuple(t for stage in LARGE_STAGES for t in STAGES[stage].targets)
    setup = problem("start", curves, values, runner, LARGE_STAGES, targets)
    limit = limit_for(len(setup.group), "start")
    solved = solve(setup, limit, curves)
    for stage in LARGE_STAGES:
        values.write(stage, {p.name: solved.values[p.name] for p in values.groups[stage]})
    return {"runs": solved.runs, "limit": limit, "converged": solved.converged, "seconds": solved.seconds,
            "jacobians": solved.jacobians, "fall": solved.fall, "stop": solved.stop, "costs": solved.costs,
            "rounds": solved.rounds,
            "estimates": guess, "values": solved.values}


# flat-band start of the cell length

def carries_flat_band(groups):
    """Whether the short stage fits LVTH0, LK1 and LK2 together."""
    return set(flatband.TERMS) <= {p.name for p in groups["short"]}


def wants_flat_band(values):
    """The start applies once, to a form that carries the three terms while they still stand at zero."""
    return carries_flat_band(values.groups) and all(values.values.get(n, 0.0) == 0.0 for n in flatband.TERMS)


def flat_band_start(curves, values, runner):
    """Starts LK1, LK2 and LVTH0 from the gate shift between the kit's and the card's Cgg in accumulation at the
    cell widths, the median over the widths, and measures the shift again on the card with the start."""
    cells = curves.roles(("cells",))
    geometries = [curves.geometries[i] for i in cells]
    lengths = sorted({l for l, _ in geometries})
    if len(lengths) != 1:
        raise FitError(f"{curves.flavour.name}: the cell widths lie at the lengths {lengths}, not at one")
    kit_data = subset(curves.fit[ROOM], cells)
    if "cgg_cgg_f" not in kit_data or "idvg_lin_id_a" not in kit_data:
        raise FitError(f"{curves.flavour.name}: the kit curves at {ROOM:g} C lack Cgg or the linear sweep")
    vgs = kit_data["cgg_vgs_v"]
    drain = list(kit_data["cgg_vds_v"]).index(0.0)

    def measured(trial):
        card = evaluate(runner, curves, trial, {ROOM: (["cgg", "idvg_lin"], cells)}, "fit")[ROOM]
        shifts = [flatband.gate_shift(vgs, kit_data["cgg_cgg_f"][drain, :, k], card["cgg_cgg_f"][drain, :, k])
                  for k in range(len(cells))]
        return card, shifts

    try:
        card, before = measured(values.values)
        shift = float(np.median([s.volts for s in before]))
        bounds = {p.name: (p.low, p.high) for p in values.groups["short"] if p.name in flatband.TERMS}
        found = flatband.start(values.values, curves.flavour.polarity, shift, kit_data["idvg_lin_vbs_v"],
                               body_thresholds(kit_data, geometries), body_thresholds(card, geometries),
                               lengths[0], bounds)
        values.write("short", found.terms)
        _, after = measured(values.values)
    except (flatband.FlatBandError, measure.MeasureError) as error:
        raise FitError(f"{curves.flavour.name}: flat-band start: {error}") from None
    sizes = [f"{l:g}x{w:g}" for l, w in geometries]
    return {"geometries": sizes, "before_v": [s.volts for s in before], "after_v": [s.volts for s in after],
            "shift_v": shift, "delta_k1": found.delta_k1, "delta_k2": found.delta_k2, "delta_vth0": found.delta_vth0,
            "leff_um": found.leff_um, "phi_v": found.phi, "terms": found.terms, "clipped": list(found.clipped)}


# state on disc

def state_path(build, flavour_name):
    return Path(build) / "fit" / flavour_name / "state.json"


def read_state(build, flavour_name, digest, form_digest):
    """Stage results of an earlier fit on the same curves and the same card form, or none."""
    path = state_path(build, flavour_name)
    if not path.is_file():
        return {}
    state = json.loads(path.read_text())
    if state.get("curves") != digest or state.get("form") != form_digest:
        return {}
    return {name: StageResult(**entry) for name, entry in state["stages"].items()}


def write_state(build, flavour_name, digest, form_digest, results):
    path = state_path(build, flavour_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"curves": digest, "form": form_digest,
                                "stages": {n: r.__dict__ for n, r in results.items()}}, indent=1))


def expand(requested, results):
    """Requested stages in the fixed order, with every earlier stage that has no current result."""
    unknown = [s for s in requested if s not in ORDER]
    if unknown:
        raise FitError(f"unknown stage {', '.join(unknown)}; stages are {', '.join(ORDER)}")
    last = max(ORDER.index(s) for s in requested)
    return [s for i, s in enumerate(ORDER) if s in requested or (i < last and not (s in results and results[s].current))]


def fit(flavour_name, requested, build, workers=1, log=print, shape=None, nudge=0.0):
    """shape is the card form, the committed one unless given. A nudge moves every parameter of the requested stages
    that share of its bound range inwards before the first stage, for a repeat that sees the optimiser's path."""
    curves = load(build, flavour_name)
    shape = shape or forms.load(flavour_name)
    results = read_state(build, flavour_name, curves.digest, shape.digest)
    stages = expand(requested, results)
    start = {}
    for name in ORDER:
        if name in results:
            start.update(results[name].values)
    values = Values(curves.flavour.polarity, start, shape.stage_groups())
    if nudge:
        values.values.update(selection.nudged(values.values, values.groups, stages, curves.flavour.polarity, nudge))
    runner = pool.Pool(workers, Path(build))
    counted = 0
    estimate = banded = None
    trace = []

    for number in range(1, MAX_PASSES + 1):
        for stage in stages:
            if stage == "vth" and number == 1:
                estimate = start_estimate(curves, values, runner)
                log(f"{flavour_name} start estimate of {', '.join(LARGE_STAGES)}: {estimate['runs']} runs, "
                    f"{estimate['jacobians']} Jacobians, {estimate['rounds']} rounds, last fall {100 * estimate['fall']:.3f}%, "
                    f"{estimate['stop']}, {'converged' if estimate['converged'] else 'unconverged'}")
            if stage == "short" and wants_flat_band(values):
                banded = flat_band_start(curves, values, runner)
                log(f"{flavour_name} flat-band start: gate shift {banded['shift_v']:+.4f} V at the cell widths, "
                    f"LK1 = {banded['terms']['lk1']:.4g}, LK2 = {banded['terms']['lk2']:.4g}, "
                    f"LVTH0 = {banded['terms']['lvth0']:.4g}")
            result = fit_stage(stage, curves, values, runner, number)
            result.passes = number
            counted += result.runs
            trace.append({"pass": number, "stage": stage, "runs": result.runs, "jacobians": result.jacobians,
                          "rounds": result.rounds,
                          "fall": result.fall, "cost": result.cost, "converged": result.converged,
                          "stop": result.stop, "figure": result.figure["value"],
                          "costs": result.costs})
            results[stage] = result
            for later in ORDER[ORDER.index(stage) + 1:]:
                if later in results:
                    results[later].current = False
            log(f"{flavour_name} pass {number} stage {stage}: {result.runs} runs, {result.jacobians} Jacobians, "
                f"{result.rounds} rounds, last fall {100 * result.fall:.3f}%, cost {result.cost:.6g}, {result.stop}, "
                f"{'converged' if result.converged else 'unconverged'}, "
                f"{'meets' if result.figure['passed'] else 'misses'} its figure: {result.figure['text']}")
            write_state(build, flavour_name, curves.digest, shape.digest, results)
        missed = _recheck(stages, curves, runner, values, results, log)
        if not missed:
            break
        log(f"{flavour_name} pass {number}: {', '.join(missed)} miss on the finished card")
    return curves, values, results, stages, missed, {"all": runner.runs, "counted": counted, "start": estimate,
                                                      "flat_band": banded, "form": shape, "trace": trace}


def _recheck(stages, curves, runner, values, results, log):
    missed = []
    for stage in stages:
        judged = with_guard(figure(stage, curves, runner, values.values), results[stage].guard)
        results[stage].figure = judged
        if not judged["passed"]:
            missed.append(stage)
    return missed


def complete(results):
    return all(s in results and results[s].current for s in ORDER)


def finished(build, flavour_name, shape=None):
    """The curves and the card values of a complete fit in build, with the committed form or the one given."""
    curves = load(build, flavour_name)
    shape = shape or forms.load(flavour_name)
    results = read_state(build, flavour_name, curves.digest, shape.digest)
    if not complete(results):
        raise FitError(f"{build} holds no complete fit of {flavour_name} with the form {shape.digest[:12]}; "
                       "run kicard fit first")
    start = {}
    for name in ORDER:
        start.update(results[name].values)
    return curves, Values(curves.flavour.polarity, start, shape.stage_groups())


def pass_marks(curves, values, runner):
    """Every pass mark on the judged geometries at every temperature, on the midpoint grid, and the card's curves
    at every swept geometry."""
    everything = list(range(len(curves.geometries)))
    names = list(sweep.GRIDS["check"])
    temps = sorted(curves.check)
    judged = evaluate(runner, curves, values, {t: (names, everything) for t in temps}, "check")
    chosen = curves.roles(sweep.JUDGED)
    geometries = [curves.geometries[i] for i in chosen]
    marks = validate.Marks()
    per_temp = {}
    for temp in temps:
        kit_data, card_data = subset(curves.check[temp], chosen), subset(judged[temp], chosen)
        validate.judge(kit_data, card_data, geometries, temp, marks)
        per_temp[temp] = validate.judge(kit_data, card_data, geometries, temp)
    return marks, per_temp, judged
