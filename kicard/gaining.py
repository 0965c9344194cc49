from dataclasses import dataclass, field

import numpy as np

from . import tables
from .netlists import FITTED, CellError
from .transients import Point, run_points

SLEW_INDEX_S = tuple(v * 1e-9 for v in (0.01, 0.05, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5))
LOAD_POINTS = 8
LOAD_FIRST_F = 0.5e-15
GAIN_ROUNDS = 3


@dataclass
class Grid:
    slews: list
    loads: list
    checked: set = field(default_factory=set)

    def points(self, arc):
        return [Point(arc.key, s, slew, load) for s in range(len(arc.states))
                for slew in self.slews for load in self.loads]

    def open_cells(self):
        out = []
        for i in range(len(self.slews) - 1):
            for j in range(len(self.loads) - 1):
                cell = (self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1])
                if cell not in self.checked:
                    out.append((i, j, cell))
        return out


def load_index(max_capacitance):
    if max_capacitance <= LOAD_FIRST_F:
        raise CellError(f"max_capacitance {max_capacitance:.4g} F is below the first load index")
    return [float(v) for v in np.geomspace(LOAD_FIRST_F, max_capacitance, LOAD_POINTS)]


def _table_values(measured, arc, state, grid, quantity, edge):
    values = np.empty((len(grid.slews), len(grid.loads)))
    for a, slew in enumerate(grid.slews):
        for b, load in enumerate(grid.loads):
            m = measured[Point(arc.key, state, slew, load)]
            values[a, b] = getattr(m, quantity)[edge]
    return tables.Table(grid.slews, grid.loads, values)


QUANTITIES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
              "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}


def state_tables(measured, arc, state, grid):
    return {name: _table_values(measured, arc, state, grid, q, e) for name, (q, e) in QUANTITIES.items()}


@dataclass
class Round:
    checked: int
    missed: dict
    slews_added: int
    loads_added: int


def gain(setting, sets, truth, arcs, grids, rho):
    """Runs each grid and the centres of its unchecked cells for every library set, and splits a cell
    that misses in either on the axes that explain the miss; GAIN_ROUNDS splitting rounds and a last
    checking round. The fitted set goes into no library, so it runs the grid points alone and never
    shapes the kitref grid."""
    measured = {name: {} for name in sets}
    rounds = []
    residual = []
    for round_number in range(GAIN_ROUNDS + 1):
        wanted = {}
        for arc in arcs.values():
            grid = grids[arc.key]
            for _, _, (s0, s1, l0, l1) in grid.open_cells():
                for state in range(len(arc.states)):
                    wanted[Point(arc.key, state, 0.5 * (s0 + s1), 0.5 * (l0 + l1))] = "centre"
            wanted.update(dict.fromkeys(grid.points(arc), "grid"))
        for name, netlist in sets.items():
            todo = {p: kind for p, kind in wanted.items()
                    if p not in measured[name] and (name != FITTED or kind == "grid")}
            measured[name].update(run_points(setting, netlist, truth, arcs, todo, rho[name]))
        checked_sets = [name for name in sets if name != FITTED]
        missed = {name: 0 for name in checked_sets}
        checked = 0
        added = {"slew": 0, "load": 0}
        for arc in arcs.values():
            grid = grids[arc.key]
            splits = {"slew": set(), "load": set()}
            current = {(name, state): state_tables(measured[name], arc, state, grid)
                       for name in checked_sets for state in range(len(arc.states))}
            for i, j, cell in grid.open_cells():
                checked += 1
                s0, s1, l0, l1 = cell
                centre = (0.5 * (s0 + s1), 0.5 * (l0 + l1))
                failed = set()
                for name in checked_sets:
                    for state in range(len(arc.states)):
                        direct = measured[name][Point(arc.key, state, *centre)]
                        for table_name, table in current[(name, state)].items():
                            quantity, edge = QUANTITIES[table_name]
                            value = getattr(direct, quantity)[edge]
                            if tables.misses_interpolation(value, table.at(*centre)):
                                failed.add(name)
                                for axis in tables.split_axes(table, i, j):
                                    splits[axis].add(centre[0] if axis == "slew" else centre[1])
                for name in failed:
                    missed[name] += 1
                grid.checked.add(cell)
                if failed and round_number == GAIN_ROUNDS:
                    residual.append((arc.key, cell))
            if round_number < GAIN_ROUNDS:
                grid.slews = sorted(set(grid.slews) | splits["slew"])
                grid.loads = sorted(set(grid.loads) | splits["load"])
                added["slew"] += len(splits["slew"])
                added["load"] += len(splits["load"])
        rounds.append(Round(checked, missed, added["slew"], added["load"]))
        if not any(grid.open_cells() for grid in grids.values()):
            break
    return measured, rounds, residual
