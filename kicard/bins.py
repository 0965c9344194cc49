import math
import re
import shutil
from dataclasses import dataclass

from . import card as cards
from . import deck as decks
from . import kit, pool, sweep

AXES = ("l", "w", "p")
OFFSETS = ("binunit", "lint", "wint", "ll", "lw", "lwl", "lln", "lwn", "wl", "ww", "wwl", "wln", "wwn", "xl", "xw")
SIZES = ("l", "w", "nf")

# BSIM4 4.5 gives these bases no size terms. The deck still asks for them, and ngspice must answer with its
# unknown mark, so that a base that gains size terms in some ngspice is never collapsed without them.
UNBINNED = ("toxe", "lint", "wint", "voffl", "rsh", "pditsl", "dtox", "cgso", "dlc", "dwc")

MARKER = "kicard-bins"
SIZE_TOLERANCE = 1e-6

_READ_SIZE = re.compile(r"^@m\.x(\d+)\.(\S+)\[(\w+)\]\s*=\s*(\S+)$")
_MODEL = re.compile(r"^model\s+(\S+)$")
_PAIR = re.compile(r"^([a-z][a-z0-9_]*)\s+(\S+)$")
_UNKNOWN = re.compile(r"^\?+$")


class BinError(Exception):
    pass


@dataclass(frozen=True)
class Readout:
    l_m: float
    w_m: float
    model: str
    values: dict


def bases(groups=cards.GROUPS):
    return [p.name for group in groups.values() for p in group]


def asked(groups=cards.GROUPS):
    names = []
    for base in bases(groups):
        names += [base] + [axis + base for axis in AXES]
    return list(dict.fromkeys(names + list(OFFSETS)))


def absent_terms():
    return {axis + base for base in UNBINNED for axis in AXES}


def judged(flavour_name):
    plan = sweep.make_plan(flavour_name)
    roles = sweep.roles_of(flavour_name, plan.geometries)
    return [g for g in plan.geometries if set(roles[g]) & set(sweep.JUDGED)]


def size_text(geometry):
    return f"{geometry[0]:g}x{geometry[1]:g}"


# deck

def inner_device(flavour_name):
    """The wrapper's BSIM4 instance, named as ngspice names it below the wrapper's instance."""
    flavour = kit.flavour(flavour_name)
    lib_path = kit.model_library().resolve()
    subckts, _ = kit._library_blocks(lib_path, "tt", lib_path.stat().st_mtime_ns)
    if flavour.device.lower() not in subckts:
        raise BinError(f"flavour {flavour_name} has no subckt {flavour.device} in section tt of {lib_path}")
    path, body = subckts[flavour.device.lower()]
    devices = [line.split()[0] for line in body if line.split()[0].lower().startswith("m")]
    if len(devices) != 1:
        raise BinError(f"subckt {flavour.device} of flavour {flavour_name} in {path} holds {len(devices)} "
                       "M lines, not one")
    return devices[0].lower()


def readout_lines(geometries, inner, names):
    lines = []
    for index, geometry in enumerate(geometries):
        device = f"m.x{index}.{inner}"
        lines.append(f"echo {MARKER} x{index} {size_text(geometry)}")
        lines += [f"print @{device}[{size}]" for size in SIZES]
        lines.append(f"showmod {device} : {' '.join(names)}")
    lines.append(f"echo {MARKER} end")
    return "\n".join(lines)


def deck_text(flavour_name, geometries, inner):
    flavour = kit.flavour(flavour_name)
    return decks.render("bins.sp", flavour=flavour.name, hashes=kit.model_hash_lines(), models=kit.model_include(),
                        instances=sweep.instances(flavour.device, geometries),
                        readout=readout_lines(geometries, inner, asked()))


# ngspice output

def _blocks(text, flavour_name, geometries):
    heads = [f"{MARKER} x{index} {size_text(g)}" for index, g in enumerate(geometries)] + [f"{MARKER} end"]
    blocks, current, seen = [], None, 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(MARKER):
            if seen == len(heads) or stripped != heads[seen]:
                raise BinError(f"{flavour_name}: ngspice printed the marker '{stripped}' where "
                               f"'{heads[min(seen, len(heads) - 1)]}' was due")
            if current is not None:
                blocks.append(current)
            current = []
            seen += 1
        elif current is not None and stripped:
            current.append(stripped)
    if seen < len(heads):
        missing = heads[seen].removeprefix(MARKER).strip()
        raise BinError(f"{flavour_name}: ngspice output stops before the marker {missing}")
    return blocks


def _number(text, where, name):
    try:
        value = float(text)
    except ValueError:
        raise BinError(f"{where}: ngspice printed {name.upper()} as '{text}', which is no number") from None
    if not math.isfinite(value):
        raise BinError(f"{where}: ngspice printed {name.upper()} = {text}, which is not finite")
    return value


def _readout(lines, index, geometry, inner, names, where):
    wanted, absent = set(names), absent_terms()
    sizes, values, models = {}, {}, []
    for line in lines:
        size = _READ_SIZE.match(line)
        model = _MODEL.match(line)
        pair = _PAIR.match(line)
        if size:
            if int(size.group(1)) != index or size.group(2) != inner or size.group(3) not in SIZES:
                raise BinError(f"{where}: ngspice printed '{line}' among the lines of x{index}")
            sizes[size.group(3)] = _number(size.group(4), where, size.group(3))
        elif model:
            models.append(model.group(1))
        elif line.startswith("BSIM4") and "models" in line:
            continue
        elif pair and pair.group(1) in wanted:
            name, text = pair.groups()
            if name in values:
                raise BinError(f"{where}: ngspice printed {name.upper()} twice")
            if _UNKNOWN.match(text):
                if name not in absent:
                    raise BinError(f"{where}: ngspice printed no value of {name.upper()}")
                values[name] = None
                continue
            if name in absent:
                raise BinError(f"{where}: ngspice gives {name.upper()} = {text}, a size term that kicard takes "
                               "to be missing from BSIM4")
            values[name] = _number(text, where, name)
        else:
            raise BinError(f"{where}: ngspice printed '{line}', which is no line of a showmod answer")

    if len(models) != 1:
        raise BinError(f"{where}: showmod named {len(models)} models, not one")
    for size in SIZES:
        if size not in sizes:
            raise BinError(f"{where}: ngspice printed no instance {size.upper()}")
    missing = [n.upper() for n in names if n not in values]
    if missing:
        raise BinError(f"{where}: ngspice printed no {', '.join(missing)}")

    if sizes["nf"] != 1:
        raise BinError(f"{where}: the instance has NF = {sizes['nf']:g}, and the collapse takes one finger")
    for size, planned in (("l", geometry[0] * 1e-6), ("w", geometry[1] * 1e-6)):
        if abs(sizes[size] - planned) > SIZE_TOLERANCE * planned:
            raise BinError(f"{where}: ngspice sees {size.upper()} = {sizes[size]:g} m, the plan gives {planned:g} m")
    return Readout(sizes["l"], sizes["w"], models[0],
                   {name: value for name, value in values.items() if value is not None})


def parse(text, flavour_name, geometries, inner, names=None):
    """{geometry: Readout} from the output of a bins deck, or a BinError naming the geometry and parameter."""
    names = names or asked()
    blocks = _blocks(text, flavour_name, geometries)
    out = {}
    for index, (geometry, lines) in enumerate(zip(geometries, blocks)):
        where = f"{flavour_name} at {size_text(geometry)} um"
        out[tuple(geometry)] = _readout(lines, index, geometry, inner, names, where)
    return out


# collapse of the bin terms

def effective_sizes(values, l_m, w_m):
    """Leff and Weff in metres, as ngspice's BSIM4 takes them for binning: from LINT and WINT, not DLC and DWC."""
    l_new = l_m + values["xl"]
    w_new = w_m + values["xw"]
    l_power, w_power = l_new ** values["lln"], w_new ** values["lwn"]
    dl = values["lint"] + values["ll"] / l_power + values["lw"] / w_power + values["lwl"] / (l_power * w_power)
    l_power, w_power = l_new ** values["wln"], w_new ** values["wwn"]
    dw = values["wint"] + values["wl"] / l_power + values["ww"] / w_power + values["wwl"] / (l_power * w_power)
    return l_new - 2.0 * dl, w_new - 2.0 * dw


def collapse(values, l_m, w_m, where, names=None):
    """Each base parameter at one size: P0 + PL/Leff + PW/Weff + PP/(Leff Weff)."""
    names = names or bases()
    needed = list(OFFSETS)
    for base in names:
        needed += [base] if base in UNBINNED else [base] + [axis + base for axis in AXES]
    missing = [n.upper() for n in dict.fromkeys(needed) if n not in values]
    if missing:
        raise BinError(f"{where}: no kit value of {', '.join(missing)}")

    leff, weff = effective_sizes(values, l_m, w_m)
    if not (leff > 0 and weff > 0):
        raise BinError(f"{where}: Leff = {leff:g} m and Weff = {weff:g} m, and both must be positive")

    # BINUNIT 1 reads the size terms per um; ngspice takes any other value as metres
    unit = 1e-6 if values["binunit"] == 1 else 1.0
    inverse = {"l": unit / leff, "w": unit / weff, "p": unit * unit / (leff * weff)}
    out = {}
    for base in names:
        value = values[base]
        if base not in UNBINNED:
            value += sum(values[axis + base] * inverse[axis] for axis in AXES)
        if not math.isfinite(value):
            raise BinError(f"{where}: {base.upper()} collapses to {value}")
        out[base] = value
    return out


# runs

def read(flavour_name, geometries, build=None):
    """The readouts of one bins deck and the CPU seconds of its ngspice run."""
    kit.flavour(flavour_name)
    geometries = [tuple(g) for g in geometries]
    if not geometries:
        raise BinError(f"{flavour_name}: no geometry to read the kit's bins at")
    inner = inner_device(flavour_name)
    text = deck_text(flavour_name, geometries, inner)
    name = f"{flavour_name} bins"
    decks.check_geometry(text, {("", f"x{index}"): g for index, g in enumerate(geometries)}, name)

    folder = pool.run_folder("bins", build)
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    returncode, stdout, stderr, seconds = pool._ngspice(folder)
    log = stdout + stderr
    (folder / "ngspice.log").write_text(log)
    where = f"{name} ({deck_path})"
    if returncode != 0:
        raise pool.SimulationError(where, f"ngspice exited with {returncode}: {pool._first_failure(log)}")
    failure = pool._FAILURE.search(log)
    if failure:
        raise pool.SimulationError(where, f"ngspice printed: {pool._line_of(log, failure.start())}")

    readouts = parse(stdout, flavour_name, geometries, inner)
    # the folder stays behind a failure, for its deck and log
    shutil.rmtree(folder, ignore_errors=True)
    return readouts, seconds


def collapsed(flavour_name, geometries, build=None):
    """{geometry: {base parameter: value}} of the kit's bins, for this check alone; no card or start reads it."""
    readouts, _ = read(flavour_name, geometries, build)
    return {geometry: collapse(r.values, r.l_m, r.w_m, f"{flavour_name} at {size_text(geometry)} um ({r.model})")
            for geometry, r in readouts.items()}


def outside(flavour_name, found, groups=cards.GROUPS):
    """A sentence for each parameter and geometry at which the kit's value lies outside the card's bounds."""
    flavour = kit.flavour(flavour_name)
    parameters = [cards.signed(p, flavour.polarity) for group in groups.values() for p in group]
    lines = []
    for geometry, values in found.items():
        for p in parameters:
            if p.name not in values:
                raise BinError(f"{flavour_name} at {size_text(geometry)} um: no kit value of {p.name.upper()}")
            value = values[p.name]
            if not math.isfinite(value):
                raise BinError(f"{flavour_name} at {size_text(geometry)} um: the kit's {p.name.upper()} is {value}")
            if p.low <= value <= p.high:
                continue
            side, bound = ("below", p.low) if value < p.low else ("above", p.high)
            lines.append(f"{p.name.upper()} of {flavour_name} at {size_text(geometry)} um is "
                         f"{_shown(value, bound)} in the kit, {side} the bounds {p.low:g} to {p.high:g}.")
    return lines


def _shown(value, bound):
    # a value just past its bound takes as many digits as it needs to read apart from it
    for digits in range(6, 18):
        text = f"{value:.{digits}g}"
        if text != f"{bound:.{digits}g}":
            return text
    return repr(value)
