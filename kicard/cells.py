import argparse
import itertools
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import card as card_files
from . import deck as decks
from . import flow, kit, liberty, measure, pending, tables
from .pool import BUILD, Job, Output, Pool, SimulationError, workers_default

MODEL_SETS = ("kitref", "kicard")
FITTED = "fitted"
KNOWN_SETS = MODEL_SETS + (FITTED,)
CARD_PREFIX = "kicard__"
ROOT = Path(__file__).resolve().parent.parent
CARDS = ROOT / "cards"
PENDING = ROOT / "signoff" / "pending"

SLEW_INDEX_S = tuple(v * 1e-9 for v in (0.01, 0.05, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5))
LOAD_POINTS = 8
LOAD_FIRST_F = 0.5e-15
CAPACITANCE_SLEW_S = 0.1e-9
GAIN_ROUNDS = 3

SEARCH_ROUNDS = 3
SEARCH_POINTS = 16
SEARCH_RANGE_F = (1e-15, 10e-12)
SEARCH_CLOSE = 1.05

WEAK_PULL_OHM = 1e6
RAIL_SHARE = 0.1
SETTLE_SHARE = 0.01
EDGE_START_S = 20e-12
SETTLE_FLOOR_S = 1e-9
SETTLE_SPANS = 6
# settling time follows this assumed weak drive until the set's own max_capacitance is known;
# a weaker cell stops on the settling check rather than giving a wrong number
WEAK_DRIVE_S_PER_F = 5e4
POINTS_PER_DECK = 16
SENTINEL = -1e30
COLUMNS = ("delay1", "transition1", "charge1", "settled1", "delay2", "transition2", "charge2", "settled2", "start")


class SubstitutionError(Exception):
    pass


class CellError(Exception):
    pass


# netlists

@dataclass(frozen=True)
class Netlist:
    model_set: str
    cell: kit.Cell
    text: str
    cards: str
    unpublished: tuple = ()

    @property
    def geometry(self):
        return {(self.cell.name, d.name): (d.l_um, d.w_um) for d in self.cell.devices}


def kit_subckt_text(name):
    full = kit.full_cell_name(name)
    lines = kit.cell_netlist().read_text().splitlines()
    out = None
    for line in lines:
        words = line.split()
        if out is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == full:
                out = [line]
            continue
        out.append(line)
        if words and words[0].lower() == ".ends":
            return "\n".join(out)
    raise kit.KitError(f"cell '{name}' is not in {kit.cell_netlist()}")


def _devices_of(name, text):
    devices = []
    inside = False
    for line in kit.logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside:
            devices.append(kit.device(name, words))
    return devices


def card_file(flavour, cards_folder=CARDS, build=None):
    """The flavour's published card, or with a build folder its fitted card there when none is published."""
    published = Path(cards_folder) / f"{flavour}.spice"
    if build is None or published.is_file():
        return published
    return flow.card_path(build, flavour)


def substitute(text, cards_folder=CARDS, build=None):
    """Kit subckt text with each device model renamed to its card, and the card texts used."""
    out = []
    flavours = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) >= 6:
            flavour = kit.flavour_of_device(words[5]).name
            if flavour not in flavours:
                flavours.append(flavour)
            line = re.sub(rf"(?<=\s){re.escape(words[5])}(?=\s|$)", CARD_PREFIX + flavour, line, count=1)
        out.append(line)
    cards = []
    for flavour in flavours:
        path = card_file(flavour, cards_folder, build)
        if not path.is_file():
            raise SubstitutionError(f"no card for {flavour}: {path} is missing")

        # nothing reads a fitted card before ngspice does, so it must read as a level-54 card here
        if path != Path(cards_folder) / f"{flavour}.spice":
            card_files.read_card(path)

        card = path.read_text()
        if not re.search(rf"^\s*\.subckt\s+{CARD_PREFIX}{flavour}\s", card, re.MULTILINE | re.IGNORECASE):
            raise SubstitutionError(f"{path} defines no subckt {CARD_PREFIX}{flavour}")
        cards.append(card.rstrip() + "\n")
    return "\n".join(out), "".join(cards)


def check_substitution(cell, text):
    """Stops a card netlist whose devices differ from the kit's in name, nodes, W or L."""
    devices = _devices_of(cell.name, text)
    theirs = {d.name: d for d in cell.devices}
    ours = {d.name: d for d in devices}
    for name in theirs:
        if name not in ours:
            raise SubstitutionError(f"{cell.name}: kit device {name} is missing from the card netlist")
    for d in devices:
        if d.name not in theirs:
            raise SubstitutionError(f"{cell.name}: card netlist device {d.name} is not in the kit netlist")
        k = theirs[d.name]
        expected = CARD_PREFIX + kit.flavour_of_device(k.model).name
        for what, got, want in (
                ("drain", d.drain, k.drain), ("gate", d.gate, k.gate), ("source", d.source, k.source),
                ("body", d.body, k.body), ("model", d.model, expected), ("W", d.w_um, k.w_um),
                ("L", d.l_um, k.l_um), ("instance parameters", d.extra, k.extra)):
            if got != want:
                raise SubstitutionError(
                    f"{cell.name}: device {d.name} has {what} {got} in the card netlist, {want} in the kit netlist")
    if len(devices) != len(cell.devices):
        raise SubstitutionError(f"{cell.name}: the card netlist repeats a device name")


def netlists(name, model_sets, cards_folder=CARDS, build=None):
    cell = kit.read_cell(name)
    text = kit_subckt_text(name)
    if _devices_of(cell.name, text) != list(cell.devices):
        raise SubstitutionError(f"{cell.name}: the kit subckt text does not read as the kit cell")
    out = {}
    for model_set in model_sets:
        if model_set == "kitref":
            out[model_set] = Netlist(model_set, cell, text, "")
        elif model_set == "kicard":
            substituted, cards = substitute(text, cards_folder)
            check_substitution(cell, substituted)
            out[model_set] = Netlist(model_set, cell, substituted, cards)
        elif model_set == FITTED:
            folder = Path(build or BUILD)
            substituted, cards = substitute(text, cards_folder, folder)
            check_substitution(cell, substituted)
            unpublished = tuple((f, str(flow.card_path(folder, f))) for f in missing_cards(name, cards_folder))
            out[model_set] = Netlist(model_set, cell, substituted, cards, unpublished)
        else:
            raise CellError(f"unknown model set '{model_set}'; known: {', '.join(KNOWN_SETS)}")
    return out


@dataclass(frozen=True)
class Macro:
    area_um2: float
    directions: dict


def lef_macro(name):
    """Area and pin directions of a cell from the kit's LEF, the cell's geometry view."""
    path = kit.root() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    if not path.is_file():
        raise kit.KitError(f"kit file {path} is missing")
    full = kit.full_cell_name(name)
    inside = False
    area = None
    pin = None
    directions = {}
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", full]:
            inside = True
        elif not inside:
            continue
        elif words[:2] == ["END", full]:
            break
        elif words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            area = float(words[1]) * float(words[3])
        elif words[:1] == ["PIN"] and len(words) == 2:
            pin = words[1]
        elif words[:1] == ["DIRECTION"] and pin:
            directions[pin] = words[1].lower()
    if area is None:
        raise kit.KitError(f"{path} gives no SIZE for {full}")
    return Macro(area, directions)


# decks

@dataclass
class Setting:
    corner: kit.Corner
    header: liberty.Header
    pool: Pool
    decks_per_batch: int
    counts: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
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
    hits = setting.pool.hits
    results = setting.pool.run(jobs)
    key = netlist.model_set
    setting.seconds[key] = setting.seconds.get(key, 0.0) + time.monotonic() - started
    done = setting.decks.setdefault(key, [0, 0])
    done[0] += len(jobs)
    done[1] += setting.pool.hits - hits
    return results


# truth table

@dataclass
class TruthTable:
    inputs: tuple
    outputs: tuple
    rows: dict

    def value(self, output, vector):
        return self.rows[vector][output]


def truth_table(netlist, setting):
    cell = netlist.cell
    directions = lef_macro(cell.name).directions
    for pin in cell.signal_ports:
        if directions.get(pin) not in ("input", "output"):
            raise CellError(f"{cell.name}: the kit LEF gives pin {pin} no input or output direction")
    inputs = tuple(p for p in cell.signal_ports if directions[p] == "input")
    outputs = tuple(p for p in cell.signal_ports if directions[p] == "output")
    if not outputs:
        raise CellError(f"{cell.name}: no output pin found")
    vdd = setting.corner.vdd
    lines = []
    vectors = []
    names = []
    for index, vector in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        vectors.append(vector)
        levels = dict(zip(inputs, vector))
        for pull in ("up", "down"):
            nodes = []
            for pin in cell.ports:
                if pin in levels:
                    nodes.append("vpwr" if levels[pin] else "0")
                elif pin in outputs:
                    nodes.append(f"o_{index}_{pull}_{pin.lower()}")
                else:
                    nodes.append(_net(pin))
            lines.append(f"x_{index}_{pull} {' '.join(nodes)} {cell.name}")
            for pin in outputs:
                node = f"o_{index}_{pull}_{pin.lower()}"
                lines.append(f"r_{index}_{pull}_{pin.lower()} {node} {'vpwr' if pull == 'up' else '0'} {WEAK_PULL_OHM:g}")
                names.append(node)
    text = _deck("cell_truth.sp", netlist, setting, fixture="\n".join(lines),
                 vectors=" ".join(f"v({n})" for n in names))
    job = Job(f"{cell.short}-{setting.corner.name}-{netlist.model_set}-truth", text,
              (Output("truth", 1, len(names)),), geometry=netlist.geometry, cache=True)
    setting.count(netlist.model_set, "dc", 1)
    levels = _run(setting, netlist, [job])[0]["truth"][0]
    found = dict(zip(names, levels))
    rows = {}
    for index, vector in enumerate(vectors):
        row = {}
        for pin in outputs:
            up = found[f"o_{index}_up_{pin.lower()}"]
            down = found[f"o_{index}_down_{pin.lower()}"]
            high = (1 - RAIL_SHARE) * vdd
            low = RAIL_SHARE * vdd
            if up >= high and down >= high:
                row[pin] = "1"
            elif up <= low and down <= low:
                row[pin] = "0"
            elif up >= high and down <= low:
                row[pin] = "Z"
            else:
                shown = " ".join(f"{p}={v}" for p, v in zip(inputs, vector))
                raise CellError(f"{cell.name}: output {pin} at {shown} is {up:.3f} V pulled up and "
                                f"{down:.3f} V pulled down, neither a rail nor floating")
        rows[vector] = row
    return TruthTable(inputs, outputs, rows)


def sum_of_products(inputs, ones, dont_cares=()):
    """A sum of prime implicants in Liberty syntax; bit i of a minterm is input i counted from the left."""
    width = len(inputs)
    ones = set(ones)
    cover = ones | set(dont_cares)
    if not ones:
        return "0"
    if len(cover) == 2 ** width and not dont_cares:
        return "1"
    terms = {(m, 0) for m in cover}
    primes = set()
    while terms:
        merged = set()
        used = set()
        for a, b in itertools.combinations(sorted(terms), 2):
            if a[1] != b[1]:
                continue
            diff = a[0] ^ b[0]
            if diff and not diff & (diff - 1):
                merged.add((a[0] & ~diff, a[1] | diff))
                used.update((a, b))
        primes |= terms - used
        terms = merged

    def covers(prime, minterm):
        return (minterm & ~prime[1]) == (prime[0] & ~prime[1])

    chosen = []
    left = set(ones)
    for minterm in sorted(ones):
        holders = [p for p in primes if covers(p, minterm)]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    for p in chosen:
        left -= {m for m in left if covers(p, m)}
    while left:
        best = max(sorted(primes), key=lambda p: (sum(covers(p, m) for m in left), bin(p[1]).count("1")))
        chosen.append(best)
        left -= {m for m in left if covers(best, m)}

    def literal(prime):
        parts = []
        for i, name in enumerate(inputs):
            bit = 1 << (width - 1 - i)
            if not prime[1] & bit:
                parts.append(name if prime[0] & bit else f"!{name}")
        return "&".join(parts)

    return " | ".join(f"({literal(p)})" for p in sorted(chosen, key=literal))


def functions(truth):
    out = {}
    width = len(truth.inputs)
    for pin in truth.outputs:
        ones, floating = [], []
        for vector, row in truth.rows.items():
            minterm = int("".join(map(str, vector)), 2) if width else 0
            if row[pin] == "1":
                ones.append(minterm)
            elif row[pin] == "Z":
                floating.append(minterm)
        if floating:
            raise CellError(f"output {pin} floats at {len(floating)} input vectors; three-state arcs are not built")
        out[pin] = sum_of_products(truth.inputs, ones)
    return out


@dataclass(frozen=True)
class State:
    side: tuple
    sense: str

    @property
    def when(self):
        return "&".join(p if v else f"!{p}" for p, v in self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.side)

    @property
    def label(self):
        return self.when or "all"


@dataclass
class Arc:
    input: str
    output: str
    states: list

    @property
    def key(self):
        return f"{self.input}->{self.output}"

    @property
    def sense(self):
        senses = {s.sense for s in self.states}
        return f"{senses.pop()}_unate" if len(senses) == 1 else "non_unate"


def arcs_of(truth):
    out = []
    for output in truth.outputs:
        for position, pin in enumerate(truth.inputs):
            states = []
            others = [p for p in truth.inputs if p != pin]
            for side in itertools.product((0, 1), repeat=len(others)):
                low = list(side)
                low.insert(position, 0)
                high = list(side)
                high.insert(position, 1)
                before = truth.value(output, tuple(low))
                after = truth.value(output, tuple(high))
                if before != after:
                    sense = "positive" if after == "1" else "negative"
                    states.append(State(tuple(zip(others, side)), sense))
            if states:
                out.append(Arc(pin, output, states))
    return out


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


def _drive(setting, point, arcs, rho):
    """Edge times for a point: the input rises at the first edge and falls at the second."""
    header = setting.header
    rise = header.ramp(point.slew, "rise")
    fall = header.ramp(point.slew, "fall")
    settle = SETTLE_FLOOR_S + SETTLE_SPANS * rho[arcs[point.arc].output] * point.load
    first = EDGE_START_S
    second = first + rise + settle
    stop = second + fall + settle
    step = max(min(rise, fall) / 50, settle / 2000)
    return first, second, stop, rise, fall, step


def _block(setting, point, arcs, outputs, rho, index):
    arc = arcs[point.arc]
    state = arc.states[point.state]
    vdd = setting.corner.vdd
    header = setting.header
    first, second, stop, rise, fall, step = _drive(setting, point, arcs, rho)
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
    for edge, start, end, in_edge in ((1, first, second, "rise"), (2, second, stop, "fall")):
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
            f"meas tran m_charge{edge} integ {source} from={start:.9g} to={end:.9g}",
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


def run_points(setting, netlist, truth, arcs, kinds, rho):
    """Measured values for each point of kinds (point to the kind it is counted as), batched into
    as few decks as the workers allow."""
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
        blocks = "\n".join(_block(setting, p, arcs, truth.outputs, rho, i) for i, p in enumerate(group))
        vectors = "\n".join(f"let {c} = vector({len(group)}) * 0 - {-SENTINEL:g}" for c in COLUMNS)
        text = _deck("cell_tran.sp", netlist, setting, fixture=fixture, count=str(len(group)),
                     vectors=vectors, points=blocks, columns=" ".join(COLUMNS))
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
    for round_number in range(SEARCH_ROUNDS):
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


# grids, gaining and tables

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


# capacitance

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
                        results, dict(setting.counts), dict(setting.seconds), dict(setting.decks))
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
    return {"compared": comparison.compared, "passed": comparison.passed,
            "worst": worst.describe() if worst else None, "share_of_bound": worst.share if worst else None}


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
            f"{result.seconds.get(m, 0.0):.1f} s")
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
    if result.fitted is not None:
        comparison = result.fitted.comparison
        worst = comparison.worst
        verdict = "holds" if comparison.passed else "misses"
        say(f"{short} {result.corner} fitted card {verdict} on {comparison.compared} entries; worst "
            f"{worst.describe() if worst else 'none'}; {result.fitted.statement}")
    say(f"{short} {result.corner}: {result.seconds['total']:.1f} s wall")


def missing_cards(name, cards_folder=CARDS):
    """Flavours of the cell with no card file in the cards folder."""
    return [f for f in kit.cell_flavours([name]) if not (Path(cards_folder) / f"{f}.spice").is_file()]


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
    misses = []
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
                misses.append(result.card_miss)
                print(f"card miss: {result.card_miss['cell']} {result.card_miss['corner']}: "
                      f"{result.card_miss['worst']}; left out of the card library")
    return 0
