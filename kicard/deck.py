import hashlib
import re
import string
from pathlib import Path

from .kit import spice_number

DECKS = Path(__file__).resolve().parent.parent / "decks"


class GeometryError(Exception):
    pass


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise FileNotFoundError(f"deck template {path} is missing")
    return string.Template(path.read_text())


def render(name, **values):
    try:
        return template(name).substitute(values)
    except KeyError as missing:
        raise KeyError(f"deck template {name} needs the value {missing}") from None


def key(text):
    return hashlib.sha256(text.encode()).hexdigest()


def _instances(text):
    """(subckt, instance) -> (l_um, w_um) of every rendered instance line that states w and l."""
    found = {}
    subckt = ""
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1]
        elif head == ".ends":
            subckt = ""
        elif head[0] in "xm":
            params = {}
            for word in words[1:]:
                if "=" in word:
                    name, value = word.split("=", 1)
                    params[name.lower()] = value
            if "w" in params and "l" in params:
                if "{" in params["w"] or "{" in params["l"]:
                    continue
                found[(subckt, words[0])] = (spice_number(params["l"]), spice_number(params["w"]))
    return found


def check_geometry(text, plan, deck_name):
    """Stops a deck whose rendered W and L differ from the plan, before ngspice sees it.

    plan maps (subckt, instance) to (l_um, w_um); top-level instances have subckt ''."""
    rendered = _instances(text)
    for where, (l_um, w_um) in plan.items():
        if where not in rendered:
            raise GeometryError(f"{deck_name}: planned device {_name(where)} is not in the deck")
        l_got, w_got = rendered[where]
        if not (_same(l_got, l_um) and _same(w_got, w_um)):
            raise GeometryError(
                f"{deck_name}: device {_name(where)} is rendered at L = {l_got:g}, W = {w_got:g} um, "
                f"planned at L = {l_um:g}, W = {w_um:g} um")
    for where in rendered:
        if where not in plan:
            raise GeometryError(f"{deck_name}: device {_name(where)} is in the deck but not in the plan")


def _same(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(b))


def _name(where):
    subckt, instance = where
    return f"{instance} of {subckt}" if subckt else instance


def dc_sweep(source, start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return f"{source} {start:.6g} {stop:.6g} {step:.6g}", count


_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def is_number(word):
    return bool(_NUMBER.match(word))
