from dataclasses import dataclass, field

import numpy as np

from . import measure

ID_BOUND = 0.05
DECADE_BOUND = 0.05
CGG_BOUND = 0.05
CGD_BOUND = 0.05
MARGIN_V = 0.1
FLOOR_PER_SQUARE = 10e-12
GIDL_SHARE = 0.10
CURRENT_CURVES = ("idvg_lin", "idvg_sat", "idvd")
ALL_CURVES = CURRENT_CURVES + ("cgg",)


def thresholds(data, geometries):
    """Kit threshold at 100 nA W/L for every point of every current curve, shaped like its id array."""
    count = len(geometries)
    vgs = data["idvg_lin_vgs_v"]
    out = {}
    for curve in ("idvg_lin", "idvg_sat"):
        ids = data[f"{curve}_id_a"]
        vth = np.empty((ids.shape[0], count))
        for body in range(ids.shape[0]):
            for index, (l_um, w_um) in enumerate(geometries):
                vth[body, index] = measure.threshold_cc(vgs, ids[body, :, index], measure.cc_level(w_um, l_um))
        out[curve] = np.broadcast_to(vth[:, None, :], ids.shape).copy()
    # an output sweep takes its threshold between the two drain biases of the transfer sweeps, linear in Vds
    body = list(data["idvg_lin_vbs_v"]).index(0.0)
    lin, sat = out["idvg_lin"][body, 0, :], out["idvg_sat"][body, 0, :]
    vds_lin, vds_sat = float(data["idvg_lin_vds_v"][0]), float(data["idvg_sat_vds_v"][0])
    share = np.clip((data["idvd_vds_v"] - vds_lin) / (vds_sat - vds_lin), 0.0, 1.0)
    vth_vds = lin[None, :] + share[:, None] * (sat - lin)[None, :]
    out["idvd"] = np.broadcast_to(vth_vds[None, :, :], data["idvd_id_a"].shape).copy()
    return out


def gate_voltage(data, curve):
    ids = data[f"{curve}_id_a"]
    if curve == "idvd":
        return np.broadcast_to(data["idvd_vgs_v"][:, None, None], ids.shape)
    return np.broadcast_to(data[f"{curve}_vgs_v"][None, :, None], ids.shape)


def regions(data, geometries, vth=None):
    """Masks of the strong-inversion, judged subthreshold and GIDL-dominated points of every current curve."""
    vth = vth or thresholds(data, geometries)
    squares = np.array([w / l for l, w in geometries])
    out = {}
    for curve in CURRENT_CURVES:
        ids = data[f"{curve}_id_a"]
        ibs = data[f"{curve}_ib_a"]
        vg = gate_voltage(data, curve)
        above = vg >= vth[curve] + MARGIN_V
        if curve == "idvd":
            above &= data["idvd_vds_v"][None, :, None] > 0
        below = vg <= vth[curve] - MARGIN_V
        floor = np.abs(ids) >= FLOOR_PER_SQUARE * squares[None, None, :]
        leaky = np.abs(ibs) >= GIDL_SHARE * np.abs(ids)
        out[curve] = {"above": above, "sub": below & floor & ~leaky, "gidl": below & floor & leaky}
    return out


@dataclass
class Mark:
    figure: str
    bound: float
    worst: float = 0.0
    where: str = ""
    points: int = 0

    @property
    def passed(self):
        return self.points > 0 and abs(self.worst) <= self.bound


@dataclass
class Marks:
    id: Mark = field(default_factory=lambda: Mark("Id error", ID_BOUND))
    decade: Mark = field(default_factory=lambda: Mark("log10(Id) error", DECADE_BOUND))
    cgg: Mark = field(default_factory=lambda: Mark("Cgg error", CGG_BOUND))
    cgd: Mark = field(default_factory=lambda: Mark("Cgd error", CGD_BOUND))
    gidl: list = field(default_factory=list)

    @property
    def passed(self):
        return all(m.passed for m in self.all())

    def all(self):
        return (self.id, self.decade, self.cgg, self.cgd)


def _where(data, curve, index, geometries, temp):
    outer, inner, geom = index
    l_um, w_um = geometries[geom]
    if curve in ("cgg", "cgd"):
        return (f"{curve} at {temp:g} C, L = {l_um:g}, W = {w_um:g} um, |Vds| = {data['cgg_vds_v'][outer]:g} V, "
                f"|Vgs| = {data['cgg_vgs_v'][inner]:g} V")
    if curve == "idvd":
        return (f"idvd at {temp:g} C, L = {l_um:g}, W = {w_um:g} um, |Vgs| = {data['idvd_vgs_v'][outer]:g} V, "
                f"|Vds| = {data['idvd_vds_v'][inner]:g} V")
    return (f"{curve} at {temp:g} C, L = {l_um:g}, W = {w_um:g} um, |Vbs| = {abs(data[f'{curve}_vbs_v'][outer]):g} V, "
            f"|Vgs| = {data[f'{curve}_vgs_v'][inner]:g} V")


def _fold(mark, errors, mask, data, curve, geometries, temp):
    if not mask.any():
        return
    masked = np.where(mask, errors, 0.0)
    value, index = measure.worst(masked)
    # with every judged error at zero the largest magnitude may sit on a point that was not judged
    if not mask[index]:
        index = tuple(int(i) for i in np.argwhere(mask)[0])
    mark.points += int(mask.sum())
    if abs(value) > abs(mark.worst) or not mark.where:
        mark.worst = value
        mark.where = _where(data, curve, index, geometries, temp)


def judge(kit, card, geometries, temp, marks=None, select=None, curves=ALL_CURVES):
    """Folds one temperature's card-against-kit errors into marks. select(curve, geometry index) limits the points."""
    marks = marks or Marks()
    for curve in curves:
        keys = ("cgg_cgg_f", "cgg_cgd_f") if curve == "cgg" else (f"{curve}_id_a",)
        for who, data in (("kit", kit), ("card", card)):
            for key in keys:
                if key not in data:
                    what = "Cgd" if key == "cgg_cgd_f" else curve
                    raise measure.MeasureError(f"the {who} has no {what} curve at {temp:g} C to judge; "
                                               "sweep it again")
    area = regions(kit, geometries)
    keep = _selection(kit, geometries, select)
    for curve in CURRENT_CURVES:
        if curve not in curves:
            continue
        kit_id, card_id = kit[f"{curve}_id_a"], card[f"{curve}_id_a"]
        if kit_id.shape != card_id.shape:
            raise measure.MeasureError(f"{curve}: card shape {card_id.shape} differs from kit {kit_id.shape}")
        chosen = keep[curve]
        with np.errstate(divide="ignore", invalid="ignore"):
            _fold(marks.id, measure.relative_error(card_id, kit_id), area[curve]["above"] & chosen,
                  kit, curve, geometries, temp)
            _fold(marks.decade, measure.decade_error(card_id, kit_id), area[curve]["sub"] & chosen,
                  kit, curve, geometries, temp)
        gidl = area[curve]["gidl"] & chosen
        if gidl.any():
            with np.errstate(divide="ignore", invalid="ignore"):
                errors = measure.decade_error(card_id, kit_id)
            value, index = measure.worst(np.where(gidl, errors, 0.0))
            marks.gidl.append({"temp": temp, "curve": curve, "points": int(gidl.sum()), "worst_decade": value,
                               "where": _where(kit, curve, index, geometries, temp)})
    if "cgg" in curves:
        for name, mark in (("cgg", marks.cgg), ("cgd", marks.cgd)):
            key = f"cgg_{name}_f"
            if kit[key].shape != card[key].shape:
                raise measure.MeasureError(f"{name}: card shape {card[key].shape} differs from kit {kit[key].shape}")
            with np.errstate(divide="ignore", invalid="ignore"):
                errors = measure.relative_error(card[key], kit[key])
            _fold(mark, errors, keep["cgg"], kit, name, geometries, temp)
    return marks


def by_geometry(kits, cards, geometries):
    """Marks of each geometry alone at each temperature; kits and cards map a temperature to the curves of all."""
    out = {}
    for temp in sorted(kits):
        if temp not in cards:
            raise measure.MeasureError(f"the card has no curves at {temp:g} C to judge")
        for index, geometry in enumerate(geometries):
            chosen = judge(kits[temp], cards[temp], geometries, temp, select=lambda curve, i, own=index: i == own)
            out.setdefault(geometry, {})[temp] = chosen
    return out


def _selection(kit, geometries, select):
    keep = {}
    for curve in CURRENT_CURVES + ("cgg",):
        key = f"{curve}_cgg_f" if curve == "cgg" else f"{curve}_id_a"
        shape = kit[key].shape
        mask = np.ones(shape, dtype=bool)
        if select is not None:
            for index in range(len(geometries)):
                mask[:, :, index] = select(curve, index)
        keep[curve] = mask
    return keep


@dataclass
class Cause:
    threshold_v: float
    threshold_where: str
    drive: float
    temp: float


def causes(kit, card, geometries, temp):
    """Per geometry, the worst card less kit threshold at 100 nA W/L over both drain biases and every body bias, and
    the Id error at full gate and drain drive with no body bias. A card threshold that cannot be measured leaves
    threshold_v at None and says where and why."""
    vgs = kit["idvg_lin_vgs_v"]
    body = list(kit["idvg_sat_vbs_v"]).index(0.0)
    out = {}
    for index, (l_um, w_um) in enumerate(geometries):
        level = measure.cc_level(w_um, l_um)
        found = []
        for curve in ("idvg_lin", "idvg_sat"):
            for who, data in (("kit", kit), ("card", card)):
                if f"{curve}_id_a" not in data:
                    raise measure.MeasureError(f"the {who} has no {curve} curve to take thresholds from")
            drain = abs(float(kit[f"{curve}_vds_v"][0]))
            for outer, vbs in enumerate(kit[f"{curve}_vbs_v"]):
                where = f"|Vds| = {drain:g} V, |Vbs| = {abs(float(vbs)):g} V"
                reference = measure.threshold_cc(vgs, kit[f"{curve}_id_a"][outer, :, index], level)
                try:
                    found.append((measure.threshold_cc(vgs, card[f"{curve}_id_a"][outer, :, index], level)
                                  - reference, where))
                except measure.MeasureError as error:
                    found.append((None, f"card threshold not measured at {where}: {error}"))
        unmeasured = [where for difference, where in found if difference is None]
        drive = float(measure.relative_error(card["idvg_sat_id_a"][body, -1, index],
                                             kit["idvg_sat_id_a"][body, -1, index]))
        if unmeasured:
            out[(l_um, w_um)] = Cause(None, unmeasured[0], drive, temp)
            continue
        value, (at,) = measure.worst([d for d, _ in found])
        out[(l_um, w_um)] = Cause(value, found[at][1], drive, temp)
    return out


@dataclass
class MidSupply:
    geometries: list
    temps: tuple
    kit_a: np.ndarray
    error: np.ndarray
    worst: float
    where: str


def mid_supply(kits, cards, geometries, temps):
    """Kit |Id| and the card's relative error at |Vgs| = |Vds| = 0.9 V and Vbs = 0, one row per geometry and one
    column per temperature, with the error of largest magnitude and where it lies."""
    count = len(geometries)
    kit_a = np.empty((count, len(temps)))
    error = np.empty((count, len(temps)))
    for column, temp in enumerate(temps):
        found = {}
        for who, data in (("kit", kits), ("card", cards)):
            if temp not in data:
                raise measure.MeasureError(f"the {who} has no curves at {temp:g} C for the mid-supply current")
            if "mid_id_a" not in data[temp]:
                raise measure.MeasureError(f"the {who} has no mid curve at {temp:g} C")
            found[who] = np.asarray(data[temp]["mid_id_a"], dtype=float)
            if found[who].shape != (1, 1, count):
                raise measure.MeasureError(f"the {who}'s mid curve at {temp:g} C has the shape {found[who].shape}, "
                                           f"where {count} geometries give (1, 1, {count})")
        kit_a[:, column] = np.abs(found["kit"][0, 0])
        with np.errstate(divide="ignore", invalid="ignore"):
            error[:, column] = measure.relative_error(found["card"][0, 0], found["kit"][0, 0])
    value, (row, column) = measure.worst(error)
    l_um, w_um = geometries[row]
    return MidSupply(list(geometries), tuple(temps), kit_a, error, value,
                     f"L = {l_um:g}, W = {w_um:g} um, {temps[column]:g} C")
