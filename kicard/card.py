import math
import re
from dataclasses import dataclass
from pathlib import Path

INSTANCE_DEFAULTS = "l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd={0.14/w} nrs={0.14/w} sa=0 sb=0 sd=0"
INSTANCE_PASSED = ("l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")
INNER = "m0"
EPSILON_0 = 8.8541878128e-12


class FrozenParameterError(Exception):
    pass


class CardError(Exception):
    pass


@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    start: float
    log: bool = False

    def to_unit(self, value):
        if self.log:
            return (math.log10(value) - math.log10(self.low)) / (math.log10(self.high) - math.log10(self.low))
        return (value - self.low) / (self.high - self.low)

    def from_unit(self, unit):
        if self.log:
            return 10 ** (math.log10(self.low) + unit * (math.log10(self.high) - math.log10(self.low)))
        return self.low + unit * (self.high - self.low)


# base parameter groups, bounds and starting values; pmos values of vth0 take the opposite sign. The size terms
# of each flavour's committed form join the short and temp groups.
# rsh runs on a log scale from 1 ohm per square, because a sheet resistance of a few nano-ohms per square makes
# ngspice return exactly zero subthreshold current.
GROUPS = {
    "oxide": (Parameter("toxe", 2e-9, 8e-9, 4e-9),),
    "vth": (Parameter("vth0", 0.1, 1.3, 0.5), Parameter("k1", 0.05, 1.5, 0.5),
            Parameter("k2", -0.3, 0.3, 0.0), Parameter("dvtp0", 0.0, 1e-7, 0.0)),
    "swing": (Parameter("nfactor", 0.1, 5.0, 2.5), Parameter("voff", -0.4, 0.1, -0.15),
              Parameter("minv", -2.0, 2.0, 0.0)),
    "mobility": (Parameter("u0", 0.001, 0.12, 0.03), Parameter("ua", -5e-9, 5e-9, 1e-9),
                 Parameter("ub", -2e-18, 8e-18, 1e-19), Parameter("uc", -5e-10, 5e-10, -0.0465e-9)),
    "short": (Parameter("lint", -4e-8, 4e-8, 0.0), Parameter("wint", -4e-8, 8e-8, 0.0),
              Parameter("dvt0", 0.0, 60.0, 2.2), Parameter("dvt1", 0.05, 2.0, 0.53),
              Parameter("dvt2", -0.5, 0.2, -0.032), Parameter("lpe0", -6e-8, 5e-7, 1.74e-7),
              Parameter("lpeb", -5e-7, 5e-7, 0.0), Parameter("eta0", 0.0, 1.0, 0.08),
              Parameter("dsub", 0.05, 2.0, 0.56), Parameter("vsat", 3e4, 3e5, 8e4),
              Parameter("rdsw", 0.0, 5000.0, 200.0), Parameter("pclm", 0.01, 5.0, 1.3),
              Parameter("etab", -0.5, 0.1, -0.07), Parameter("k3b", -40.0, 40.0, 0.0),
              Parameter("cdsc", 0.0, 0.02, 2.4e-4), Parameter("cdscb", -0.02, 0.02, 0.0),
              Parameter("cdscd", -0.02, 0.02, 0.0), Parameter("dvt0w", -10.0, 10.0, 0.0),
              Parameter("dvt1w", 1e5, 1e7, 5.3e6, log=True), Parameter("dvt2w", -0.5, 0.5, -0.032),
              Parameter("a0", 0.0, 5.0, 1.0), Parameter("ags", 0.0, 2.0, 0.0),
              Parameter("keta", -0.5, 0.1, -0.047), Parameter("pdiblc2", 0.0, 0.05, 0.0086),
              Parameter("voffl", -5e-8, 5e-8, 0.0), Parameter("k3", -100.0, 100.0, 0.0),
              Parameter("w0", 0.0, 5e-6, 2.5e-6), Parameter("rsh", 1.0, 3000.0, 10.0, log=True),
              Parameter("wr", 0.5, 2.5, 1.0), Parameter("prwg", 0.0, 5.0, 1.0)),
    "dits": (Parameter("pdits", 0.0, 10.0, 0.01), Parameter("pditsd", 0.0, 2.0, 0.0),
             Parameter("pditsl", 0.0, 1e7, 0.0)),
    "cv": (Parameter("dtox", -1e-9, 1e-9, 0.0), Parameter("ngate", 1e19, 1e24, 1e24, log=True)),
    "overlap": (Parameter("cgso", 0.0, 1e-9, 2e-10), Parameter("cf", 0.0, 5e-10, 1e-10),
                Parameter("voffcv", -0.5, 0.5, 0.0), Parameter("noff", 0.1, 4.0, 1.0),
                Parameter("dlc", -4e-8, 4e-8, 0.0), Parameter("cgsl", 0.0, 1e-9, 0.0),
                Parameter("ckappas", 0.1, 2.0, 0.6), Parameter("dwc", -4e-8, 8e-8, 0.0),
                Parameter("acde", 0.1, 1.6, 1.0), Parameter("moin", 5.0, 25.0, 15.0)),
    "temp": (Parameter("kt1", -1.0, 0.2, -0.11), Parameter("kt2", -0.2, 0.2, 0.022),
             Parameter("ute", -3.0, 0.5, -1.5), Parameter("ua1", -5e-9, 5e-9, 1e-9),
             Parameter("ub1", -5e-18, 5e-18, -1e-18), Parameter("uc1", -5e-10, 5e-10, -0.056e-9),
             Parameter("at", 0.0, 2e5, 3.3e4), Parameter("kt1l", -5e-8, 5e-8, 0.0)),
}
STAGES = tuple(GROUPS)


def group_of(name):
    for stage, group in GROUPS.items():
        if any(p.name == name for p in group):
            return stage
    return None


def parameter(name):
    for group in GROUPS.values():
        for p in group:
            if p.name == name:
                return p
    raise CardError(f"'{name}' is in no parameter group")


def signed(p, polarity):
    """Bounds and start of a parameter for the polarity; only vth0 changes sign."""
    if p.name == "vth0" and polarity == "pmos":
        return Parameter(p.name, -p.high, -p.low, -p.start, p.log)
    return p


# BSIM4 4.5 defaults of the parameters that no stage fits, as ngspice takes them when they are not given.
# Defaults that BSIM4 computes from other parameters (vfb, gamma1, gamma2, vbx, xt, phin, toxm, toxp, dlc, dwc
# and the gate-edge junction terms) are written from the values they take.
DEFAULTS = {
    "mobmod": 0, "capmod": 2, "igcmod": 0, "igbmod": 0, "rdsmod": 0, "rbodymod": 0, "rgatemod": 0,
    "trnqsmod": 0, "acnqsmod": 0, "geomod": 0, "rgeomod": 0, "permod": 1, "diomod": 1, "tempmod": 0,
    "epsrox": 3.9, "xj": 1.5e-7, "ndep": 1.7e17, "nsd": 1e20, "toxref": 3e-9,
    "vbm": -3.0, "dvtp1": 0.0, "binunit": 1,
    "cit": 0.0, "ud": 1e14, "up": 0.0, "lp": 1e-8,
    "b0": 0.0, "b1": 0.0, "a1": 0.0, "a2": 1.0,
    "rdswmin": 0.0, "prwb": 0.0,
    "pdiblc1": 0.39, "pdiblcb": 0.0, "drout": 0.56, "pscbe1": 4.24e8, "pscbe2": 1e-5,
    "pvag": 0.0, "delta": 0.01, "fprout": 0.0, "lambda": 0.0, "vtl": 0.0,
    "alpha0": 0.0, "alpha1": 0.0, "beta0": 0.0, "agidl": 0.0,
    "cgbo": 0.0, "clc": 1e-7, "cle": 0.6, "vfbcv": -1.0, "xpart": 0.0,
    "tnom": 27.0, "prt": 0.0,
    "cjs": 5e-4, "mjs": 0.5, "pbs": 1.0, "cjsws": 5e-10, "mjsws": 0.33, "pbsws": 1.0,
    "jss": 1e-4, "jsws": 0.0, "jswgs": 0.0, "njs": 1.0, "xtis": 3.0, "tpb": 0.0, "tpbsw": 0.0, "tpbswg": 0.0,
    "tcj": 0.0, "tcjsw": 0.0, "tcjswg": 0.0,
}
POLARITY_DEFAULTS = {"nmos": {"eu": 1.67}, "pmos": {"eu": 1.0}}


# the drain-side overlap terms are the source side's, as in the kit's devices, because a gate sweep cannot tell the
# two apart while the cells feel the split
TIED = {"cgdo": "cgso", "cgdl": "cgsl", "ckappad": "ckappas"}


def derived(values):
    """Defaults that BSIM4 takes from other parameters, written out from those parameters."""
    return {"toxm": values["toxe"], "toxp": values["toxe"] - values["dtox"], "dlc": values["lint"],
            "dwc": values["wint"], "cjswgs": values["cjsws"], "mjswgs": values["mjsws"], "pbswgs": values["pbsws"]}


def starting_values(polarity):
    values = {}
    for group in GROUPS.values():
        for p in group:
            values[p.name] = signed(p, polarity).start
    values["u0"] = 0.067 if polarity == "nmos" else 0.025
    # dlc and dwc follow lint and wint until the overlap stage gives them values of their own
    for name in ("dlc", "dwc"):
        del values[name]
    return values


def model_name(flavour):
    return f"kicard__{flavour}__model"


def subckt_name(flavour):
    return f"kicard__{flavour}"


def _number(value):
    return f"{int(value)}" if isinstance(value, int) else f"{value:.10g}"


def card_values(polarity, fitted):
    """Every model parameter that a card writes: the defaults, the fitted values and the derived ones."""
    values = dict(DEFAULTS)
    values.update(POLARITY_DEFAULTS[polarity])
    values.update(fitted)
    for name, value in derived(values).items():
        values.setdefault(name, value)
    for drain, source in TIED.items():
        values[drain] = values[source]
    return values


def card_text(flavour, polarity, fitted, header=()):
    values = card_values(polarity, fitted)
    lines = [f"* {line}" for line in header]
    lines += [f".subckt {subckt_name(flavour)} d g s b mult=1",
              f".param {INSTANCE_DEFAULTS}",
              f"{INNER} d g s b {model_name(flavour)} " + " ".join(f"{n}={{{n}}}" for n in INSTANCE_PASSED),
              f".model {model_name(flavour)} {polarity}",
              "+ level=54 version=4.5"]
    names = sorted(values)
    for start in range(0, len(names), 4):
        lines.append("+ " + " ".join(f"{n}={_number(values[n])}" for n in names[start:start + 4]))
    lines.append(f".ends {subckt_name(flavour)}")
    return "\n".join(lines) + "\n"


_ASSIGN = re.compile(r"([a-z0-9_]+)\s*=\s*([^\s]+)", re.IGNORECASE)


def read_card(path):
    """Model parameters of a card file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"card {path} is missing")
    text = path.read_text()
    model = None
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".model"]:
            model = words[1]
            continue
        if model and line.startswith("+"):
            for name, value in _ASSIGN.findall(line):
                try:
                    values[name.lower()] = float(value)
                except ValueError:
                    raise CardError(f"{path}: '{name}={value}' is not a number") from None
        elif model and words[:1] == [".ends"]:
            break
    if model is None or "level" not in values:
        raise CardError(f"{path} holds no level-54 .model")
    if values["level"] != 54:
        raise CardError(f"{path}: level is {values['level']:g}, not 54")
    for drain, source in TIED.items():
        if (drain in values or source in values) and values.get(drain) != values.get(source):
            raise CardError(f"{path}: {drain.upper()} = {values.get(drain, 'not given')} differs from "
                            f"{source.upper()} = {values.get(source, 'not given')}, but a card ties the drain-side "
                            "overlap to the source side")
    return text, values
