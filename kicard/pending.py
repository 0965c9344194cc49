import json
import re
from pathlib import Path

from . import kit

PENDING = Path("signoff/pending")
CARDS = Path("cards")

# checks that judge accuracy; a row may leave a part out of a library, never hold one of these open
GATES = re.compile(r"^[^:]+:(reference|arcs)(:|$)|pass.?marks|median|unseen|timed.?path.?error", re.IGNORECASE)
_KEY = re.compile(r"^[A-Za-z0-9_.*-]+:[A-Za-z0-9_.*/-]+(:[A-Za-z0-9_.*/-]+)?$")


class PendingError(Exception):
    pass


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path} line {number}: row '{parts[0]}' gives no reason")
        if not _KEY.match(parts[0]):
            raise PendingError(f"{path} line {number}: '{parts[0]}' is not a key NAME:CHECK or NAME:CHECK:ITEM")
        rows.append((parts[0], parts[1].strip()))
    return rows


def _summary(build, flavour, kind):
    path = Path(build) / "reports" / flavour / f"{kind}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def problems(rows, cards=CARDS, cells=("inv_8",), build=None):
    """Rule breaks of the list: a gate held open, a missing card without its row, a published card still listed.

    With a build folder, a published card must also meet its pass marks there, and so must its refit."""
    found = []
    keys = {key for key, _ in rows}
    for key, reason in rows:
        if GATES.search(key):
            found.append(f"{key}: an accuracy gate can't stand on the list")
    published = {p.stem for p in Path(cards).glob("*.spice")}
    for flavour in kit.cell_flavours(cells):
        listed = f"card:{flavour}" in keys
        if flavour in published and listed:
            found.append(f"card:{flavour}: the card is published, so its row must go")
        if flavour not in published and not listed:
            found.append(f"card:{flavour}: no card is published and no row says why")
        if build is None:
            continue
        refit = _summary(build, flavour, "fit")
        if refit is None:
            found.append(f"{flavour}: the refit wrote no summary in {build}")
        if flavour in published:
            committed = _summary(build, flavour, "marks")
            if committed is None or not committed["marks_met"]:
                found.append(f"card:{flavour}: the committed card misses its pass marks or was not judged")
            if refit is not None and not refit["marks_met"]:
                found.append(f"card:{flavour}: the refit card misses the pass marks that the committed one meets")
    return found


def library_empty(cells, cards=CARDS):
    """The card library holds no cell when a flavour that every listed cell needs has no published card."""
    published = {p.stem for p in Path(cards).glob("*.spice")}
    return all(any(f not in published for f in kit.cell_flavours([c])) for c in cells)
