import hashlib
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import card as cards
from . import kit

FORMS = Path(__file__).resolve().parents[1] / "forms"
MOST_TERMS = 24
AXES = ("l", "w", "p")
# size terms of these groups are fitted where the cell geometries are read, in short and temp
STAGE_OF_GROUP = {"vth": "short", "swing": "short", "mobility": "short", "short": "short", "temp": "temp"}
# BSIM4 stops on a card whose VSAT or PCLM is not positive at some size, so their terms take a share of the low bound
POSITIVE = ("vsat", "pclm")
KEYS = {"flavour", "group"}
GROUP_KEYS = {"terms", "admitted"}


class FormError(cards.CardError):
    pass


@dataclass(frozen=True)
class Term:
    name: str
    base: str
    axis: str
    stage: str
    parameter: cards.Parameter


@dataclass(frozen=True)
class Group:
    terms: tuple
    admitted: str


@dataclass(frozen=True)
class Form:
    flavour: str
    groups: tuple
    terms: tuple
    digest: str

    def names(self):
        return tuple(t.name for t in self.terms)

    def stage_groups(self):
        """The card's parameter groups: the base groups with each size term in the stage that fits it."""
        out = {stage: tuple(group) for stage, group in cards.GROUPS.items()}
        for term in self.terms:
            out[term.stage] += (term.parameter,)
        return out


def least_sizes(flavour):
    """Least effective length and width in um that the LINT and WINT bounds allow at the flavour's least size."""
    lint, wint = cards.parameter("lint"), cards.parameter("wint")
    return (round(flavour.lmin_um - 2e6 * lint.high, 9), round(flavour.wmin_um - 2e6 * wint.high, 9))


def split(name):
    """Axis and base parameter of a size term such as LU0, or a FormError naming it."""
    lower = name.lower()
    if len(lower) < 2 or lower[0] not in AXES:
        raise FormError(f"{name} is no size term: it does not start with L, W or P")
    base = lower[1:]
    stage = cards.group_of(base)
    if stage is None:
        raise FormError(f"{name} has no base parameter: {base.upper()} is in no parameter group")
    if stage not in STAGE_OF_GROUP:
        raise FormError(f"{name} is a size term of the {stage} group, which the card form does not size")
    return lower[0], base


def term(name, flavour, count):
    """The size term with its bounds; count is how many terms of the form share its base."""
    axis, base = split(name)
    least_l, least_w = least_sizes(flavour)
    size = {"l": least_l, "w": least_w, "p": least_l * least_w}[axis]
    parameter = cards.signed(cards.parameter(base), flavour.polarity)
    if base in POSITIVE:
        reach = 0.5 * min(abs(parameter.low), abs(parameter.high)) / count
    else:
        reach = parameter.high - parameter.low
    bound = reach * size
    return Term(name.lower(), base, axis, STAGE_OF_GROUP[cards.group_of(base)],
                cards.Parameter(name.lower(), -bound, bound, 0.0))


def path_of(flavour_name, folder=None):
    return Path(folder or FORMS) / f"{flavour_name}.toml"


def load(flavour_name, folder=None):
    path = path_of(flavour_name, folder)
    if not path.is_file():
        raise FormError(f"{path} is missing: {flavour_name} has no committed card form")
    text = path.read_bytes()
    try:
        data = tomllib.loads(text.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FormError(f"{path} is no TOML file: {error}") from None
    return parse(data, flavour_name, str(path), hashlib.sha256(text).hexdigest())


def parse(data, flavour_name, where, digest=""):
    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise FormError(f"{where}: unknown key {', '.join(unknown)}")
    if data.get("flavour") != flavour_name:
        raise FormError(f"{where} is the form of {data.get('flavour')!r}, not of {flavour_name}")
    flavour = kit.flavour(flavour_name)
    groups, names = [], []
    for number, entry in enumerate(data.get("group", []), 1):
        unknown = sorted(set(entry) - GROUP_KEYS)
        if unknown:
            raise FormError(f"{where}: group {number} has unknown key {', '.join(unknown)}")
        terms = entry.get("terms")
        if not terms or not all(isinstance(t, str) for t in terms):
            raise FormError(f"{where}: group {number} names no terms")
        if not isinstance(entry.get("admitted"), str) or not entry["admitted"].strip():
            raise FormError(f"{where}: group {number} ({', '.join(terms)}) says not what admitted it")
        groups.append(Group(tuple(t.upper() for t in terms), entry["admitted"].strip()))
        names += [t.upper() for t in terms]
    repeated = sorted({n for n in names if names.count(n) > 1})
    if repeated:
        raise FormError(f"{where}: {', '.join(repeated)} stand in more than one place")
    if len(names) > MOST_TERMS:
        raise FormError(f"{where}: {len(names)} size terms, more than {MOST_TERMS}; the terms past the "
                        f"{MOST_TERMS}th are {', '.join(names[MOST_TERMS:])}")
    bases = [split(n)[1] for n in names]
    terms = tuple(term(n, flavour, bases.count(base)) for n, base in zip(names, bases))
    return Form(flavour_name, tuple(groups), terms, digest)


def check_card(values, form, where):
    """A card file must carry every term of its flavour's committed form."""
    missing = [t.name.upper() for t in form.terms if t.name not in values]
    if missing:
        raise FormError(f"{where} does not carry the committed size terms {', '.join(missing)} of {form.flavour}")


def at_bound(form, values, tolerance=1e-3):
    """Terms whose value lies within tolerance of either bound, as a share of the bound range."""
    out = []
    for t in form.terms:
        unit = t.parameter.to_unit(values[t.name])
        if unit <= tolerance or unit >= 1 - tolerance:
            out.append(t.name)
    return out
