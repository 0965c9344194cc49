import datetime
import re
import subprocess
from pathlib import Path

from . import kit

EPSILON_0 = 8.8541878128e-12
EPSROX = 3.9
CGG_RATIO = (0.85, 1.0)
WRITERS = ("kit", "card")
LARGE_AREA_M2 = 10e-6 * 10e-6
_UNITS = {"F": 1.0, "pF": 1e-12, "fF": 1e-15, "aF": 1e-18, "nF": 1e-9}
_CGG_LINE = re.compile(r"Cgg of the 10x10 device at \|Vgs\| = 1\.8 V, Vds = 0, (kit|card): ([-+0-9.eE]+) (\w+)")


# every report carries this line, since a user may take the libraries for a laid-out design or read 125 C as
# a temperature that the kit vouches for
SCOPE = ("The cells are the kit's hd netlists as they stand, which carry no parasitics, neither wiring nor any "
         "source or drain area or perimeter. The kit states no temperature range for its models. Every model in "
         "its continuous/models_fet.spice gives TNOM = 30 C, and its own hd Liberty files reach from -40 C to "
         "100 C.")


class ReadbackError(Exception):
    pass


def run_stamp(command):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
        commit += " with uncommitted changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"Made by `{command}` at commit {commit} on {date}."


def kit_toxe():
    """The kit's nominal gate oxide of the 1.8 V devices, as models_global.spice states it."""
    path = kit.root() / "libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise ReadbackError(f"{path} is missing")
    match = re.search(r"sw_tox_lv_nom\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise ReadbackError(f"{path} states no sw_tox_lv_nom")
    return float(match.group(1))


def hand_cgg(toxe=None):
    return EPSROX * EPSILON_0 * LARGE_AREA_M2 / (toxe or kit_toxe())


def cgg_line(who, farads):
    return f"Cgg of the 10x10 device at |Vgs| = 1.8 V, Vds = 0, {who}: {farads * 1e15:.2f} fF"


def read_cgg(text):
    """Every written Cgg line, converted to farads by the unit it states."""
    found = {}
    for who, number, unit in _CGG_LINE.findall(text):
        if unit not in _UNITS:
            raise ReadbackError(f"Cgg of the {who} is written in '{unit}', which is no capacitance unit")
        found[who] = float(number) * _UNITS[unit]
    if not found:
        raise ReadbackError("the report states no Cgg of the 10x10 device")
    return found


def check_cgg(path, toxe=None):
    """Reads back the report's Cgg in its stated unit and compares it with Cox W L of the 10x10 device."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"{path} is missing")
    reference = hand_cgg(toxe)
    found = read_cgg(path.read_text())
    for who in WRITERS:
        if who not in found:
            raise ReadbackError(f"{path} states no Cgg of the {who}")
    out = {}
    for who, farads in found.items():
        ratio = farads / reference
        if not CGG_RATIO[0] <= ratio <= CGG_RATIO[1]:
            raise ReadbackError(f"{path}: Cgg of the {who} reads {farads * 1e15:.4g} fF, {ratio:.3f} of "
                                f"Cox W L = {reference * 1e15:.1f} fF, outside {CGG_RATIO[0]} to {CGG_RATIO[1]}")
        out[who] = ratio
    return out


def _mark_cell(mark):
    if not mark.points:
        return "no points"
    if mark.figure.startswith("log10"):
        return f"{mark.worst:+.3f} decade"
    return f"{100 * mark.worst:+.2f}%"


def _bound(mark):
    return f"{mark.bound:g} decade" if mark.figure.startswith("log10") else f"{100 * mark.bound:g}%"


def marks_section(marks, per_temp):
    lines = ["## Pass marks", "",
             "Judged on the midpoint bias points of the cell geometries, the 10x10 and the 3 Lmin device, at the fit "
             "and check temperatures.", "",
             "| figure | bound | worst | points | where | met |", "|---|---|---|---|---|---|"]
    for mark in marks.all():
        lines.append(f"| {mark.figure} | {_bound(mark)} | {_mark_cell(mark)} | {mark.points} | {mark.where} | "
                     f"{'yes' if mark.passed else 'no'} |")
    lines += ["", "| temp (C) | Id error | log10(Id) error | Cgg error | Cgd error |", "|---|---|---|---|---|"]
    for temp, marks_ in per_temp.items():
        lines.append(f"| {temp:g} | " + " | ".join(_mark_cell(m) for m in marks_.all()) + " |")
    lines += ["", "## Subthreshold points left to the GIDL stage", "",
              "Points below threshold where the kit's bulk current is 10% of the drain current or more are not "
              "judged. They wait for the GIDL stage.", "",
              "| temp (C) | curve | points | card error there (decade) | worst at |", "|---|---|---|---|---|"]
    for entry in marks.gidl:
        lines.append(f"| {entry['temp']:g} | {entry['curve']} | {entry['points']} | {entry['worst_decade']:+.3f} | "
                     f"{entry['where']} |")
    if not marks.gidl:
        lines.append("| none | | | | |")
    return lines


def _worst(marks, kind):
    """The mark of that kind with the greatest magnitude among those that judged a point, or None."""
    judged = [getattr(m, kind) for m in marks if getattr(m, kind).points]
    return max(judged, key=lambda m: abs(m.worst)) if judged else None


def geometry_section(per_geometry, causes=None):
    """Worst Id error of each geometry at each temperature, and its worst log10(Id), Cgg and Cgd errors over all.

    causes maps a geometry to its validate.Cause at the room temperature, shown in two columns more."""
    temps = sorted({t for by_temp in per_geometry.values() for t in by_temp})
    header = "| L (um) | W (um) | " + " | ".join(f"Id at {t:g} C" for t in temps) + " | log10(Id) | Cgg | Cgd |"
    rule = "|---|---|" + "---|" * (len(temps) + 3)
    if causes is not None:
        temp = next(iter(causes.values())).temp
        header += f" threshold at {temp:g} C | Id at full drive, {temp:g} C |"
        rule += "---|---|"
    lines = ["## Pass marks by geometry", "",
             "The worst Id error of each geometry alone at each temperature, and its worst log10(Id), Cgg and Cgd "
             "errors over every temperature.", "", header, rule]
    for (l_um, w_um), by_temp in per_geometry.items():
        cells = [_mark_cell(by_temp[t].id) if t in by_temp else "not judged" for t in temps]
        for kind in ("decade", "cgg", "cgd"):
            worst = _worst(by_temp.values(), kind)
            cells.append(_mark_cell(worst) if worst else "no points")
        if causes is not None:
            cause = causes[(l_um, w_um)]
            shown = (cause.threshold_where if cause.threshold_v is None
                     else f"{1e3 * cause.threshold_v:+.1f} mV at {cause.threshold_where}")
            cells += [shown, f"{100 * cause.drive:+.2f}%"]
        lines.append(f"| {l_um:g} | {w_um:g} | " + " | ".join(cells) + " |")
    return lines


def score_section(score, causes=None):
    """The pass marks on the arrays and between them, as a score of how the card scales and not as a mark."""
    lines = ["## Scaling score", "",
             "The pass marks of the L array at W = 5 um, of the W array at L = 0.15 um and of the geometries between "
             "the array points and the cell widths, which no stage reads. They score how the card scales and are "
             "no pass mark.", "",
             "| set | geometries | worst Id error | where | worst log10(Id) error | worst Cgg error | worst Cgd error |",
             "|---|---|---|---|---|---|---|"]
    for name, found in score.items():
        marks = [m for by_temp in found.values() for m in by_temp.values()]
        cells = [_worst(marks, kind) for kind in ("id", "decade", "cgg", "cgd")]
        where = cells[0].where if cells[0] else "no point above threshold"
        lines.append(f"| {name} | {len(found)} | {_mark_cell(cells[0]) if cells[0] else 'no points'} | {where} | "
                     + " | ".join(_mark_cell(c) if c else "no points" for c in cells[1:]) + " |")
    for name, found in score.items():
        lines += ["", f"### {name}", ""] + geometry_section(found, causes)[4:]
    return lines


def mid_supply_section(found, room):
    """The kit's mid-supply current of each cell geometry at the room temperature and the card's error at each
    temperature, from a validate.MidSupply."""
    if room not in found.temps:
        raise ValueError(f"the mid-supply current holds no {room:g} C column for the kit's current")
    at_room = found.temps.index(room)
    lines = ["## Mid-supply current", "",
             "The drain current at |Vgs| = |Vds| = 0.9 V and Vbs = 0 of each cell geometry. At slow input slews the "
             "cells' delay follows the nfet to pfet ratio of this current. The table gives the kit's current at "
             f"{room:g} C and the card's error at every fit and check temperature. It is a figure of the fit and no "
             "pass mark.", "",
             f"| L (um) | W (um) | kit at {room:g} C (uA) | " + " | ".join(f"card at {t:g} C" for t in found.temps)
             + " |", "|---|---|---|" + "---|" * len(found.temps)]
    for row, (l_um, w_um) in enumerate(found.geometries):
        errors = " | ".join(f"{100 * e:+.2f}%" for e in found.error[row])
        lines.append(f"| {l_um:g} | {w_um:g} | {1e6 * found.kit_a[row, at_room]:.3f} | {errors} |")
    return lines + ["", f"The worst card error is {100 * found.worst:+.2f}% at {found.where}."]


def figures_section(kit_rows, card_rows):
    lines = ["## Threshold shift and output resistance", "",
             "Threshold at 100 nA W/L and Vbs = 0. The shift is the threshold at |Vds| = 0.05 V less the one at "
             "1.8 V. Rout is dVds/dId at |Vgs| = |Vds| = 1.8 V.", "",
             "| temp (C) | L (um) | W (um) | shift kit (mV) | shift card (mV) | Rout kit (kohm) | Rout card (kohm) |",
             "|---|---|---|---|---|---|---|"]
    for temp in kit_rows:
        for k, c in zip(kit_rows[temp], card_rows[temp]):
            lines.append(f"| {temp} | {k['l_um']:g} | {k['w_um']:g} | {k['dits_mv']:.1f} | {c['dits_mv']:.1f} | "
                         f"{k['rout_kohm']:.2f} | {_rout(c)} |")
    return lines


def _rout(row):
    if row["rout_kohm"] is None:
        return f"none, {row['rout_note']}"
    return f"{row['rout_kohm']:.2f}"
