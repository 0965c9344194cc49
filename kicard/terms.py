from dataclasses import dataclass

from . import card as cards
from . import fit, sweep, validate

LENGTH_TERMS = ("lint", "dvt0", "dvt1", "dvt2", "lpe0", "lpeb", "dsub", "eta0", "pclm", "vsat", "rdsw")
STEPS = (-0.1, -0.03, -0.01, 0.01, 0.03, 0.1)


class TermError(Exception):
    pass


@dataclass
class Point:
    value: float
    judged: validate.Mark
    array: validate.Mark


@dataclass
class Scan:
    term: str
    card: Point
    points: list
    refused: list

    def best(self, which):
        """The point where the set is best at the printed precision; on a tie the one met first, the card's own."""
        return min([self.card] + self.points, key=lambda p: _size(getattr(p, which)))

    @property
    def serves_both(self):
        """True where one point of the scan is best for both sets at once."""
        judged, array = _size(self.best("judged").judged), _size(self.best("array").array)
        return any(_size(p.judged) == judged and _size(p.array) == array for p in [self.card] + self.points)


def _size(mark):
    return round(100 * abs(mark.worst), 2)


def runs_in_bsim4(values, least_length_um):
    """BSIM4 stops on a card whose LPE0 or LPEB lies below minus the effective length of a device, so a trial past
    that at the least swept length cannot be judged."""
    least_leff = 1e-6 * least_length_um - 2 * values["lint"]
    return values["lpe0"] > -least_leff and values["lpeb"] > -least_leff


def trials(values, polarity, least_length_um=0.15):
    """Card values with one length term moved by each step of its bound range, the other terms held, and the
    steps that BSIM4 would refuse."""
    out, refused = [], []
    for name in LENGTH_TERMS:
        if name not in values:
            raise TermError(f"the card has no value for {name.upper()}")
        parameter = cards.signed(cards.parameter(name), polarity)
        unit = parameter.to_unit(values[name])
        if not -1e-9 <= unit <= 1.0 + 1e-9:
            raise TermError(f"{name.upper()} = {values[name]:g} lies outside its bounds")
        for step in STEPS:
            moved = unit + step
            if -1e-9 <= moved <= 1.0 + 1e-9:
                trial = dict(values)
                trial[name] = parameter.from_unit(min(max(moved, 0.0), 1.0))
                if runs_in_bsim4(trial, least_length_um):
                    out.append((name, trial))
                else:
                    refused.append((name, step, trial[name]))
    return out, refused


def scan(values, polarity, figures, least_length_um=0.15):
    """figures takes a list of card values and gives (judged mark, L array mark) for each."""
    moved, refused = trials(values, polarity, least_length_um)
    found = figures([values] + [trial for _, trial in moved])
    if len(found) != len(moved) + 1:
        raise TermError(f"{len(found)} figures came back for {len(moved) + 1} cards")
    judged, array = found[0]
    out = {name: Scan(name, Point(values[name], judged, array), [], []) for name in LENGTH_TERMS}
    for (name, trial), (judged, array) in zip(moved, found[1:]):
        out[name].points.append(Point(trial[name], judged, array))
    for name, step, value in refused:
        out[name].refused.append((step, value))
    return out


def card_figures(curves, runner):
    """Worst Id error above threshold at the room temperature over the judged geometries and over the L array."""
    judged, array = curves.roles(sweep.JUDGED), curves.roles(("length",))
    indices = sorted(set(judged) | set(array))
    geometries = [curves.geometries[i] for i in indices]
    names = list(validate.CURRENT_CURVES)
    kit_data = fit.subset(curves.check[fit.ROOM], indices)

    def figures(cards_values):
        jobs = [fit.card_job(curves, v, fit.ROOM, "check", names, indices,
                             f"{curves.flavour.name} length term {number}") for number, v in enumerate(cards_values)]
        out = []
        for result in runner.run(jobs):
            card = sweep.to_curves(result, [sweep.GRIDS["check"][c] for c in names], curves.flavour, geometries)
            marks = []
            for wanted in (judged, array):
                chosen = {indices.index(i) for i in wanted}
                marks.append(validate.judge(kit_data, card, geometries, fit.ROOM, curves=names,
                                            select=lambda curve, i, own=chosen: i in own).id)
            out.append(tuple(marks))
        return out

    return figures


def section(found):
    card = next(iter(found.values())).card
    lines = ["## Length terms against the L array", "",
             f"Each length term moved alone from the card's value by {', '.join(f'{100 * s:+g}%' for s in STEPS)} "
             f"of its bound range, with every other term held. The figures are the worst Id error above threshold "
             f"at {fit.ROOM:g} C over the judged geometries and over the L array. At the card's own values they are "
             f"{_cell(card.judged)} and {_cell(card.array)}. A term cannot serve both sets where no value of the scan "
             "is best for both at the printed precision.", "",
             "| term | card | best for judged | judged there | L array there | best for L array | judged there | "
             "L array there | serves both |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, scanned in found.items():
        judged, array = scanned.best("judged"), scanned.best("array")
        lines.append(f"| {name.upper()} | {scanned.card.value:.4g} | {judged.value:.4g} | {_cell(judged.judged)} | "
                     f"{_cell(judged.array)} | {array.value:.4g} | {_cell(array.judged)} | {_cell(array.array)} | "
                     f"{'yes' if scanned.serves_both else 'no'} |")
    refused = [f"{name.upper()} at {100 * step:+g}% ({value:.4g})" for name, scanned in found.items()
               for step, value in scanned.refused]
    if refused:
        lines += ["", f"Left out, since BSIM4 stops on LPE0 or LPEB below minus the effective length of the "
                      f"shortest device: {', '.join(refused)}."]
    return lines + [""]


def _cell(mark):
    if not mark.points:
        raise TermError("a set of the length-term scan judged no point above threshold")
    return f"{100 * mark.worst:+.2f}%"


def scan_json(found):
    return {name: {"card": s.card.value, "serves_both": s.serves_both,
                   "points": [{"value": p.value, "judged": p.judged.worst, "l_array": p.array.worst}
                              for p in [s.card] + s.points],
                   "refused": [{"step": step, "value": value} for step, value in s.refused]}
            for name, s in found.items()}
