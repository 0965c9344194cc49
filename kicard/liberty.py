import argparse
import hashlib
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit


class LibertyError(Exception):
    pass


class HeaderError(LibertyError):
    pass


# shipped header

_TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
_CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
_THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Header:
    source: str
    time_unit: str
    time_scale: float
    cap_unit: str
    cap_scale: float
    default_max_transition: float
    slew_derate: float
    thresholds: dict = field(hash=False)

    def pct(self, name):
        return self.thresholds[name]

    @property
    def max_transition_s(self):
        return self.default_max_transition * self.time_scale

    def ramp(self, slew_s, edge):
        """Full 0-100% ramp whose lower-to-upper threshold time is the index slew times the derate."""
        span = self.pct(f"slew_upper_threshold_pct_{edge}") - self.pct(f"slew_lower_threshold_pct_{edge}")
        return slew_s * self.slew_derate / (span / 100.0)


def _header_text(path):
    text = Path(path).read_text(errors="replace")
    cut = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    return text[:cut.start()] if cut else text


def _one_attribute(text, name, path):
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*[:(]", line)]
    if not lines:
        raise HeaderError(f"{path}: the header has no {name}")
    if len(lines) > 1:
        raise HeaderError(f"{path}: the header states {name} {len(lines)} times")
    return lines[0].strip()


def _number_attribute(text, name, path):
    line = _one_attribute(text, name, path)
    match = re.fullmatch(rf"{name}\s*:\s*({_NUMBER})\s*;", line)
    if not match:
        raise HeaderError(f"{path}: cannot read {name} from {line!r}")
    return float(match.group(1))


def read_header(path):
    """Thresholds, derate, units and default_max_transition of a Liberty header."""
    text = _header_text(path)
    thresholds = {}
    for name in _THRESHOLDS:
        value = _number_attribute(text, name, path)
        if not 0.0 < value < 100.0:
            raise HeaderError(f"{path}: {name} of {value} is no percentage of the swing")
        thresholds[name] = value
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise HeaderError(f"{path}: slew thresholds for {edge} are not lower below upper")
    derate = _number_attribute(text, "slew_derate_from_library", path)
    if derate <= 0:
        raise HeaderError(f"{path}: slew_derate_from_library of {derate} is not positive")
    max_transition = _number_attribute(text, "default_max_transition", path)
    if max_transition <= 0:
        raise HeaderError(f"{path}: default_max_transition of {max_transition} is not positive")

    line = _one_attribute(text, "time_unit", path)
    match = re.fullmatch(r'time_unit\s*:\s*"?(\w+)"?\s*;', line)
    if not match or match.group(1).lower() not in _TIME_UNITS:
        raise HeaderError(f"{path}: cannot read time_unit from {line!r}")
    time_unit = match.group(1)

    line = _one_attribute(text, "capacitive_load_unit", path)
    match = re.fullmatch(rf'capacitive_load_unit\s*\(\s*({_NUMBER})\s*,\s*"?(\w+)"?\s*\)\s*;?', line)
    if not match or match.group(2).lower() not in _CAP_UNITS:
        raise HeaderError(f"{path}: cannot read capacitive_load_unit from {line!r}")
    cap_count = float(match.group(1))
    cap_unit = match.group(2).lower()

    return Header(str(path), time_unit, _TIME_UNITS[time_unit.lower()], cap_unit,
                  cap_count * _CAP_UNITS[cap_unit], max_transition, derate, thresholds)


def corner_header(corner):
    """The header of the corner's shipped table, or of typ25's where the kit ships none."""
    table = corner.shipped or kit.corner("typ25").shipped
    return read_header(kit.shipped_liberty(table))


# library text

@dataclass
class TimingGroup:
    related_pin: str
    sense: str
    tables: dict
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float
    timing: list


@dataclass
class CellView:
    name: str
    area: float
    inputs: list
    outputs: list


_PG_PINS = (
    ("VGND", "primary_ground", 0.0, "related_bias_pin", "VNB"),
    ("VNB", "pwell", 0.0, "physical_connection", "device_layer"),
    ("VPB", "nwell", None, "physical_connection", "device_layer"),
    ("VPWR", "primary_power", None, "related_bias_pin", "VPB"),
)
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _number(value):
    text = f"{value:.7g}"
    return "0" if text in ("-0", "0") else text


def _index(values):
    return ", ".join(_number(v) for v in values)


def template_name(slews, loads):
    digest = hashlib.sha256((_index(slews) + "|" + _index(loads)).encode()).hexdigest()[:8]
    return f"kicard_delay_{len(slews)}x{len(loads)}_{digest}"


def _template(slews, loads):
    return (f'  lu_table_template ("{template_name(slews, loads)}") {{\n'
            f'    variable_1 : "input_net_transition";\n'
            f'    variable_2 : "total_output_net_capacitance";\n'
            f'    index_1 ("{_index(slews)}");\n'
            f'    index_2 ("{_index(loads)}");\n'
            f'  }}\n')


def _table(kind, table, header):
    slews = table.slews / header.time_scale
    loads = table.loads / header.cap_scale
    values = table.values / header.time_scale
    rows = ', \\\n'.join(f'          "{_index(row)}"' for row in values)
    return (f'        {kind} ("{template_name(slews, loads)}") {{\n'
            f'          index_1 ("{_index(slews)}");\n'
            f'          index_2 ("{_index(loads)}");\n'
            f'          values ( \\\n{rows});\n'
            f'        }}\n')


def _pg_pins():
    out = []
    for name, kind, _, key, value in _PG_PINS:
        out.append(f'    pg_pin ("{name}") {{\n'
                   f'      pg_type : "{kind}";\n'
                   f'      voltage_name : "{name}";\n'
                   f'      {key} : "{value}";\n'
                   f'    }}\n')
    return "".join(out)


def _cell(view, header):
    out = [f'  cell ("{view.name}") {{\n', f"    area : {_number(view.area)};\n", _pg_pins()]
    for pin in view.inputs:
        rise = pin.rise_capacitance / header.cap_scale
        fall = pin.fall_capacitance / header.cap_scale
        out.append(f'    pin ("{pin.name}") {{\n'
                   f'      direction : "input";\n'
                   f'      related_power_pin : "VPWR";\n'
                   f'      related_ground_pin : "VGND";\n'
                   f'      capacitance : {_number(0.5 * (rise + fall))};\n'
                   f'      rise_capacitance : {_number(rise)};\n'
                   f'      fall_capacitance : {_number(fall)};\n'
                   f'    }}\n')
    for pin in view.outputs:
        out.append(f'    pin ("{pin.name}") {{\n'
                   f'      direction : "output";\n'
                   f'      related_power_pin : "VPWR";\n'
                   f'      related_ground_pin : "VGND";\n'
                   f'      function : "{pin.function}";\n'
                   f'      max_capacitance : {_number(pin.max_capacitance / header.cap_scale)};\n')
        for group in pin.timing:
            out.append('      timing () {\n'
                       f'        related_pin : "{group.related_pin}";\n'
                       f'        timing_sense : "{group.sense}";\n'
                       '        timing_type : "combinational";\n')
            if group.when:
                out.append(f'        when : "{group.when}";\n'
                           f'        sdf_cond : "{group.sdf_cond}";\n')
            for kind in TABLE_NAMES:
                out.append(_table(kind, group.tables[kind], header))
            out.append("      }\n")
        out.append("    }\n")
    out.append("  }\n")
    return "".join(out)


def operating_conditions_name(corner):
    return corner.name


def library_name(model_set, corner):
    return f"{model_set}_sc_hd__{corner.name}"


def library_text(name, corner, header, cells):
    """A whole Liberty library in the header's time and capacitance units."""
    if corner.process != "tt":
        raise LibertyError(f"no Liberty process figure is set for the '{corner.process}' section")
    conditions = operating_conditions_name(corner)
    out = [f'library ("{name}") {{\n',
           '  technology ("cmos");\n',
           '  delay_model : "table_lookup";\n',
           f'  time_unit : "{header.time_unit}";\n',
           '  voltage_unit : "1V";\n',
           '  current_unit : "1mA";\n',
           '  leakage_power_unit : "1nW";\n',
           '  pulling_resistance_unit : "1kohm";\n',
           f'  capacitive_load_unit (1, "{header.cap_unit}");\n',
           f"  default_max_transition : {_number(header.default_max_transition)};\n",
           '  default_inout_pin_cap : 0;\n',
           '  default_input_pin_cap : 0;\n',
           '  default_output_pin_cap : 0;\n',
           '  default_fanout_load : 1;\n',
           '  default_cell_leakage_power : 0;\n',
           '  default_leakage_power_density : 0;\n']
    for key in sorted(header.thresholds):
        out.append(f"  {key} : {_number(header.thresholds[key])};\n")
    out.append(f"  slew_derate_from_library : {_number(header.slew_derate)};\n")
    out.append(f"  nom_process : 1;\n  nom_voltage : {_number(corner.vdd)};\n"
               f"  nom_temperature : {_number(corner.temp)};\n")
    out.append(f'  operating_conditions ("{conditions}") {{\n'
               f"    process : 1;\n"
               f"    voltage : {_number(corner.vdd)};\n"
               f"    temperature : {_number(corner.temp)};\n"
               f'    tree_type : "balanced_tree";\n'
               f"  }}\n"
               f'  default_operating_conditions : "{conditions}";\n')
    for pin, _, level, _, _ in _PG_PINS:
        out.append(f'  voltage_map ("{pin}", {_number(corner.vdd if level is None else level)});\n')
    grids = {}
    for view in cells:
        for pin in view.outputs:
            for group in pin.timing:
                for table in group.tables.values():
                    slews = table.slews / header.time_scale
                    loads = table.loads / header.cap_scale
                    grids[template_name(slews, loads)] = (slews, loads)
    for key in sorted(grids):
        out.append(_template(*grids[key]))
    for view in sorted(cells, key=lambda v: v.name):
        out.append(_cell(view, header))
    out.append("}\n")
    return "".join(out)


def write_library(path, name, corner, header, cells):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(library_text(name, corner, header, cells))
    partial.replace(path)
    return path


# merge

@dataclass
class Statement:
    head: str
    text: str
    group: bool

    @property
    def kind(self):
        return re.match(r"\s*([A-Za-z_][\w.]*)", self.head).group(1)

    @property
    def argument(self):
        match = re.search(r"\(\s*\"?([^\")]*)\"?\s*\)", self.head)
        return match.group(1).strip() if match else ""


def _skip_quoted(text, index):
    end = index + 1
    while end < len(text):
        if text[end] == "\\":
            end += 2
            continue
        if text[end] == '"':
            return end + 1
        end += 1
    raise LibertyError("a quoted string is not closed")


def parse_library(text, where="library"):
    """The library's name and its top-level statements, each kept as written."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    match = re.match(r'\s*library\s*\(\s*"?([^")\s]+)"?\s*\)\s*{', text)
    if not match:
        raise LibertyError(f"{where}: does not begin with a library group")
    name = match.group(1)
    statements = []
    index = match.end()
    start = index
    depth = 0
    head = None
    while index < len(text):
        char = text[index]
        if char == '"':
            index = _skip_quoted(text, index)
            continue
        if char == "{":
            if depth == 0:
                head = text[start:index].strip()
            depth += 1
        elif char == "}":
            if depth == 0:
                if text[start:index].strip():
                    raise LibertyError(f"{where}: text before the library's end is no statement")
                if text[index + 1:].strip():
                    raise LibertyError(f"{where}: text follows the library group")
                return name, statements
            depth -= 1
            if depth == 0:
                statements.append(Statement(head, text[start:index + 1].strip(), True))
                start = index + 1
        elif char == ";" and depth == 0:
            body = text[start:index + 1].strip()
            statements.append(Statement(body, body, False))
            start = index + 1
        index += 1
    raise LibertyError(f"{where}: the library group is not closed")


def _normalise(text):
    return re.sub(r"\s+", " ", text).strip()


def merge(paths):
    """One library from whole per-cell libraries that share their header."""
    if not paths:
        raise LibertyError("merge needs at least one library")
    name = None
    header = []
    header_keys = None
    templates = {}
    cells = {}
    for path in paths:
        this_name, statements = parse_library(Path(path).read_text(), str(path))
        if name is None:
            name = this_name
        elif this_name != name:
            raise LibertyError(f"{path}: library {this_name} cannot merge into {name}")
        own = []
        for statement in statements:
            kind = statement.kind
            if kind == "cell":
                cell = statement.argument
                if cell in cells:
                    raise LibertyError(f"{path}: cell {cell} is also in {cells[cell][0]}")
                cells[cell] = (path, statement.text)
            elif kind == "lu_table_template":
                template = statement.argument
                if template in templates and _normalise(templates[template]) != _normalise(statement.text):
                    raise LibertyError(f"{path}: template {template} differs from an earlier file's")
                templates[template] = statement.text
            else:
                own.append(statement)
        keys = [(_normalise(s.head), _normalise(s.text)) for s in own]
        # an empty first header is still the reference, so a later file cannot bring in one of its own
        if header_keys is None:
            header = own
            header_keys = keys
        elif keys != header_keys:
            first = next((a for a, b in zip(header_keys, keys) if a != b), None)
            shown = first[0] if first else "the number of header statements"
            raise LibertyError(f"{path}: header differs from {paths[0]} at {shown}")
    out = [f'library ("{name}") {{\n']
    out += [f"  {s.text}\n" for s in header]
    out += [f"  {templates[key]}\n" for key in sorted(templates)]
    out += [f"  {cells[key][1]}\n" for key in sorted(cells)]
    out.append("}\n")
    return "".join(out)


def write_merged(out, paths):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".partial")
    partial.write_text(merge([str(p) for p in paths]))
    partial.replace(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kicard.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    merging = commands.add_parser("merge", help="merge per-cell libraries into one library")
    merging.add_argument("out")
    merging.add_argument("inputs", nargs="+")
    args = parser.parse_args(argv)
    try:
        out = write_merged(args.out, args.inputs)
    except (LibertyError, OSError) as error:
        print(f"kicard.liberty: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {len(args.inputs)} libraries merged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
