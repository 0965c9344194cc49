import itertools
from dataclasses import dataclass

from .netlists import CellError, lef_macro
from .pool import Job, Output
from .transients import _deck, _net, _run

WEAK_PULL_OHM = 1e6
RAIL_SHARE = 0.1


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
                raise CellError(f"{cell.name} at {setting.corner.name}: output {pin} at {shown} is {up:.3f} V "
                                f"pulled up and {down:.3f} V pulled down, neither a rail nor floating")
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


def _minterms(truth, pin, level):
    width = len(truth.inputs)
    return [int("".join(map(str, vector)), 2) if width else 0
            for vector, row in truth.rows.items() if row[pin] == level]


def functions(truth):
    """Each output's function, taking the vectors where it is high impedance as don't cares."""
    return {pin: sum_of_products(truth.inputs, _minterms(truth, pin, "1"), _minterms(truth, pin, "Z"))
            for pin in truth.outputs}


def three_state_conditions(truth):
    """The condition under which each three-state output is high impedance, for Liberty's three_state."""
    return {pin: sum_of_products(truth.inputs, floating)
            for pin in truth.outputs if (floating := _minterms(truth, pin, "Z"))}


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
                # an edge into or out of high impedance is a three-state arc, not a delay arc
                if before != after and "Z" not in (before, after):
                    sense = "positive" if after == "1" else "negative"
                    states.append(State(tuple(zip(others, side)), sense))
            if states:
                out.append(Arc(pin, output, states))
    return out
