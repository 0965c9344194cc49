from dataclasses import dataclass

from . import card as cards

LEAST_GAIN = 0.01
# a refit takes another path from a start that differs in the last bits, as another BLAS thread count showed, so
# the repeat of each probe starts every refitted parameter this share of its bound range inwards
NUDGE = 1e-6
# another mark may worsen by one point of its own kind: 1% of Cgg, Cgd or the mid-supply current, or 0.01 decade
OTHER_SLACK = {"decade": 0.01, "cgg": 0.01, "cgd": 0.01, "mid": 0.01}
SCORE_SLACK = 0.05
SCORES = ("L array", "W array", "between")


class SelectionError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    """Worst errors of one refit as magnitudes: Id, log10(Id), Cgg, Cgd and the mid-supply current on the judged
    geometries, and the worst Id error of each scaling set."""
    id: float
    decade: float
    cgg: float
    cgd: float
    mid: float
    scores: dict

    def __post_init__(self):
        for name in ("id", "decade", "cgg", "cgd", "mid"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value == value and value >= 0):
                raise SelectionError(f"the {name} figure {value!r} is no magnitude")
        missing = [s for s in SCORES if s not in self.scores]
        if missing:
            raise SelectionError(f"the figures lack the scaling score of {', '.join(missing)}")


def worse(runs, name):
    """The larger of a probe's runs, since a gain must hold in each of them."""
    if not runs:
        raise SelectionError("a probe with no run has no figure")
    if name in SCORES:
        return max(r.scores[name] for r in runs)
    return max(getattr(r, name) for r in runs)


def spread(runs):
    """How far the worst Id error of repeated refits of one form lies apart."""
    values = [r.id for r in runs]
    if len(values) < 2:
        raise SelectionError("the spread needs two runs of the same form")
    return max(values) - min(values)


@dataclass(frozen=True)
class Verdict:
    gain: float
    spread: float
    admitted: bool
    reason: str


def judge(reference, probe, floor=0.0):
    """Whether a probe's group is admitted against the reference form; both are lists of repeated runs, and the
    noise is at least floor."""
    gain = worse(reference, "id") - worse(probe, "id")
    noise = max(spread(reference), spread(probe), floor)
    if gain < LEAST_GAIN:
        return Verdict(gain, noise, False, f"gains {100 * gain:+.2f} points, under one")
    if gain <= noise:
        return Verdict(gain, noise, False, f"gains {100 * gain:+.2f} points, within the spread of "
                                           f"{100 * noise:.2f} points between repeated runs")
    for name, slack in OTHER_SLACK.items():
        loss = worse(probe, name) - worse(reference, name)
        if loss > slack:
            return Verdict(gain, noise, False, f"gains {100 * gain:+.2f} points but worsens {name} by "
                                               f"{_points(name, loss)}")
    for name in SCORES:
        loss = worse(probe, name) - worse(reference, name)
        if loss > SCORE_SLACK:
            return Verdict(gain, noise, False, f"gains {100 * gain:+.2f} points but worsens the {name} score by "
                                               f"{100 * loss:.2f} points")
    return Verdict(gain, noise, True, f"gains {100 * gain:+.2f} points")


def confirm(reference, whole, noise):
    """Whether the whole fit from the start with a selected form keeps a gain against the whole fit of the committed
    one, by the rules of judge, one fit each and the spread that the screen measured as its noise."""
    return judge([reference, reference], [whole, whole], noise)


def _points(name, loss):
    return f"{loss:.3f} decade" if name == "decade" else f"{100 * loss:.2f} points"


def ranked(verdicts):
    """Admitted groups by falling gain; equal gains keep their given order."""
    admitted = [(name, v) for name, v in verdicts.items() if v.admitted]
    return [name for name, _ in sorted(admitted, key=lambda item: -item[1].gain)]


def nudged(values, groups, stages, polarity, step=NUDGE):
    """Card values with every parameter of the given stages moved by step of its bound range towards the middle."""
    out = dict(values)
    for stage in stages:
        for parameter in groups[stage]:
            signed = cards.signed(parameter, polarity)
            unit = signed.to_unit(out[parameter.name])
            if not 0.0 <= unit <= 1.0:
                raise SelectionError(f"{parameter.name.upper()} = {out[parameter.name]:g} lies outside its bounds")
            out[parameter.name] = signed.from_unit(unit + step if unit < 0.5 else unit - step)
    return out
