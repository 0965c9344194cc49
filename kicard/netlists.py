import re
from dataclasses import dataclass
from pathlib import Path

from . import card as card_files
from . import flow, kit
from .pool import BUILD

MODEL_SETS = ("kitref", "kicard")
FITTED = "fitted"
KNOWN_SETS = MODEL_SETS + (FITTED,)
CARD_PREFIX = "kicard__"
ROOT = Path(__file__).resolve().parent.parent
CARDS = ROOT / "cards"


class SubstitutionError(Exception):
    pass


class CellError(Exception):
    pass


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


def missing_cards(name, cards_folder=CARDS):
    """Flavours of the cell with no card file in the cards folder."""
    return [f for f in kit.cell_flavours([name]) if not (Path(cards_folder) / f"{f}.spice").is_file()]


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
