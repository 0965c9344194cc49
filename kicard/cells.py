import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import card as card_files
from . import deck as decks
from . import flow, kit, liberty, measure, pending, tables
from .capacitance import input_capacitances, search_max_capacitance
from .gaining import SLEW_INDEX_S, Grid, gain, load_index, state_tables
from .netlists import (CARDS, FITTED, KNOWN_SETS, MODEL_SETS, ROOT, CellError, SubstitutionError, lef_macro,
                       missing_cards, netlists)
from .pool import BUILD, Pool, SimulationError, workers_default
from .transients import Setting
from .truth import arcs_of, functions, three_state_conditions, truth_table

PENDING = ROOT / "signoff" / "pending"


# one cell at one corner

@dataclass
class SetResult:
    model_set: str
    max_capacitance: dict
    capacitance: dict
    tables: dict
    view: liberty.CellView | None = None


@dataclass
class FittedRun:
    unpublished: tuple
    comparison: tables.Comparison

    @property
    def statement(self):
        if not self.unpublished:
            return "published cards only, and the fitted set is in no library"
        return f"{_unpublished([path for _, path in self.unpublished])}, so the cell is in no library"


@dataclass
class CellResult:
    cell: str
    corner: str
    function: dict
    arcs: list
    grids: dict
    rounds: list
    residual: list
    sets: dict
    counts: dict
    seconds: dict
    decks: dict
    core_seconds: dict = field(default_factory=dict)
    comparison: tables.Comparison | None = None
    fitted: FittedRun | None = None

    @property
    def card_miss(self):
        """None where the card library holds the cell, else the worst error and where it is."""
        if self.comparison is None or self.comparison.passed:
            return None
        worst = self.comparison.worst
        return {"cell": self.cell, "corner": self.corner,
                "worst": worst.describe() if worst else "no table was compared",
                "share_of_bound": worst.share if worst else None}


def _flat_tables(arcs, by_state):
    out = {}
    for arc in arcs.values():
        for state, group in enumerate(by_state[arc.key]):
            for name, table in group.items():
                out[f"{arc.key} {arc.states[state].label} {name}"] = table
    return out


def _timing_groups(arc, per_state):
    groups = []
    if len(arc.states) > 1 or arc.states[0].side:
        for state, group in zip(arc.states, per_state):
            groups.append(liberty.TimingGroup(arc.input, f"{state.sense}_unate", group, state.when, state.sdf_cond))
    slowest = {}
    for name in per_state[0]:
        values = np.max([group[name].values for group in per_state], axis=0)
        first = per_state[0][name]
        slowest[name] = tables.Table(first.slews, first.loads, values)
    groups.append(liberty.TimingGroup(arc.input, arc.sense, slowest))
    return groups


def characterise(name, corner_name, model_sets=MODEL_SETS, cards_folder=CARDS, pool=None,
                 workers=None, build=None):
    corner = kit.corner(corner_name)
    unknown = [m for m in model_sets if m not in KNOWN_SETS]
    if unknown:
        raise CellError(f"unknown model set '{unknown[0]}'; known: {', '.join(KNOWN_SETS)}")
    for m in model_sets:
        if m != "kitref" and "kitref" not in model_sets:
            raise CellError(f"the card run takes its grid from the kitref run, so {m} needs kitref too")
    model_sets = [m for m in KNOWN_SETS if m in model_sets]
    sets = netlists(name, model_sets, cards_folder, build)
    workers = workers or min(4, workers_default())
    pool = pool or Pool(workers, build)
    setting = Setting(corner, liberty.corner_header(corner), pool, workers)
    started = time.monotonic()

    truth = truth_table(sets["kitref"], setting)
    floating = three_state_conditions(truth)
    if floating:
        pin, condition = next(iter(floating.items()))
        raise CellError(f"{name}: output {pin} is high impedance where {condition}; three-state arcs are not built")
    function = functions(truth)
    arcs = {arc.key: arc for arc in arcs_of(truth)}
    if not arcs:
        raise CellError(f"{name}: no input changes any output")

    max_caps = {m: search_max_capacitance(setting, sets[m], truth, arcs) for m in model_sets}
    rho = {m: {pin: setting.header.max_transition_s / c for pin, c in max_caps[m].items()} for m in model_sets}
    grids = {key: Grid(list(SLEW_INDEX_S), load_index(max_caps["kitref"][arc.output]))
             for key, arc in arcs.items()}
    measured, rounds, residual = gain(setting, sets, truth, arcs, grids, rho)

    results = {}
    area = lef_macro(name).area_um2
    for m in model_sets:
        per_arc = {key: [state_tables(measured[m], arc, s, grids[key]) for s in range(len(arc.states))]
                   for key, arc in arcs.items()}
        caps = input_capacitances(setting, measured[m], arcs, grids, truth.inputs)
        outputs = []
        for pin in truth.outputs:
            groups = []
            for key, arc in arcs.items():
                if arc.output == pin:
                    groups += _timing_groups(arc, per_arc[key])
            outputs.append(liberty.OutputPin(pin, function[pin], max_caps[m][pin], groups))
        inputs = [liberty.InputPin(pin, *caps[pin]) for pin in truth.inputs]
        view = liberty.CellView(sets[m].cell.name, area, inputs, outputs)
        results[m] = SetResult(m, max_caps[m], caps, _flat_tables(arcs, per_arc), view)

    result = CellResult(sets["kitref"].cell.name, corner.name, function, list(arcs.values()),
                        {k: (list(g.slews), list(g.loads)) for k, g in grids.items()}, rounds, residual,
                        results, dict(setting.counts), dict(setting.seconds), dict(setting.decks),
                        dict(setting.core_seconds))
    if "kicard" in results:
        result.comparison = tables.compare(results["kicard"].tables, results["kitref"].tables)
    if FITTED in results:
        result.fitted = FittedRun(sets[FITTED].unpublished,
                                  tables.compare(results[FITTED].tables, results["kitref"].tables))
    result.seconds["total"] = time.monotonic() - started
    return result


# files

def library_path(build, corner, model_set, name):
    if model_set not in MODEL_SETS:
        raise CellError(f"the {model_set} set has no library")
    return Path(build) / "lib" / corner / model_set / f"{kit.short_cell_name(name)}.lib"


def write_results(result, build):
    corner = kit.corner(result.corner)
    header = liberty.corner_header(corner)
    written = []
    for m, set_result in result.sets.items():
        if m == FITTED:
            continue
        path = library_path(build, corner.name, m, result.cell)
        if m == "kicard" and result.card_miss:
            path.unlink(missing_ok=True)
            continue
        liberty.write_library(path, liberty.library_name(m, corner), corner, header, [set_result.view])
        written.append(path)
    summary = Path(build) / "cells" / corner.name / f"{kit.short_cell_name(result.cell)}.json"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(_summary(result), indent=1) + "\n")
    return written, summary


def _comparison(comparison):
    if comparison is None:
        return None
    worst = comparison.worst
    by_class = {name: {"compared": c.compared, "one_set_only": c.unpaired, "share_within": c.share_within,
                       "worst": c.worst.describe() if c.worst else None,
                       "share_of_bound": c.worst.share if c.worst else None}
                for name, c in comparison.by_class.items()}
    return {"compared": comparison.compared, "passed": comparison.passed,
            "worst": worst.describe() if worst else None, "share_of_bound": worst.share if worst else None,
            "by_class": by_class}


def _summary(result):
    return {
        "cell": result.cell,
        "corner": result.corner,
        "function": result.function,
        "arcs": [{"arc": a.key, "sense": a.sense, "states": [s.label for s in a.states]} for a in result.arcs],
        "grids_s_f": result.grids,
        "rounds": [{"checked": r.checked, "missed": r.missed, "slews_added": r.slews_added,
                    "loads_added": r.loads_added} for r in result.rounds],
        "residual_misses": [{"arc": a, "cell_s_f": list(c)} for a, c in result.residual],
        "transients": {f"{m} {k}": n for (m, k), n in sorted(result.counts.items())},
        "decks": {m: {"run": d[0], "cached": d[1]} for m, d in result.decks.items()},
        "seconds": result.seconds,
        "core_seconds": result.core_seconds,
        "max_capacitance_f": {m: s.max_capacitance for m, s in result.sets.items()},
        "capacitance_f": {m: {p: list(c) for p, c in s.capacitance.items()} for m, s in result.sets.items()},
        "comparison": _comparison(result.comparison),
        "fitted": None if result.fitted is None else {
            "unpublished_cards": dict(result.fitted.unpublished),
            "library": None,
            "status": result.fitted.statement,
            "comparison": _comparison(result.fitted.comparison),
        },
    }


def report(result, say=print):
    short = kit.short_cell_name(result.cell)
    for m in result.sets:
        counts = {k: n for (s, k), n in result.counts.items() if s == m}
        shown = ", ".join(f"{k} {counts[k]}" for k in ("dc", "search", "grid", "centre") if k in counts)
        decks_run, cached = result.decks.get(m, (0, 0))
        say(f"{short} {result.corner} {m}: transients {shown}; {decks_run} decks ({cached} cached); "
            f"{result.seconds.get(m, 0.0):.1f} s wall, {result.core_seconds.get(m, 0.0):.1f} core-seconds")
    for number, r in enumerate(result.rounds):
        missed = ", ".join(f"{m} {n}" for m, n in r.missed.items())
        say(f"{short} {result.corner} round {number}: {r.checked} centres checked, missed by {missed}; "
            f"added {r.slews_added} slews, {r.loads_added} loads")
    if result.residual:
        say(f"{short} {result.corner}: {len(result.residual)} cells still miss the interpolation rule")
    for m, s in result.sets.items():
        caps = ", ".join(f"{p} {c * 1e15:.3f} fF" for p, c in s.max_capacitance.items())
        say(f"{short} {result.corner} {m}: max_capacitance {caps}")
    if result.comparison is not None:
        worst = result.comparison.worst
        verdict = "holds" if result.comparison.passed else "misses"
        say(f"{short} {result.corner} card {verdict} on {result.comparison.compared} entries; worst "
            f"{worst.describe() if worst else 'none'}")
        _class_lines(f"{short} {result.corner} card", result.comparison, say)
    if result.fitted is not None:
        comparison = result.fitted.comparison
        worst = comparison.worst
        verdict = "holds" if comparison.passed else "misses"
        say(f"{short} {result.corner} fitted card {verdict} on {comparison.compared} entries; worst "
            f"{worst.describe() if worst else 'none'}; {result.fitted.statement}")
        _class_lines(f"{short} {result.corner} fitted card", comparison, say)
    say(f"{short} {result.corner}: {result.seconds['total']:.1f} s wall")


def _class_lines(lead, comparison, say):
    for name, found in comparison.by_class.items():
        if found.worst is None:
            say(f"{lead}, {name}: no entries")
            continue
        unpaired = f", {found.unpaired} in one set only" if found.unpaired else ""
        entries = "entry" if found.compared == 1 else "entries"
        say(f"{lead}, {name}: {found.compared} {entries}{unpaired}, {100 * found.share_within:.1f}% within "
            f"{tables.MATCH_FRACTION:.0%} or {tables.MATCH_FLOOR_S * 1e12:g} ps; worst {found.worst.describe()}")


def _shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _unpublished(paths):
    return f"unpublished card{'s' if len(paths) > 1 else ''} {', '.join(_shown(p) for p in paths)}"


def pending_rows(flavours, path=None):
    """For each flavour, the row of the list that holds its missing card, or a plain statement that none does."""
    path = path or PENDING
    shown = _shown(path)
    try:
        keys = {key for key, _ in pending.read(path)}
    except pending.PendingError as error:
        return {f: f"no row found, the list is unreadable: {error}" for f in flavours}
    return {f: f"row card:{f} of {shown}" if f"card:{f}" in keys else f"no row of {shown} holds it"
            for f in flavours}


def model_sets_of(names, cards_folder=CARDS, pending_path=None, build=None):
    """The sets that each cell can build with the cards at hand, and one line for each group of cells
    that leaves the card set out for the same missing cards.

    With a build folder, a cell whose every missing card has a fitted card there runs the fitted set."""
    sets = {}
    left_out = {}
    for name in names:
        missing = tuple(missing_cards(name, cards_folder))
        fitted = build is not None and all(flow.card_path(build, f).is_file() for f in missing)
        if not missing:
            sets[name] = list(MODEL_SETS)
        elif fitted:
            sets[name] = ["kitref", FITTED]
        else:
            sets[name] = ["kitref"]
        if missing:
            left_out.setdefault((missing, fitted), []).append(name)
    lines = []
    for (missing, fitted), names_out in left_out.items():
        rows = pending_rows(missing, pending_path)
        cards = "; ".join(f"no card for {f} ({rows[f]})" for f in missing)
        line = f"kicard set left out for {', '.join(names_out)}: {cards}"
        if fitted:
            shown = _unpublished([flow.card_path(build, f) for f in missing])
            line += f"; the fitted set runs with the {shown} and goes into no library"
        lines.append(line)
    return sets, lines


# an error that stops characterisation is a crash and exits 2, leaving exit 1 to a measured miss
CRASHES = (kit.KitError, liberty.LibertyError, SubstitutionError, CellError, SimulationError,
           decks.GeometryError, measure.MeasureError, tables.TableError, card_files.CardError)


def main_cells(argv):
    parser = argparse.ArgumentParser(prog="kicard cells", description="characterise kit cells with the kit "
                                     "models and with the cards, and write one Liberty library per cell")
    parser.add_argument("cells", nargs="+", help="short (inv_8) or full cell names")
    parser.add_argument("--corner", action="append", required=True, help="a corner, or several by repeating")
    parser.add_argument("--models", default=None,
                        help="kitref with kicard, fitted or both (default: kitref,kicard for each cell whose "
                             "cards are all in the cards folder, else kitref,fitted where the build folder holds "
                             "a fitted card for each missing one, else kitref, with a line naming the missing "
                             "cards)")
    parser.add_argument("--cards", default=str(CARDS), help="folder of the cards (default cards/)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: cores, at most 4)")
    parser.add_argument("--build", default=str(BUILD), help="build folder (default build/)")
    args = parser.parse_args(argv)

    try:
        if args.models is None:
            sets_of, lines = model_sets_of(args.cells, args.cards, build=args.build)
            for line in lines:
                print(line)
        else:
            chosen = [m.strip() for m in args.models.split(",") if m.strip()]
            sets_of = {cell: chosen for cell in args.cells}
    except CRASHES as error:
        print(f"kicard cells: {error}", file=sys.stderr)
        return 2

    workers = args.jobs or min(4, workers_default())
    pool = Pool(workers, Path(args.build))
    for corner in args.corner:
        for cell in args.cells:
            try:
                result = characterise(cell, corner, sets_of[cell], args.cards, pool, workers, args.build)
            except CRASHES as error:
                print(f"kicard cells: {cell} {corner}: {error}", file=sys.stderr)
                return 2
            report(result)
            written, summary = write_results(result, args.build)
            for path in written:
                print(f"wrote {path}")
            if result.card_miss:
                print(f"card miss: {result.card_miss['cell']} {result.card_miss['corner']}: "
                      f"{result.card_miss['worst']}; left out of the card library")
    return 0
