import math
import time
from dataclasses import dataclass, field, replace

from . import deck as decks
from . import kit, liberty
from .pool import Job, Output, Pool, SimulationError

SETTLE_SHARE = 0.01
EDGE_START_S = 20e-12
SETTLE_FLOOR_S = 1e-9
SETTLE_SPANS = 6
POINTS_PER_DECK = 16
SENTINEL = -1e30
COLUMNS = ("delay1", "transition1", "charge1", "settled1", "delay2", "transition2", "charge2", "settled2", "start")


# decks

@dataclass(frozen=True)
class Solver:
    """ngspice options of the cell transients and the step limit, the shorter ramp over ramp_steps or
    the settling time over settle_steps, whichever is longer."""
    # chgtol far under its default keeps the time step honest on sub-fF loads, where charge errors are tiny
    options: str = "reltol=1e-4 trtol=1 chgtol=1e-17 itl1=400 itl2=200 itl4=50"
    ramp_steps: float = 50
    settle_steps: float = 2000

    def with_option(self, name, value):
        words = self.options.split()
        found = [i for i, word in enumerate(words) if word.split("=", 1)[0] == name]
        if len(found) != 1:
            raise ValueError(f"the transient options '{self.options}' state {name} {len(found)} times, not once")
        words[found[0]] = f"{name}={value}"
        return replace(self, options=" ".join(words))

    def finer(self, factor):
        return replace(self, ramp_steps=self.ramp_steps * factor, settle_steps=self.settle_steps * factor)


PRODUCTION = Solver()


@dataclass
class Setting:
    corner: kit.Corner
    header: liberty.Header
    pool: Pool
    decks_per_batch: int
    counts: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    core_seconds: dict = field(default_factory=dict)
    decks: dict = field(default_factory=dict)

    def count(self, model_set, kind, number):
        key = (model_set, kind)
        self.counts[key] = self.counts.get(key, 0) + number


def _net(pin):
    if pin in ("VPWR", "VPB"):
        return "vpwr"
    if pin in ("VGND", "VNB"):
        return "0"
    return f"n_{pin.lower()}"


def _deck(template, netlist, setting, **values):
    corner = setting.corner
    hashes = kit.model_hash_lines(corner.process) + "\n" + kit.netlist_hash_line()
    return decks.render(template, cell=netlist.cell.name, corner=corner.name, models=netlist.model_set,
                        hashes=hashes, library=kit.model_include(corner.process), temp=f"{corner.temp:g}",
                        vdd=f"{corner.vdd:g}", cards=netlist.cards, netlist=netlist.text, **values)


def _run(setting, netlist, jobs):
    started = time.monotonic()
    hits, spent = setting.pool.hits, setting.pool.core_seconds
    results = setting.pool.run(jobs)
    key = netlist.model_set
    setting.seconds[key] = setting.seconds.get(key, 0.0) + time.monotonic() - started
    setting.core_seconds[key] = setting.core_seconds.get(key, 0.0) + setting.pool.core_seconds - spent
    done = setting.decks.setdefault(key, [0, 0])
    done[0] += len(jobs)
    done[1] += setting.pool.hits - hits
    return results


# transients

@dataclass(frozen=True)
class Point:
    arc: str
    state: int
    slew: float
    load: float


@dataclass
class Measured:
    delay: dict
    transition: dict
    charge: dict


def _drive(setting, point, arcs, rho, solver):
    """Edge times for a point: the input rises at the first edge and falls at the second."""
    header = setting.header
    rise = header.ramp(point.slew, "rise")
    fall = header.ramp(point.slew, "fall")
    settle = SETTLE_FLOOR_S + SETTLE_SPANS * rho[arcs[point.arc].output] * point.load
    first = EDGE_START_S
    second = first + rise + settle
    stop = second + fall + settle
    step = max(min(rise, fall) / solver.ramp_steps, settle / solver.settle_steps)
    return first, second, stop, rise, fall, step


def _block(setting, point, arcs, outputs, rho, index, solver):
    arc = arcs[point.arc]
    state = arc.states[point.state]
    vdd = setting.corner.vdd
    header = setting.header
    first, second, stop, rise, fall, step = _drive(setting, point, arcs, rho, solver)
    width = second - first - rise
    lines = [f"* point {index}: {arc.key} {state.label} slew {point.slew:.6g} load {point.load:.6g}"]
    lines.append(f"alter @v_{arc.input.lower()}[pulse] = [ 0 {vdd:g} {first:.9g} {rise:.9g} {fall:.9g} "
                 f"{width:.9g} {2 * stop:.9g} ]")
    for pin, level in state.side:
        lines.append(f"alter @v_{pin.lower()}[pulse] = [ {level * vdd:g} {level * vdd:g} 0 1e-12 1e-12 1 2 ]")
    for pin in outputs:
        lines.append(f"alter c_{pin.lower()} = {point.load if pin == arc.output else 0:.9g}")
    lines.append(f"tran {step:.6g} {stop + 2 * step:.9g} 0 {step:.6g}")
    node_in = f"v({_net(arc.input)})"
    node_out = f"v({_net(arc.output)})"
    source = f"i(v_{arc.input.lower()})"
    # the input charge stops with the input edge, so that a cell's rise and fall capacitance differ where it does
    for edge, start, end, in_edge, edge_end in ((1, first, second, "rise", first + rise),
                                                (2, second, stop, "fall", second + fall)):
        out_edge = in_edge if state.sense == "positive" else ("fall" if in_edge == "rise" else "rise")
        v_in = header.pct(f"input_threshold_pct_{in_edge}") / 100 * vdd
        v_out = header.pct(f"output_threshold_pct_{out_edge}") / 100 * vdd
        lower = header.pct(f"slew_lower_threshold_pct_{out_edge}") / 100 * vdd
        upper = header.pct(f"slew_upper_threshold_pct_{out_edge}") / 100 * vdd
        first_level, second_level = (lower, upper) if out_edge == "rise" else (upper, lower)
        lines += [
            f"meas tran m_delay{edge} trig {node_in} val={v_in:.9g} td={start:.9g} {in_edge}=1 "
            f"targ {node_out} val={v_out:.9g} td={start:.9g} {out_edge}=1",
            f"meas tran m_transition{edge} trig {node_out} val={first_level:.9g} td={start:.9g} {out_edge}=1 "
            f"targ {node_out} val={second_level:.9g} td={start:.9g} {out_edge}=1",
            f"meas tran m_charge{edge} integ {source} from={start:.9g} to={edge_end:.9g}",
            f"meas tran m_settled{edge} find {node_out} at={end:.9g}",
        ]
    lines.append(f"meas tran m_start find {node_out} at={first:.9g}")
    for column in COLUMNS:
        lines.append(f"let {{$scratch}}.{column}[{index}] = m_{column}")
    lines.append("destroy $curplot")
    return "\n".join(lines)


def _fixture(cell, arcs_inputs, outputs):
    lines = [f"xdut {' '.join(_net(p) for p in cell.ports)} {cell.name}"]
    for pin in arcs_inputs:
        lines.append(f"v_{pin.lower()} {_net(pin)} 0 pulse(0 0 0 1e-12 1e-12 1 2)")
    for pin in outputs:
        lines.append(f"c_{pin.lower()} {_net(pin)} 0 0")
    return "\n".join(lines)


def run_points(setting, netlist, truth, arcs, kinds, rho, solver=PRODUCTION):
    """Measured values for each point of kinds (point to the kind it is counted as), batched into
    as few decks as the workers allow. Only the accuracy check passes a solver other than PRODUCTION."""
    points = list(kinds)
    if not points:
        return {}
    for kind in set(kinds.values()):
        setting.count(netlist.model_set, kind, sum(1 for k in kinds.values() if k == kind))
    stage = "-".join(sorted(set(kinds.values())))
    chunks = max(1, min(setting.decks_per_batch, math.ceil(len(points) / POINTS_PER_DECK)))
    ordered = sorted(points, key=lambda p: (p.slew, p.load))
    groups = [ordered[i::chunks] for i in range(chunks)]
    cell = netlist.cell
    fixture = _fixture(cell, truth.inputs, truth.outputs)
    jobs = []
    for number, group in enumerate(groups):
        blocks = "\n".join(_block(setting, p, arcs, truth.outputs, rho, i, solver) for i, p in enumerate(group))
        vectors = "\n".join(f"let {c} = vector({len(group)}) * 0 - {-SENTINEL:g}" for c in COLUMNS)
        text = _deck("cell_tran.sp", netlist, setting, options=solver.options, fixture=fixture,
                     count=str(len(group)), vectors=vectors, points=blocks, columns=" ".join(COLUMNS))
        name = f"{cell.short}-{setting.corner.name}-{netlist.model_set}-{stage}-{number}"
        jobs.append(Job(name, text, (Output("points", len(group), len(COLUMNS)),),
                        geometry=netlist.geometry, cache=True))
    results = _run(setting, netlist, jobs)
    vdd = setting.corner.vdd
    measured = {}
    for job, group, result in zip(jobs, groups, results):
        table = result["points"]
        for row, point in zip(table, group):
            values = dict(zip(COLUMNS, row))
            where = f"{job.name}: {point.arc} state {point.state} slew {point.slew:.4g} s load {point.load:.4g} F"
            if any(v == SENTINEL for v in row):
                raise SimulationError(where, "a measurement left no value")
            state = arcs[point.arc].states[point.state]
            high_first = state.sense == "negative"
            rails = {"start": vdd if high_first else 0.0,
                     "settled1": 0.0 if high_first else vdd,
                     "settled2": vdd if high_first else 0.0}
            for column, rail in rails.items():
                if abs(values[column] - rail) > SETTLE_SHARE * vdd:
                    raise SimulationError(where, f"output is at {values[column]:.4f} V at {column}, "
                                                 f"not within {SETTLE_SHARE:.0%} of {rail:g} V")
            out_rise = 1 if state.sense == "positive" else 2
            out_fall = 3 - out_rise
            delay = {"rise": values[f"delay{out_rise}"], "fall": values[f"delay{out_fall}"]}
            transition = {e: values[f"transition{n}"] / setting.header.slew_derate
                          for e, n in (("rise", out_rise), ("fall", out_fall))}
            charge = {"rise": -values["charge1"], "fall": values["charge2"]}
            if min(transition.values()) <= 0:
                raise SimulationError(where, "an output transition is not positive")
            measured[point] = Measured(delay, transition, charge)
    return measured
