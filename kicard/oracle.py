import hashlib
import json
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import card as cards
from . import fit
from . import form as forms
from . import pool, reach, report, sweep, validate
from .card import Parameter

KINDS = ("staged", "freed")
REFIT = ("short", "dits", "cv", "overlap", "temp")
# DTOX and NGATE act on the drain current, so the cv stage reads the 10x10 device in every oracle as in the card
ON_LARGE = ("cv",)
OWN = "own"
COMMITTED = Path(__file__).resolve().parents[1] / "reach"

# parameters that no stage of the card fits. The freed oracle frees each in the stage whose targets feel it, between
# bounds of kicard's own around the BSIM4 default that keep it where BSIM4 accepts it. Terms that act on the size
# alone, such as UP, LP or B1, are left out, since at one geometry they cannot be told from their base.
FREE = {
    "short": (Parameter("ndep", 1e16, 1e19, 1.7e17, log=True), Parameter("xj", 5e-8, 5e-7, 1.5e-7),
              Parameter("nsd", 1e19, 1e21, 1e20, log=True), Parameter("dvtp1", 0.0, 10.0, 0.0),
              Parameter("cit", 0.0, 0.02, 0.0), Parameter("a1", 0.0, 0.1, 0.0), Parameter("a2", 0.01, 1.0, 1.0),
              Parameter("rdswmin", 0.0, 5000.0, 0.0), Parameter("prwb", -1.0, 1.0, 0.0),
              Parameter("pdiblc1", 0.0, 1.0, 0.39), Parameter("pdiblcb", -1.0, 1.0, 0.0),
              Parameter("drout", 0.0, 2.0, 0.56), Parameter("pscbe1", 1e8, 1e10, 4.24e8, log=True),
              Parameter("pscbe2", 1e-7, 1e-3, 1e-5, log=True), Parameter("pvag", -1.0, 5.0, 0.0),
              Parameter("delta", 0.001, 0.1, 0.01, log=True), Parameter("fprout", 0.0, 10.0, 0.0),
              Parameter("alpha0", 0.0, 1e-5, 0.0), Parameter("beta0", 0.0, 30.0, 0.0)),
    "overlap": (Parameter("clc", 0.0, 1e-6, 1e-7), Parameter("cle", 0.0, 2.0, 0.6),
                Parameter("cgbo", 0.0, 1e-9, 0.0), Parameter("vfbsdoff", -0.5, 0.5, 0.0)),
    "temp": (Parameter("prt", -1000.0, 1000.0, 0.0), Parameter("tvoff", -1e-2, 1e-2, 0.0)),
}
# the freed oracle's short stage also fits the large-device groups at the geometry
FREED_OWNERS = {"short": ("vth", "swing", "mobility", "short", "free_short"),
                "overlap": ("overlap", "free_overlap"), "temp": ("temp", "free_temp")}
MOVES_SHOWN = 5
NAMES = ("id", "decade", "cgg", "cgd")


class OracleError(fit.FitError):
    pass


class OwnCurves(fit.Curves):
    """Curves whose role 'own' is the one geometry of an oracle; every other role reads as in the card's fit."""

    def __init__(self, curves, own):
        super().__init__(curves.flavour, curves.geometries, curves.fit, curves.check, curves.digest)
        self.own = own

    def roles(self, names):
        if OWN in names:
            return [self.own]
        return super().roles(names)


def targets(stage):
    """The stage's targets on the oracle's own geometry: the first target of each temperature, curve and region,
    with its weight, or the stage's own targets where the stage stays on the 10x10 device."""
    if stage in ON_LARGE:
        return fit.STAGES[stage].targets
    out, seen = [], set()
    for target in fit.STAGES[stage].targets:
        key = (target.temp, target.curve, target.region)
        if key not in seen:
            seen.add(key)
            out.append(fit.Target(target.temp, target.curve, (OWN,), target.region, target.weight))
    return tuple(out)


def owners(kind, stage):
    return FREED_OWNERS.get(stage, (stage,)) if kind == "freed" else (stage,)


def groups(kind, base):
    """The card's groups, with the parameters that no stage fits as groups of their own for the freed oracle."""
    out = dict(base)
    if kind == "freed":
        out.update({f"free_{stage}": group for stage, group in FREE.items()})
    return out


def plan(curves, own, kind, values, runner=None):
    """The problem of every refitted stage of one oracle, without running it."""
    narrowed = OwnCurves(curves, own)
    return {stage: fit.problem(stage, narrowed, values, runner, owners(kind, stage), targets(stage))
            for stage in REFIT}


@dataclass
class StageRun:
    stage: str
    parameters: int
    runs: int
    limit: int
    converged: bool
    seconds: float


def refit(curves, own, kind, values, runner):
    narrowed = OwnCurves(curves, own)
    runs = []
    for stage in REFIT:
        chosen = owners(kind, stage)
        setup = fit.problem(stage, narrowed, values, runner, chosen, targets(stage))
        limit = fit.limit_for(len(setup.group), stage)
        solved = fit.solve(setup, limit, curves)
        for owner in chosen:
            values.write(owner, {p.name: solved.values[p.name] for p in values.groups[owner]})
        runs.append(StageRun(stage, len(setup.group), solved.runs, limit, solved.converged, solved.seconds))
    return runs


def judge(curves, own, values, runner):
    """Marks of a card at one geometry alone, over every check-grid temperature."""
    temps = sorted(curves.check)
    names = list(validate.ALL_CURVES)
    judged = fit.evaluate(runner, curves, values, {t: (names, [own]) for t in temps}, "check")
    by_temp = {t: validate.judge(fit.subset(curves.check[t], [own]), judged[t], [curves.geometries[own]], t)
               for t in temps}
    return fold(by_temp, curves.geometries[own])


def fold(by_temp, geometry):
    """Worst Id, log10(Id), Cgg and Cgd error of one geometry over its temperatures; a figure with no judged point
    at any temperature stops the table."""
    out = {}
    for name in NAMES:
        chosen = None
        for temp in sorted(by_temp):
            mark = getattr(by_temp[temp], name)
            if mark.points and (chosen is None or abs(mark.worst) > abs(chosen["worst"])):
                chosen = {"worst": mark.worst, "where": mark.where, "bound": mark.bound, "temp": temp}
        if chosen is None:
            raise OracleError(f"{geometry[0]:g}x{geometry[1]:g}: no point was judged for the "
                              f"{getattr(validate.Marks(), name).figure}")
        chosen["points"] = sum(getattr(m, name).points for m in by_temp.values())
        out[name] = chosen
    return out


def meets(figures):
    return all(abs(f["worst"]) <= f["bound"] for f in figures.values())


def score(figures):
    """The largest error as a share of its mark."""
    return max(abs(f["worst"]) / f["bound"] for f in figures.values())


def moves(curves, own, staged, freed, figures, runner):
    """Each parameter that the freed oracle frees beyond the staged one, put back alone to its staged value, with
    the worst error as a share of its mark of the card so made, largest first. A put-back that changes that share
    by less than 0.01 is left out."""
    extra = [p.name for owner in FREED_OWNERS.values() for stage in owner if stage not in REFIT
             for p in freed_group(stage)]
    base = score(figures)
    out = []
    for name in extra:
        back = dict(freed)
        back[name] = staged[name] if name in staged else _start(name)
        if back[name] == freed[name]:
            continue
        found = judge(curves, own, back, runner)
        if abs(score(found) - base) >= 0.01:
            out.append({"parameter": name, "staged": back[name], "freed": freed[name], "score": score(found),
                        "figures": found})
    out.sort(key=lambda m: -m["score"])
    return out[:MOVES_SHOWN]


def freed_group(stage):
    if stage.startswith("free_"):
        return FREE[stage[len("free_"):]]
    return cards.GROUPS[stage]


def _start(name):
    for group in FREE.values():
        for p in group:
            if p.name == name:
                return p.start
    raise OracleError(f"{name} is no parameter of the freed oracle")


def one_oracle(build, flavour_name, own, workers=1):
    """Both oracles of one judged geometry, from the finished card of the build."""
    curves, values = fit.finished(build, flavour_name)
    runner = pool.Pool(workers, Path(build))
    started = time.monotonic()
    entry = {"l_um": curves.geometries[own][0], "w_um": curves.geometries[own][1]}

    staged = fit.Values(values.polarity, dict(values.values), groups("staged", values.groups))
    entry["staged"] = passes(curves, own, "staged", staged, runner)

    freed = fit.Values(values.polarity, dict(staged.values), groups("freed", values.groups))
    entry["freed"] = passes(curves, own, "freed", freed, runner)
    entry["freed"]["moves"] = moves(curves, own, staged.values, freed.values, entry["freed"]["figures"], runner)
    for kind, found in (("staged", staged), ("freed", freed)):
        entry[kind]["values"] = {k: found.values[k] for k in sorted(found.values)}
    entry["runs"] = runner.runs
    entry["core_minutes"] = round((time.monotonic() - started) / 60 * max(1, workers), 2)
    print(f"{flavour_name} {entry['l_um']:g}x{entry['w_um']:g}: staged {_cells(entry['staged']['figures'])}, "
          f"freed {_cells(entry['freed']['figures'])}, {entry['runs']} runs", flush=True)
    return entry


def passes(curves, own, kind, values, runner):
    """The oracle's stages in passes, as the card's fit runs them, until the card meets the marks at its geometry
    or the pass count is spent; the pass whose card has the least worst error as a share of its mark is kept."""
    best = None
    for number in range(1, fit.MAX_PASSES + 1):
        stages = refit(curves, own, kind, values, runner)
        found = _result(stages, judge(curves, own, values.values, runner))
        found["pass"] = number
        if best is None or score(found["figures"]) < score(best[0]["figures"]):
            best = (found, dict(values.values))
        if found["meets"]:
            break
    values.values = best[1]
    return best[0]


def _result(stages, figures):
    unconverged = [s.stage for s in stages if not s.converged]
    return {"stages": [s.__dict__ for s in stages], "converged": not unconverged, "unconverged": unconverged,
            "figures": figures, "meets": meets(figures)}


def _task(arguments):
    build, flavour_name, own = arguments
    return one_oracle(build, flavour_name, own)


def run(build, flavour_name, jobs, command):
    """Both oracles of every judged geometry, one process a geometry, with the one card's figures beside them."""
    started = time.monotonic()
    curves, values = fit.finished(build, flavour_name)
    chosen = curves.roles(sweep.JUDGED)
    runner = pool.Pool(1, Path(build))
    card = {own: judge(curves, own, values.values, runner) for own in chosen}
    workers = max(1, min(jobs or pool.workers_default(), len(chosen)))
    with ProcessPoolExecutor(workers) as executor:
        found = list(executor.map(_task, [(str(build), flavour_name, own) for own in chosen]))
    for own, entry in zip(chosen, found):
        entry["roles"] = list(sweep.roles_of(flavour_name, curves.geometries)[curves.geometries[own]])
        entry["card"] = card[own]
        entry["apart"] = alone(curves, own)
    summary = {"flavour": flavour_name, "stamp": report.run_stamp(command), "curves": curves.digest,
               "form": forms.load(flavour_name).digest,
               "card": card_digest(flavour_name, values.polarity, values.values),
               "geometries": found, "wall_minutes": round((time.monotonic() - started) / 60, 2),
               "core_minutes": round(sum(e["core_minutes"] for e in found), 2),
               "runs": sum(e["runs"] for e in found) + runner.runs, "workers": workers}
    summary["floor"] = floor(found)
    summary["worst_floor"] = worst_floor(summary["floor"])
    summary["programmes"] = programmes(build, flavour_name)
    return summary


def alone(curves, own):
    """The threshold programme with the drain part apart from temperature over one geometry alone. Its bound is
    what the drain shift's change with temperature leaves to any card, whose DIBL terms have no temperature
    coefficient."""
    temps = reach.temperatures()
    kit = reach.thresholds(curves.flavour.name, [curves.geometries[own]], {t: curves.check[t] for t in temps})
    found = reach.bound(kit, "apart", label=f"{curves.geometries[own][0]:g}x{curves.geometries[own][1]:g} alone")
    return {"mv": found.mv.worst, "multiple": found.multiple.worst, "where": found.multiple.at.short()}


def card_digest(flavour_name, polarity, values):
    """The digest of the card as written, whose ten significant digits hide the last bits that BLAS threading
    leaves in a fit."""
    return hashlib.sha256(cards.card_text(flavour_name, polarity, values).encode()).hexdigest()


def floor(entries):
    """For each geometry and figure, the smaller error of its converged oracles, with the oracle that gave it. An
    unconverged oracle gives no floor, and a geometry with neither oracle converged gives none at all."""
    out = []
    for e in entries:
        geometry = f"{e['l_um']:g}x{e['w_um']:g}"
        converged = [kind for kind in KINDS if e[kind]["converged"]]
        found = {"geometry": geometry, "unconverged": [kind for kind in KINDS if kind not in converged]}
        figures = {}
        for name in NAMES:
            given = [kind for kind in converged if name in e[kind]["figures"]]
            if given:
                best = min(given, key=lambda kind: abs(e[kind]["figures"][name]["worst"]))
                figures[name] = dict(e[best]["figures"][name], oracle=best)
        found["figures"] = figures
        out.append(found)
    return out


def worst_floor(floors):
    """The worst floor of each figure over the geometries, with the geometry and the oracle that gave it."""
    worst = {}
    for found in floors:
        for name, figure in found["figures"].items():
            if name not in worst or abs(figure["worst"]) > abs(worst[name]["worst"]):
                worst[name] = dict(figure, geometry=found["geometry"])
    return worst


def fitted_at(name, temp):
    """Whether some stage fits the figure at the temperature, or at temperatures on both sides of it."""
    temps = (fit.ROOM,) if name in ("cgg", "cgd") else sweep.FIT_TEMPS
    return temp in temps or min(temps) < temp < max(temps)


def verdict(entry):
    """Whose each miss of the staged oracle is: the method's where the freed oracle meets that mark or no stage
    fits the figure at the temperature of the miss, the form's where a converged freed oracle keeps it."""
    staged, freed = entry["staged"], entry["freed"]
    notes = [f"the {kind} oracle is unconverged in {', '.join(entry[kind]['unconverged'])}, so its figures are "
             "no floor" for kind in KINDS if not entry[kind]["converged"]]
    if staged["meets"]:
        return "; ".join(["the staged oracle meets the marks"] + notes)
    parts = []
    for name, figure in staged["figures"].items():
        if abs(figure["worst"]) <= figure["bound"]:
            continue
        kept = freed["figures"][name]
        label = FIGURES[name]
        if abs(kept["worst"]) <= kept["bound"]:
            named = ", ".join(m["parameter"].upper() for m in freed["moves"][:3]) or "no single parameter"
            parts.append(f"{label}: the method's, met once freed ({named} cost the most put back)")
        elif not fitted_at(name, kept["temp"]):
            parts.append(f"{label}: the method's, no stage fits it at {kept['temp']:g} C, where the freed oracle "
                         f"keeps {_text(name, kept['worst'])}")
        elif not freed["converged"]:
            parts.append(f"{label}: not told, the freed oracle keeps {_text(name, kept['worst'])} unconverged")
        else:
            parts.append(f"{label}: the form's, the freed oracle keeps {_text(name, kept['worst'])} at "
                         f"{kept['where']}")
    return "; ".join(parts + notes)


FIGURES = {"id": "Id", "decade": "log10(Id)", "cgg": "Cgg", "cgd": "Cgd"}


def _text(name, value):
    return f"{value:+.3f} decade" if name == "decade" else f"{100 * value:+.2f}%"


def _cells(figures):
    return " / ".join(_text(n, figures[n]["worst"]) if n in figures else "not measured" for n in NAMES)


def lines(summary):
    """The oracle table of one flavour, as the fit and reach reports print it."""
    out = ["| geometry | one card | staged oracle | freed oracle | threshold apart, alone | whose miss |",
           "|---|---|---|---|---|---|"]
    for e in summary["geometries"]:
        marks = []
        for kind in KINDS:
            text = _cells(e[kind]["figures"])
            if not e[kind]["converged"]:
                text += f", unconverged in {', '.join(e[kind]['unconverged'])}"
            marks.append(text)
        apart = e["apart"]
        out.append(f"| {e['l_um']:g}x{e['w_um']:g} | {_cells(e['card'])} | {marks[0]} | {marks[1]} | "
                   f"{apart['mv']:.2f} mV, {apart['multiple']:.3f} times at {apart['where']} | {verdict(e)} |")
    out += ["", "Each oracle cell gives the worst Id, log10(Id), Cgg and Cgd error at the geometry alone over "
                "every temperature of the check grid, where a run that measured no Cgd says so. The threshold "
                "column is the least worst threshold error that any card can reach at the geometry alone with the "
                "drain part apart from temperature, in mV and in multiples of the unit shift, since BSIM4's DIBL "
                "terms have no temperature coefficient.", ""]
    floors = floor(summary["geometries"])
    out += ["| geometry | floor of Id | floor of log10(Id) | floor of Cgg | floor of Cgd |", "|---|---|---|---|---|"]
    for found in floors:
        cells = [f"{_text(n, found['figures'][n]['worst'])}, {found['figures'][n]['oracle']}"
                 if n in found["figures"] else "no converged oracle" for n in NAMES]
        out.append(f"| {found['geometry']} | " + " | ".join(cells) + " |")
    worst = worst_floor(floors)
    out += ["", "The floor of a figure at a geometry is the smaller error of the converged oracles there, with the "
                "oracle that gave it. An unconverged oracle gives no floor."]
    if worst:
        out.append("The worst floor over the geometries is " + ", ".join(
            f"{FIGURES[n]} {_text(n, f['worst'])} at {f['geometry']} ({f['oracle']})" for n, f in worst.items()) + ".")
    without = [f"{f['geometry']} ({', '.join(FIGURES[n] for n in NAMES if n not in f['figures'])})"
               for f in floors if len(f["figures"]) < len(NAMES)]
    if without:
        out.append(f"No converged oracle gives a floor at {', '.join(without)}.")
    out.append("")
    out += summary["programmes"] + [""]
    out += ["| geometry | parameter put back | staged value | freed value | worst error as a share of its mark |",
            "|---|---|---|---|---|"]
    for e in summary["geometries"]:
        for m in e["freed"]["moves"]:
            out.append(f"| {e['l_um']:g}x{e['w_um']:g} | {m['parameter'].upper()} | {m['staged']:.4g} | "
                       f"{m['freed']:.4g} | {m['score']:.2f} (freed {score(e['freed']['figures']):.2f}) |")
    return out + [""]


def programmes(build, flavour_name):
    """The committed form's threshold programmes from the sweep report, as multiples of the unit shift."""
    path = Path(build) / "reports" / flavour_name / "sweep.json"
    if not path.is_file():
        raise OracleError(f"{path} is missing, so the threshold programmes cannot stand beside the oracles")
    found = json.loads(path.read_text()).get("reach") or {}
    if not found.get("measured"):
        raise OracleError(f"{path}: the reach of the card form was not measured")
    parts = []
    try:
        for name, title in reach.SETS.items():
            bounds = found["sets"][name]["forms"][reach.COMMITTED]
            parts.append(f"{bounds['with']['multiple']['worst']:.3f} with and "
                         f"{bounds['apart']['multiple']['worst']:.3f} apart over {title}")
    except (KeyError, TypeError) as error:
        raise OracleError(f"{path}: the reach entry lacks {error}; run kicard sweep again") from None
    return [f"The threshold programmes of the committed form reach {'; '.join(parts)}, in multiples of the "
            "unit shift, from the sweep report of the same build."]


def write(summary, build):
    folder = Path(build) / "reports" / summary["flavour"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "oracle.json").write_text(json.dumps(summary, indent=1) + "\n")
    text = [f"# Oracle cards of {summary['flavour']}", "", summary["stamp"], "", report.SCOPE, "",
            "Each judged geometry has two oracle cards, fitted to that geometry alone from the finished card. The "
            "staged oracle refits short, dits, overlap and temp on the geometry and cv on the 10x10 device, with "
            "the committed form. The freed oracle starts from it and also frees the vth, swing and mobility "
            "groups and the parameters that no stage of the card fits.", ""]
    text += lines(summary)
    text += [f"The oracles took {summary['runs']} ngspice runs and {summary['core_minutes']:.1f} core-minutes, "
             f"{summary['wall_minutes']:.1f} min of wall time on {summary['workers']} processes.", ""]
    (folder / "oracle.md").write_text("\n".join(text))
    return folder / "oracle.md"


def committed(flavour_name, folder=None):
    """The committed oracle figures of a flavour, or None where make reach has not written them."""
    path = Path(folder or COMMITTED) / f"{flavour_name}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def section(flavour_name, curves, values, shape, folder=None):
    """The fit report's oracle section: the committed oracle table, with whether it was measured on this fit."""
    found = committed(flavour_name, folder)
    head = ["## Oracle cards", ""]
    if found is None:
        return head + [f"No oracle figures of {flavour_name} are committed in reach/, so none stand here. "
                       "make reach writes them.", ""]
    same = [found.get("curves") == curves.digest, found.get("form") == shape.digest,
            found.get("card") == card_digest(flavour_name, curves.flavour.polarity, values)]
    names = ("kit curves", "card form", "card")
    differ = [n for n, s in zip(names, same) if not s]
    head += [f"The committed oracle figures were made as follows. {found['stamp']}",
             "They were measured on the same kit curves, card form and card as this fit." if not differ else
             f"They were measured on another {', '.join(differ)} than this fit's, so the one-card column is that "
             "run's, not this fit's.", ""]
    return head + lines(found)
