import math
from dataclasses import dataclass

import numpy as np

GAIN_FRACTION = 0.02
GAIN_FLOOR_S = 1e-12
MATCH_FRACTION = 0.05
MATCH_FLOOR_S = 2e-12

DELAY = "delay at fast slews or large loads"
SLOW_DELAY = "delay at slow slews and small loads"
SLEW = "slew"
CLASSES = (DELAY, SLOW_DELAY, SLEW)
SLOW_SLEW_S = 0.5e-9
SMALL_LOAD_F = 20e-15
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")


class TableError(ValueError):
    pass


@dataclass
class Table:
    """Values in seconds over slews in seconds and loads in farads."""
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.slews = np.asarray(self.slews, dtype=float)
        self.loads = np.asarray(self.loads, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.slews), len(self.loads)):
            raise TableError(f"table values {self.values.shape} do not match "
                             f"{len(self.slews)} slews by {len(self.loads)} loads")
        for name, axis in (("slew", self.slews), ("load", self.loads)):
            if len(axis) < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"{name} index must hold two or more finite rising values")

    def at(self, slew, load):
        return interpolate(self.slews, self.loads, self.values, slew, load)


def _interval(axis, x):
    # beyond either end the outer interval extrapolates, as OpenSTA does
    index = int(np.searchsorted(axis, x, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    return index, (x - low) / (high - low)


def interpolate(slews, loads, values, slew, load):
    """Bilinear in index space, as OpenSTA's table model reads a two-axis table."""
    if not (math.isfinite(slew) and math.isfinite(load)):
        raise TableError(f"cannot look up slew {slew} s, load {load} F")
    i, u = _interval(np.asarray(slews, dtype=float), slew)
    j, v = _interval(np.asarray(loads, dtype=float), load)
    y = np.asarray(values, dtype=float)
    return ((1 - u) * (1 - v) * y[i, j] + u * (1 - v) * y[i + 1, j]
            + u * v * y[i + 1, j + 1] + (1 - u) * v * y[i, j + 1])


def _finite(what, value):
    if not math.isfinite(value):
        raise TableError(f"the {what} value {value} is not finite")


def gain_tolerance(direct):
    _finite("direct", direct)
    return max(GAIN_FRACTION * abs(direct), GAIN_FLOOR_S)


def misses_interpolation(direct, interpolated):
    """True where a direct run is further from the interpolated value than 2% or 1 ps, the larger."""
    _finite("interpolated", interpolated)
    return abs(direct - interpolated) > gain_tolerance(direct)


def _midpoint_bow(axis, series, index):
    """Estimated distance at the middle of interval index between a smooth curve and its chord."""
    best = 0.0
    for start in (index - 1, index):
        if start < 0 or start + 2 >= len(axis):
            continue
        x = axis[start:start + 3]
        y = series[start:start + 3]
        second = ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])
        width = axis[index + 1] - axis[index]
        best = max(best, abs(second) * width * width / 4)
    return best


def split_axes(table, i, j):
    """The axes to split at grid cell (i, j): those whose own bow explains most of the miss."""
    slew_bow = max(_midpoint_bow(table.slews, table.values[:, k], i) for k in (j, j + 1))
    load_bow = max(_midpoint_bow(table.loads, table.values[k, :], j) for k in (i, i + 1))
    larger = max(slew_bow, load_bow)
    if larger == 0.0:
        return ("slew", "load")
    axes = []
    if slew_bow >= 0.5 * larger:
        axes.append("slew")
    if load_bow >= 0.5 * larger:
        axes.append("load")
    return tuple(axes)


def match_bound(kit_value):
    return max(MATCH_FRACTION * abs(kit_value), MATCH_FLOOR_S)


def _where(table, slew, load):
    return f"{table} at slew {slew * 1e9:.4g} ns, load {load * 1e15:.4g} fF"


@dataclass
class Mismatch:
    table: str
    slew: float
    load: float
    card: float | None
    kit: float | None
    error: float | None
    bound: float | None

    @property
    def share(self):
        """Error over its bound; above 1 misses, infinite where one set lacks the point."""
        if self.error is None:
            return float("inf")
        return self.error / self.bound

    def describe(self):
        where = _where(self.table, self.slew, self.load)
        if self.card is None or self.kit is None:
            missing = "card" if self.card is None else "kit"
            return f"{where}: no {missing} value"
        relative = self.error / abs(self.kit) * 100 if self.kit else float("inf")
        return (f"{where}: card {self.card * 1e12:.3f} ps, kit {self.kit * 1e12:.3f} ps, "
                f"error {self.error * 1e12:.3f} ps ({relative:.2f}%), bound {self.bound * 1e12:.3f} ps")


@dataclass
class ClassResult:
    compared: int = 0
    unpaired: int = 0
    within: int = 0
    worst: Mismatch | None = None

    @property
    def share_within(self):
        """Share of the class's entries within 5% or 2 ps; an entry held by one set only is not within."""
        entries = self.compared + self.unpaired
        return self.within / entries if entries else None

    def add(self, miss):
        if miss.error is None:
            self.unpaired += 1
        else:
            self.compared += 1
            if miss.share <= 1.0:
                self.within += 1
        if self.worst is None or miss.share > self.worst.share:
            self.worst = miss


@dataclass
class Comparison:
    compared: int
    worst: Mismatch | None
    by_class: dict

    @property
    def passed(self):
        return self.worst is not None and self.worst.share <= 1.0


def table_kind(name):
    """The Liberty table a name ends with, such as cell_rise in 'A->Y all cell_rise'."""
    words = name.split()
    kind = words[-1] if words else ""
    if kind not in DELAY_TABLES + SLEW_TABLES:
        raise TableError(f"table '{name}' is neither a delay nor a slew table")
    return kind


def entry_class(name, slew, load):
    if table_kind(name) in SLEW_TABLES:
        return SLEW
    # allow a part in 1e9 at both limits, since a midpoint gained between 0.3 and 0.7 ns
    # lands one rounding step below 0.5 ns
    if slew >= SLOW_SLEW_S * (1 - 1e-9) and load <= SMALL_LOAD_F * (1 + 1e-9):
        return SLOW_DELAY
    return DELAY


def _points(table):
    return {(float(s), float(l)): float(table.values[a, b])
            for a, s in enumerate(table.slews) for b, l in enumerate(table.loads)}


def compare(card, kit):
    """Every entry of every card table against the kit entry at the same slew and load.

    card and kit map a table name to a Table. A table or point held by one set only is the worst miss;
    a value that is not finite stops the comparison, since it would never rank as the worst."""
    worst = None
    compared = 0
    by_class = {c: ClassResult() for c in CLASSES}
    for name in sorted(set(card) | set(kit)):
        ours = _points(card[name]) if name in card else {}
        theirs = _points(kit[name]) if name in kit else {}
        for point in sorted(set(ours) | set(theirs)):
            slew, load = point
            for side, values in (("card", ours), ("kit", theirs)):
                if point in values and not math.isfinite(values[point]):
                    raise TableError(f"{_where(name, slew, load)}: the {side} value {values[point]} is not finite")
            if point not in ours or point not in theirs:
                miss = Mismatch(name, slew, load, ours.get(point), theirs.get(point), None, None)
            else:
                error = abs(ours[point] - theirs[point])
                miss = Mismatch(name, slew, load, ours[point], theirs[point], error, match_bound(theirs[point]))
                compared += 1
            by_class[entry_class(name, slew, load)].add(miss)
            if worst is None or miss.share > worst.share:
                worst = miss
    return Comparison(compared, worst, by_class)
