import hashlib
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Flavour:
    name: str
    device: str
    polarity: str
    lmin_um: float
    wmin_um: float

    @property
    def sign(self):
        return 1.0 if self.polarity == "nmos" else -1.0


FLAVOURS = {
    f.name: f
    for f in (
        Flavour("nfet_01v8", "sky130_fd_pr__nfet_01v8", "nmos", 0.15, 0.42),
        Flavour("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "nmos", 0.15, 0.42),
        Flavour("pfet_01v8", "sky130_fd_pr__pfet_01v8", "pmos", 0.15, 0.42),
        Flavour("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", "pmos", 0.15, 0.42),
    )
}

FIRST_CELLS = ("a21oi_1", "mux2i_1", "fa_1", "ebufn_2", "nor3_2", "inv_8", "nand2_1", "buf_1")
LIBRARY_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped: str | None


CORNERS = {
    c.name: c
    for c in (
        Corner("cold_n40", "tt", 1.8, -40.0, None),
        Corner("typ25", "tt", 1.8, 25.0, "tt_025C_1v80"),
        Corner("hot100", "tt", 1.8, 100.0, "tt_100C_1v80"),
        Corner("hot125", "tt", 1.8, 125.0, None),
    )
}


def flavour(name):
    try:
        return FLAVOURS[name]
    except KeyError:
        raise KitError(f"unknown flavour '{name}'; known: {', '.join(FLAVOURS)}") from None


def flavour_of_device(device):
    for f in FLAVOURS.values():
        if f.device == device:
            return f
    raise KitError(f"device model '{device}' is no flavour that kicard knows")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner '{name}'; known: {', '.join(CORNERS)}") from None


def root():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk_root / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"kit folder {path} is missing (set PDK_ROOT and PDK)")
    return path


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def model_library():
    return _existing(root() / "libs.tech/combined/sky130.lib.spice")


def cell_netlist():
    return _existing(root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def shipped_liberty(table):
    return _existing(root() / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{table}.lib")


def full_cell_name(name):
    return name if name.startswith(LIBRARY_PREFIX) else LIBRARY_PREFIX + name


def short_cell_name(name):
    return name[len(LIBRARY_PREFIX):] if name.startswith(LIBRARY_PREFIX) else name


# model library and its includes

_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
FET_MODELS = "models_fet.spice"


def _section_lines(lib_path, section):
    inside = False
    out = []
    for line in lib_path.read_text().splitlines():
        word = line.strip().lower().split()
        if word[:2] == [".lib", section]:
            inside = True
            continue
        if inside and word[:1] == [".endl"]:
            return out
        if inside:
            out.append(line)
    if not inside:
        raise KitError(f"section '{section}' is missing from {lib_path}")
    raise KitError(f"section '{section}' of {lib_path} has no .endl")


def _section_includes(lib_path, section):
    names = [match.group(1) for line in _section_lines(lib_path, section) if (match := _INCLUDE.match(line))]
    return [lib_path.parent / n for n in names]


def _model_part(lib_path, section):
    """The section's parameters and its includes up to and including the FET models, with absolute paths.

    Loading a whole section takes about 7 s of one core, nearly all of it in the model and corner files
    that follow the FET models. The flavours' subcircuits read nothing that those files define, so a
    deck loads the part before them alone."""
    kept, files = [], []
    for line in _section_lines(lib_path, section):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = _INCLUDE.match(line)
        if match:
            path = (lib_path.parent / match.group(1)).resolve()
            kept.append(f".include {path}")
            files.append(path)
            if path.name == FET_MODELS:
                return kept, files
        elif stripped.lower().startswith(".param ") and not files:
            kept.append(stripped)
        else:
            raise KitError(f"{lib_path}: section '{section}' holds '{stripped}' among its parameters and includes")
    raise KitError(f"{lib_path}: section '{section}' includes no {FET_MODELS}")


def _includes_of(path, seen):
    if path in seen:
        return
    seen.append(path)
    for line in _existing(path).read_text(errors="replace").splitlines():
        match = _INCLUDE.match(line)
        if match:
            _includes_of((path.parent / match.group(1)).resolve(), seen)


def _section_files(lib_path, section):
    files = [lib_path]
    for included in _section_includes(lib_path, section):
        _includes_of(included.resolve(), files)
    return files


def _model_files(lib_path, section):
    files = [lib_path]
    for included in _model_part(lib_path, section)[1]:
        _includes_of(included, files)
    return files


@lru_cache(maxsize=None)
def _hash_lines(lib_path, section, stamp):
    files = _model_files(lib_path, section)
    base = root()
    out = []
    for path in files:
        digest = hashlib.sha256(_existing(path).read_bytes()).hexdigest()
        try:
            shown = path.relative_to(base)
        except ValueError:
            shown = path
        out.append(f"* kit sha256 {digest} {shown}")
    return "\n".join(out)


def model_hash_lines(section="tt"):
    lib_path = model_library().resolve()
    return _hash_lines(lib_path, section, lib_path.stat().st_mtime_ns)


def model_include(section="tt"):
    """The section up to its FET models, which every device and cell deck includes."""
    lib_path = model_library().resolve()
    return "\n".join([f"* section {section} of {lib_path} up to its FET models"] + _model_part(lib_path, section)[0])


def section_include(section="tt"):
    """The whole section, for the hand-written decks that check the part against it."""
    return f".lib {model_library()} {section}"


def netlist_hash_line():
    path = cell_netlist()
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    return f"* kit sha256 {digest} {path.relative_to(root())}"


# cell netlists

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w_um: float
    l_um: float
    extra: tuple = ()


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple

    @property
    def short(self):
        return short_cell_name(self.name)

    @property
    def signal_ports(self):
        return tuple(p for p in self.ports if p not in SUPPLY_PINS)


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise KitError(f"cannot read '{text}' as a number")
    value = float(match.group(1))
    if match.group(2):
        value *= _SI[match.group(2)]
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return lines


@lru_cache(maxsize=None)
def _netlist_cells(path, stamp):
    cells = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1], tuple(words[2:]), [])
        elif head == ".ends":
            if current:
                cells[current[0]] = current
            current = None
        elif current is not None:
            current[2].append(words)
    return cells


def device(cell, words):
    if not words[0].lower().startswith("x") or len(words) < 6:
        raise KitError(f"instance {words[0]} of {cell} is not a four-terminal device")
    params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
    if "w" not in params or "l" not in params:
        raise KitError(f"device {words[0]} of {cell} has no w or l")
    # the kit writes w=650000u, which .option scale=1.0u turns into 0.65 um
    w_um = spice_number(params.pop("w"))
    l_um = spice_number(params.pop("l"))
    return Device(words[0], words[1], words[2], words[3], words[4], words[5],
                  round(w_um, 6), round(l_um, 6), tuple(sorted(params.items())))


def read_cell(name):
    path = cell_netlist()
    cells = _netlist_cells(str(path), path.stat().st_mtime_ns)
    full = full_cell_name(name)
    if full not in cells:
        raise KitError(f"cell '{name}' is not in {path}")
    _, ports, instances = cells[full]
    return Cell(full, ports, tuple(device(full, words) for words in instances))


def cell_geometries(flavour_name, cells=FIRST_CELLS):
    """(L, W) pairs in um at which the named cells use the flavour."""
    device = flavour(flavour_name).device
    found = set()
    for cell in cells:
        for d in read_cell(cell).devices:
            if d.model == device:
                found.add((d.l_um, d.w_um))
    return sorted(found)


def cell_flavours(cells=FIRST_CELLS):
    names = set()
    for cell in cells:
        for d in read_cell(cell).devices:
            names.add(flavour_of_device(d.model).name)
    return sorted(names)


# model bins

BIN_BOUNDS = ("lmin", "lmax", "wmin", "wmax")

# ngspice takes a size within 1 nm of either edge of a bin, so a bin is closed at both ends and
# neighbours share their edges. Compare in metres, as ngspice does after .option scale, so that a
# size exactly 1 nm off an edge rounds the same way.
BIN_TOLERANCE_M = 1e-9

_BOUND = re.compile(r"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*([^\s()]+)", re.IGNORECASE)


@lru_cache(maxsize=2)
def _library_blocks(lib_path, section, stamp):
    subckts = {}
    top = []
    for path in _section_files(lib_path, section):
        body = None
        for line in logical_lines(_existing(path).read_text(errors="replace")):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt" and len(words) > 1:
                body = []
                subckts.setdefault(words[1].lower(), (path, body))
            elif head == ".ends":
                body = None
            elif body is not None:
                body.append(line)
            else:
                top.append((path, line))
    return subckts, top


def _bin_of(flavour_name, path, name, line):
    bounds = {}
    for match in _BOUND.finditer(line):
        bounds[match.group(1).lower()] = match.group(2)
    values = []
    for bound in BIN_BOUNDS:
        if bound not in bounds:
            raise KitError(f"bin {name} of flavour {flavour_name} in {path} has no {bound}")
        try:
            values.append(spice_number(bounds[bound]))
        except KitError:
            raise KitError(f"bin {name} of flavour {flavour_name} in {path} has {bound} = {bounds[bound]}, "
                           "which is no number") from None
    return tuple(values)


@lru_cache(maxsize=None)
def _bins_in_metres(flavour_name, lib_path, section, stamp):
    return tuple(_bin_of(flavour_name, path, name, line)
                 for path, name, line in _bin_models(flavour_name, lib_path, section, stamp))


@lru_cache(maxsize=None)
def _bin_models(flavour_name, lib_path, section, stamp):
    device = flavour(flavour_name).device
    subckts, top = _library_blocks(lib_path, section, stamp)
    if device.lower() not in subckts:
        raise KitError(f"flavour {flavour_name} has no subckt {device} in section {section} of {lib_path}")
    path, body = subckts[device.lower()]

    instances = [line.split() for line in body if line.split()[0].lower().startswith("m")]
    if not instances or len(instances[0]) < 6:
        raise KitError(f"subckt {device} of flavour {flavour_name} in {path} has no model line")
    model = instances[0][5]

    # local models first, then those at the top level of any file
    pattern = re.compile(re.escape(model) + r"\.\d+", re.IGNORECASE)
    bins = _bins_named(pattern, [(path, line) for line in body])
    if not bins:
        bins = _bins_named(pattern, top)
    if not bins:
        raise KitError(f"flavour {flavour_name} has no bins of model {model} in {path}")
    return tuple(bins)


def _bins_named(pattern, lines):
    bins = []
    for path, line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 1 and pattern.fullmatch(words[1]):
            bins.append((path, words[1], line))
    return bins


def _library_bins(flavour_name, library, section="tt"):
    lib_path = _existing(Path(library) if library else model_library()).resolve()
    return _bins_in_metres(flavour_name, lib_path, section, lib_path.stat().st_mtime_ns)


def model_bins(flavour_name, library=None):
    """(lmin, lmax, wmin, wmax) in um of every bin of the flavour's model, in library order."""
    return tuple(tuple(round(value * 1e6, 6) for value in found)
                 for found in _library_bins(flavour_name, library))


_ASSIGNMENT = re.compile(r"(?<![\w.])([a-z_][\w]*)\s*=", re.IGNORECASE)


def bin_parameters(flavour_name, geometries, library=None):
    """The bins that hold the geometries, in library order, with the count of parameters that each .model gives
    beside its size bounds, level and version."""
    lib_path = _existing(Path(library) if library else model_library()).resolve()
    models = _bin_models(flavour_name, lib_path, "tt", lib_path.stat().st_mtime_ns)
    bounds = _bins_in_metres(flavour_name, lib_path, "tt", lib_path.stat().st_mtime_ns)
    out = {}
    for l_um, w_um in geometries:
        held = [index for index, (lmin, lmax, wmin, wmax) in enumerate(bounds)
                if _inside(l_um * 1e-6, lmin, lmax) and _inside(w_um * 1e-6, wmin, wmax)]
        if not held:
            raise KitError(f"no bin of {flavour_name} holds L = {l_um:g}, W = {w_um:g} um")
        _, name, line = models[held[0]]
        names = {n.lower() for n in _ASSIGNMENT.findall(line)} - set(BIN_BOUNDS) - {"level", "version"}
        out[name] = len(names)
    return out


def _inside(value, low, high):
    return abs(value - low) < BIN_TOLERANCE_M or abs(value - high) < BIN_TOLERANCE_M or low < value < high


def has_model(flavour_name, l_um, w_um, library=None):
    """Whether ngspice finds a bin for a single-finger device of that size, given in um under .option scale=1.0u."""
    l_m, w_m = l_um * 1e-6, w_um * 1e-6
    return any(_inside(l_m, lmin, lmax) and _inside(w_m, wmin, wmax)
               for lmin, lmax, wmin, wmax in _library_bins(flavour_name, library))
