from dataclasses import dataclass, fields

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
    """Worst errors of one refit or whole fit as magnitudes: Id, log10(Id), Cgg, Cgd and the mid-supply current on
    the judged geometries, and the worst Id error of each scaling set. unconverged names the stages that stopped on
    their run limit, and missed the stages whose figure the finished card of a whole fit misses; a refit judges no
    stage on its finished card and so misses none."""
    id: float
    decade: float
    cgg: float
    cgd: float
    mid: float
    scores: dict
    unconverged: tuple
    missed: tuple

    def __post_init__(self):
        for name in ("id", "decade", "cgg", "cgd", "mid"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value == value and value >= 0):
                raise SelectionError(f"the {name} figure {value!r} is no magnitude")
        missing = [s for s in SCORES if s not in self.scores]
        if missing:
            raise SelectionError(f"the figures lack the scaling score of {', '.join(missing)}")
        for name in ("unconverged", "missed"):
            stages = getattr(self, name)
            if isinstance(stages, str) or not all(isinstance(s, str) for s in stages):
                raise SelectionError(f"the {name} stages {stages!r} are no list of stage names")
            object.__setattr__(self, name, tuple(stages))

    @classmethod
    def stored(cls, data):
        """The figures kept in a probe file, which must name every field, since an entry without its unconverged
        stages would read as converged."""
        missing = [f.name for f in fields(cls) if f.name not in data]
        if missing:
            raise SelectionError(f"the stored figures lack {', '.join(missing)}; remove the entry to run the probe "
                                 "again")
        return cls(**data)


def worse(runs, name):
    """The larger of a probe's runs, since a gain must hold in each of them."""
    if not runs:
        raise SelectionError("a probe with no run has no figure")
    if name in SCORES:
        return max(r.scores[name] for r in runs)
    return max(getattr(r, name) for r in runs)


def spread(runs):
    """How far the worst Id error of repeated runs of one form lies apart."""
    values = [r.id for r in runs]
    if len(values) < 2:
        raise SelectionError("the spread needs two runs of the same form")
    return max(values) - min(values)


ADMITTED = "admitted"
REFUSED = "refused"
UNDECIDED = "undecided"
DECISIONS = (ADMITTED, REFUSED, UNDECIDED)


@dataclass(frozen=True)
class Verdict:
    gain: float
    spread: float
    decision: str
    reason: str

    def __post_init__(self):
        if self.decision not in DECISIONS:
            raise SelectionError(f"the decision {self.decision!r} is none of {', '.join(DECISIONS)}")

    @property
    def admitted(self):
        return self.decision == ADMITTED

    def text(self):
        return f"{self.decision}, {self.reason}"


def unconverged(runs, whose):
    """Which of the runs stopped on a run limit, and in which stages."""
    return [f"{whose} run {number} stopped on its run limit in {', '.join(r.unconverged)}"
            for number, r in enumerate(runs, 1) if r.unconverged]


def judge(reference, probe):
    """Whether a probe's group is admitted against the reference form, refused, or left undecided. Both are lists
    of repeated runs, and the noise is the larger of their spreads."""
    gain = worse(reference, "id") - worse(probe, "id")
    noise = max(spread(reference), spread(probe))
    gains = f"gains {100 * gain:+.2f} points"

    # a run that stopped on its limit says nothing of the form
    stopped = unconverged(reference, "reference") + unconverged(probe, "probe")
    if stopped:
        return Verdict(gain, noise, UNDECIDED, f"{gains}, but {' and '.join(stopped)}")

    # a gain within the noise is refused only when even the whole spread would not lift it to one point
    if gain < LEAST_GAIN and (gain > noise or gain + noise < LEAST_GAIN):
        reason = f"{gains}, under one"
        if 0 < noise and gain <= noise:
            reason += f" even with the spread of {100 * noise:.2f} points"
        return Verdict(gain, noise, REFUSED, reason)

    # other marks
    for name, slack in OTHER_SLACK.items():
        loss = worse(probe, name) - worse(reference, name)
        if loss > slack:
            return Verdict(gain, noise, REFUSED, f"{gains} but worsens {name} by {_points(name, loss)}")
    for name in SCORES:
        loss = worse(probe, name) - worse(reference, name)
        if loss > SCORE_SLACK:
            return Verdict(gain, noise, REFUSED, f"{gains} but worsens the {name} score by {100 * loss:.2f} points")

    if gain <= noise:
        return Verdict(gain, noise, UNDECIDED, f"{gains}, within the spread of {100 * noise:.2f} points between "
                                               "repeated runs")
    return Verdict(gain, noise, ADMITTED, gains)


def confirm(reference, whole):
    """Whether the whole fits from the start with a selected form keep a gain against the whole fits of the
    committed one, by the rules of judge. Both are lists of whole fits repeated from nudged starts, and the noise is
    the larger of their spreads, since a whole fit moves further than a refit when its start moves."""
    return judge(reference, whole)


def _points(name, loss):
    return f"{loss:.3f} decade" if name == "decade" else f"{100 * loss:.2f} points"


def ranked(verdicts):
    """Admitted groups by falling gain; equal gains keep their given order, and undecided ones are left out."""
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
