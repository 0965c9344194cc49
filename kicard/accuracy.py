import math
from dataclasses import dataclass

from . import kit, liberty, netlists, tables
from .gaining import QUANTITIES
from .pool import Pool
from .transients import PRODUCTION, Point, Setting, run_points
from .truth import arcs_of, truth_table

CORNER = "typ25"
MODEL_SET = "kitref"
BOUND_SHARE = 0.5
REFERENCE = PRODUCTION.with_option("reltol", "1e-6").finer(10)


# fixed points

@dataclass(frozen=True)
class Place:
    arc: str
    state: str
    slew: float
    load: float

    def describe(self):
        return f"{self.arc} {self.state} slew {self.slew * 1e9:.4g} ns load {self.load * 1e15:.4g} fF"


@dataclass(frozen=True)
class PointSet:
    cell: str
    max_capacitance: dict
    places: tuple


def _grid(arc, state, slews_ns, loads_ff):
    return tuple(Place(arc, state, s * 1e-9, c * 1e-15) for s in slews_ns for c in loads_ff)


# each max_capacitance is about the kitref value at typ25 and sets the settling time as in the grid runs
INV_8 = PointSet("inv_8", {"Y": 1.13e-12},
                 _grid("A->Y", "all", (0.01, 0.05, 0.3, 0.9, 1.5), (0.5, 3.5, 24, 165, 1130)))
FA_1 = PointSet("fa_1", {"COUT": 0.142e-12, "SUM": 0.142e-12},
                _grid("A->COUT", "!B&CIN", (0.01, 0.3, 1.5), (0.5, 8.4, 142))
                + _grid("A->SUM", "!B&!CIN", (0.01, 1.5), (0.5, 142))
                + _grid("A->SUM", "!B&CIN", (0.01, 1.5), (0.5, 142))
                + (Place("CIN->COUT", "A&!B", 0.3e-9, 8.4e-15), Place("CIN->SUM", "!A&B", 0.3e-9, 8.4e-15)))
POINT_SETS = {s.cell: s for s in (INV_8, FA_1)}


# comparison

@dataclass(frozen=True)
class Difference:
    place: Place
    quantity: str
    value: float | None
    reference: float | None

    @property
    def share(self):
        """Difference over the gaining tolerance of the reference value; infinite where a run lacks the point."""
        if self.value is None or self.reference is None:
            return math.inf
        return abs(self.value - self.reference) / tables.gain_tolerance(self.reference)

    @property
    def misses(self):
        return self.share > BOUND_SHARE

    def describe(self, cell):
        where = f"{cell} {self.place.describe()} {self.quantity}"
        if self.value is None or self.reference is None:
            return f"{where}: no {'checked' if self.value is None else 'reference'} value"
        return (f"{where}: {self.value * 1e12:.3f} ps against {self.reference * 1e12:.3f} ps, "
                f"{self.share:.3f} of the gaining tolerance")


def compare(measured, reference):
    """Every delay and transition of measured against reference, both mapping a Place to a Measured."""
    out = []
    for place in sorted(set(measured) | set(reference), key=lambda p: (p.arc, p.state, p.slew, p.load)):
        for quantity, (kind, edge) in QUANTITIES.items():
            values = [getattr(run[place], kind)[edge] if place in run else None for run in (measured, reference)]
            for side, value in zip(("checked", "reference"), values):
                if value is not None and not math.isfinite(value):
                    raise tables.TableError(f"{place.describe()} {quantity}: the {side} value {value} is not finite")
            out.append(Difference(place, quantity, *values))
    return out


def worst(differences):
    return max(differences, key=lambda d: d.share, default=None)


# runs

@dataclass
class Run:
    measured: dict
    seconds: float
    decks: int


@dataclass
class Check:
    cell: str
    runs: dict
    differences: dict
    truth_seconds: float

    def misses(self, solver=PRODUCTION):
        # a check that compared nothing cannot show that the options hold, so it stops
        if not self.differences[solver]:
            raise ValueError(f"{self.cell}: no point was compared")
        return [d for d in self.differences[solver] if d.misses]


def measure(point_set, solvers, build, workers=2):
    """Runs the fixed points of one cell with each solver on fresh decks, timed by the pool's ngspice CPU seconds."""
    corner = kit.corner(CORNER)
    pool = Pool(workers, build)
    setting = Setting(corner, liberty.corner_header(corner), pool, workers)
    netlist = netlists.netlists(point_set.cell, [MODEL_SET])[MODEL_SET]

    started = pool.core_seconds
    truth = truth_table(netlist, setting)
    truth_seconds = pool.core_seconds - started
    arcs = {arc.key: arc for arc in arcs_of(truth)}

    # fixed places to points
    points = {}
    for place in point_set.places:
        if place.arc not in arcs:
            raise KeyError(f"{point_set.cell} has no arc {place.arc}; it has {', '.join(arcs)}")
        labels = [state.label for state in arcs[place.arc].states]
        if place.state not in labels:
            raise KeyError(f"{point_set.cell} {place.arc} has no side state {place.state}; it has {', '.join(labels)}")
        points[Point(place.arc, labels.index(place.state), place.slew, place.load)] = place
    rho = {pin: setting.header.max_transition_s / point_set.max_capacitance[pin] for pin in truth.outputs}

    runs = {}
    for solver in solvers:
        runs_before, hits_before = pool.runs, pool.hits
        started = pool.core_seconds
        measured = run_points(setting, netlist, truth, arcs, dict.fromkeys(points, "accuracy"), rho, solver)
        seconds = pool.core_seconds - started
        if pool.hits != hits_before:
            raise RuntimeError(f"{point_set.cell}: a deck came from the cache in {build}, so its time is not measured")
        runs[solver] = Run({points[p]: m for p, m in measured.items()}, seconds, pool.runs - runs_before)
    return runs, truth_seconds


def check(point_set, build, workers=2, solvers=(PRODUCTION,), reference=REFERENCE):
    """Each solver's delays and transitions against the reference run on the fixed points of one cell."""
    if reference in solvers:
        raise ValueError("the reference solver cannot be checked against itself")
    runs, truth_seconds = measure(point_set, (*solvers, reference), build, workers)
    differences = {solver: compare(runs[solver].measured, runs[reference].measured) for solver in solvers}
    return Check(point_set.cell, runs, differences, truth_seconds)
