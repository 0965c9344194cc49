import numpy as np

from .gaining import SLEW_INDEX_S
from .netlists import CellError
from .pool import SimulationError
from .transients import Point, run_points

CAPACITANCE_SLEW_S = 0.1e-9

SEARCH_ROUNDS = 3
SEARCH_POINTS = 16
SEARCH_RANGE_F = (1e-15, 10e-12)
SEARCH_CLOSE = 1.05
# settling time follows this assumed weak drive until the set's own max_capacitance is known;
# a weaker cell stops on the settling check rather than giving a wrong number
WEAK_DRIVE_S_PER_F = 5e4


# max_capacitance

def _search_loads(low, high):
    return tuple(float(v) for v in np.geomspace(low, high, SEARCH_POINTS))


def search_max_capacitance(setting, netlist, truth, arcs):
    """Per output, the load at which the slower output transition at the largest index slew reaches
    default_max_transition, in at most SEARCH_ROUNDS scans."""
    target = setting.header.max_transition_s
    slew = SLEW_INDEX_S[-1]
    found = {}
    rho = {pin: WEAK_DRIVE_S_PER_F for pin in truth.outputs}
    scans = {pin: SEARCH_RANGE_F for pin in truth.outputs}
    for _ in range(SEARCH_ROUNDS):
        open_pins = [pin for pin in truth.outputs if pin not in found or found[pin][2] > SEARCH_CLOSE]
        if not open_pins:
            break
        points = []
        for arc in arcs.values():
            if arc.output in open_pins:
                for state in range(len(arc.states)):
                    points += [Point(arc.key, state, slew, load) for load in _search_loads(*scans[arc.output])]
        measured = run_points(setting, netlist, truth, arcs, dict.fromkeys(points, "search"), rho)
        for pin in open_pins:
            loads = _search_loads(*scans[pin])
            worst = np.zeros(len(loads))
            for arc in arcs.values():
                if arc.output != pin:
                    continue
                for state in range(len(arc.states)):
                    for k, load in enumerate(loads):
                        m = measured[Point(arc.key, state, slew, load)]
                        worst[k] = max(worst[k], *m.transition.values())
            above = np.nonzero(worst >= target)[0]
            if len(above) == 0:
                scans[pin] = (loads[-1], loads[-1] * 1e3)
                found.pop(pin, None)
                continue
            k = above[0]
            if k == 0:
                scans[pin] = (loads[0] * 1e-3, loads[0])
                found.pop(pin, None)
                continue
            low, high = loads[k - 1], loads[k]
            share = (target - worst[k - 1]) / (worst[k] - worst[k - 1])
            estimate = low + share * (high - low)
            found[pin] = (estimate, (low, high), high / low)
            scans[pin] = (low, high)
            rho[pin] = target / estimate
    missing = [pin for pin in truth.outputs if pin not in found or found[pin][2] > SEARCH_CLOSE]
    if missing:
        raise SimulationError(f"{netlist.cell.name} {netlist.model_set}",
                              f"max_capacitance of {', '.join(missing)} is not bracketed within "
                              f"{SEARCH_ROUNDS} scans of {SEARCH_POINTS} loads")
    return {pin: value[0] for pin, value in found.items()}


# input capacitance

def input_capacitances(setting, measured, arcs, grids, inputs):
    """Charge drawn from each input's source over its rising and its falling swing, over vdd."""
    vdd = setting.corner.vdd
    out = {}
    for pin in inputs:
        arc = next((a for a in arcs.values() if a.input == pin), None)
        if arc is None:
            raise CellError(f"input {pin} has no arc, so no run measures its capacitance")
        grid = grids[arc.key]
        slew = min(grid.slews, key=lambda s: abs(s - CAPACITANCE_SLEW_S))
        m = measured[Point(arc.key, 0, slew, grid.loads[0])]
        rise, fall = m.charge["rise"] / vdd, m.charge["fall"] / vdd
        if rise <= 0 or fall <= 0:
            raise SimulationError(f"{arc.key}", f"input charge is not positive: {m.charge}")
        out[pin] = (rise, fall)
    return out
