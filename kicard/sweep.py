import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck as decks
from . import form, kit, measure, pool, reach, validate
from .report import SCOPE

FIT_TEMPS = (-40.0, 27.0, 125.0)
CHECK_TEMPS = (0.0, 100.0)
LARGE = (10.0, 10.0)
DITS_WIDTH_UM = 1.0
BODY = (0.0, -0.6, -1.2, -1.8)
VDS_LIN = 0.05
VDD = 1.8
MID = VDD / 2


# the L array and the W array of the length and width terms, and the geometries of the scaling score between them
LENGTH_ARRAY_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 10.0)
LENGTH_ARRAY_WIDTH_UM = 5.0
WIDTH_ARRAY_UM = (0.42, 0.55, 0.65, 0.84, 1.0, 1.5, 3.0, 7.0)
SCORE_LENGTHS_UM = (0.165, 0.21, 0.3, 0.42, 0.7, 1.4, 2.8, 6.3)
SCORE_WIDTHS_UM = (0.48, 0.6, 0.74, 0.92, 1.2, 2.1, 4.6)
JUDGED = ("cells", "dits", "large")


class PlanError(Exception):
    pass


@dataclass(frozen=True)
class Curve:
    name: str
    kind: str
    drain: tuple
    gate: tuple
    body: tuple

    @property
    def outer(self):
        return self.body if self.kind == "idvg" else self.gate if self.kind == "idvd" else self.drain

    @property
    def inner(self):
        return self.drain if self.kind == "idvd" else self.gate


def _steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + i * step, 6) for i in range(count))


# fit steps and their midpoints
GRIDS = {
    "fit": {
        "idvg_lin": Curve("idvg_lin", "idvg", (VDS_LIN,), _steps(-0.2, 1.8, 0.02), BODY),
        "idvg_sat": Curve("idvg_sat", "idvg", (VDD,), _steps(-0.2, 1.8, 0.02), BODY),
        "idvd": Curve("idvd", "idvd", _steps(0.0, 1.8, 0.02), _steps(0.6, 1.8, 0.3), (0.0,)),
        "cgg": Curve("cgg", "cgg", (0.0, VDD), _steps(-0.5, 1.8, 0.05), (0.0,)),
        "mid": Curve("mid", "idvd", (MID,), (MID,), (0.0,)),
    },
    "check": {
        "idvg_lin": Curve("idvg_lin", "idvg", (VDS_LIN,), _steps(-0.19, 1.79, 0.02), BODY),
        "idvg_sat": Curve("idvg_sat", "idvg", (VDD,), _steps(-0.19, 1.79, 0.02), BODY),
        "idvd": Curve("idvd", "idvd", _steps(0.01, 1.79, 0.02), _steps(0.75, 1.65, 0.3), (0.0,)),
        "cgg": Curve("cgg", "cgg", (0.0, VDD), _steps(-0.475, 1.775, 0.05), (0.0,)),
        "mid": Curve("mid", "idvd", (MID,), (MID,), (0.0,)),
    },
}


@dataclass
class Plan:
    flavour: kit.Flavour
    geometries: list
    temps: list
    refused: list = field(default_factory=list)

    def index(self, l_um, w_um):
        return self.geometries.index((l_um, w_um))

    @property
    def cells(self):
        roles = roles_of(self.flavour.name, self.geometries)
        return [g for g in self.geometries if "cells" in roles[g]]

    @property
    def dits(self):
        return dits_geometry(self.flavour)


def dits_geometry(flavour):
    return (round(3 * flavour.lmin_um, 6), DITS_WIDTH_UM)


def length_array():
    return [(l_um, LENGTH_ARRAY_WIDTH_UM) for l_um in LENGTH_ARRAY_UM]


def width_array(flavour):
    return [(flavour.lmin_um, w_um) for w_um in WIDTH_ARRAY_UM]


def score_geometries(flavour_name):
    """Geometries between the array points and between the cell widths, which no stage reads."""
    flavour = kit.flavour(flavour_name)
    widths = sorted({w for _, w in kit.cell_geometries(flavour_name)})
    between = [round((a + b) / 2, 6) for a, b in zip(widths, widths[1:])]
    found = [(l_um, LENGTH_ARRAY_WIDTH_UM) for l_um in SCORE_LENGTHS_UM]
    found += [(flavour.lmin_um, w_um) for w_um in SCORE_WIDTHS_UM + tuple(between)]
    return list(dict.fromkeys(found))


def roles_of(flavour_name, geometries):
    """The roles of each geometry: cells, dits and large are judged, length and width are the arrays, score is
    read by no stage, and other is a geometry asked for on the command line."""
    flavour = kit.flavour(flavour_name)
    lists = {"cells": set(kit.cell_geometries(flavour_name)), "dits": {dits_geometry(flavour)}, "large": {LARGE},
             "length": set(length_array()), "width": set(width_array(flavour)),
             "score": set(score_geometries(flavour_name))}
    out = {}
    for geometry in geometries:
        roles = tuple(name for name, members in lists.items() if geometry in members)
        if "score" in roles and len(roles) > 1:
            raise PlanError(f"{flavour_name}: the score geometry {geometry[0]:g}x{geometry[1]:g} is also "
                            f"{', '.join(r for r in roles if r != 'score')}, so a stage would read it")
        out[geometry] = roles or ("other",)
    return out


def parse_lw(text):
    pairs = []
    for item in filter(None, (t.strip() for t in text.split(","))):
        try:
            l_text, w_text = item.lower().split("x")
            pairs.append((round(float(l_text), 6), round(float(w_text), 6)))
        except ValueError:
            raise PlanError(f"'{item}' is not a geometry L x W in um, such as 0.15x1") from None
    return pairs


def make_plan(flavour_name, extra=(), temps=FIT_TEMPS + CHECK_TEMPS):
    flavour = kit.flavour(flavour_name)
    wanted = list(kit.cell_geometries(flavour_name))
    wanted += [LARGE, dits_geometry(flavour)]
    wanted += length_array() + width_array(flavour) + score_geometries(flavour_name)
    wanted += list(extra)
    geometries, refused = [], []
    for l_um, w_um in wanted:
        if (l_um, w_um) in geometries:
            continue
        if not kit.has_model(flavour_name, l_um, w_um):
            refused.append(((l_um, w_um), f"the kit has no model for {flavour_name} ({flavour.device}) at "
                                          f"L = {l_um:g}, W = {w_um:g} um; ngspice would stop with 'could not find "
                                          f"a valid modelname'"))
            continue
        geometries.append((l_um, w_um))
    if not geometries:
        raise PlanError(f"no geometry of {flavour_name} is left to sweep")
    roles_of(flavour_name, geometries)
    return Plan(flavour, geometries, sorted(set(float(t) for t in temps)), refused)


# deck text

def instances(device, geometries):
    lines = []
    for index, (l_um, w_um) in enumerate(geometries):
        lines += [f"x{index} d{index} g{index} 0 b{index} {device} w={w_um:g} l={l_um:g}",
                  f"vd{index} d d{index} 0",
                  f"vg{index} g g{index} 0",
                  f"vb{index} b b{index} 0"]
    return "\n".join(lines)


def _volts(value):
    return f"{value + 0.0:.6g}"


def _sweep(source, values, sign):
    # ngspice refuses a zero step, and any step gives a one-point sweep its single point
    step = values[1] - values[0] if len(values) > 1 else 1.0
    return f"{source} {_volts(sign * values[0])} {_volts(sign * values[-1])} {_volts(sign * step)}"


def analyses(curves, sign, count):
    lines = []
    ids = " ".join(f"i(vd{k})" for k in range(count))
    ibs = " ".join(f"i(vb{k})" for k in range(count))
    igs = " ".join(f"imag(i(vg{k}))" for k in range(count))
    drains = " ".join(f"imag(i(vd{k}))" for k in range(count))
    for curve in curves:
        if curve.kind == "idvg":
            lines += [f"alter vd dc={_volts(sign * curve.drain[0])}",
                      f"dc {_sweep('vg', curve.gate, sign)} {_sweep('vb', curve.body, sign)}",
                      f"wrdata {curve.name}.dat {ids} {ibs}"]
        elif curve.kind == "idvd":
            lines += ["alter vb dc=0",
                      f"dc {_sweep('vd', curve.drain, sign)} {_sweep('vg', curve.gate, sign)}",
                      f"wrdata {curve.name}.dat {ids} {ibs}"]
        else:
            lines += ["alter vb dc=0", "set appendwrite"]
            for drain in curve.drain:
                lines.append(f"alter vd dc={_volts(sign * drain)}")
                for gate in curve.gate:
                    lines += [f"alter vg dc={_volts(sign * gate)}", "ac lin 1 1meg 1meg",
                              f"wrdata {curve.name}.dat {igs} {drains}"]
            lines += ["unset appendwrite", "alter vd dc=0", "alter vg dc=0"]
    return "\n".join(lines)


def rows(curve):
    return len(curve.outer) * len(curve.inner)


def device_job(flavour, models, hashes, device, inner, geometries, temp, curves, grid, cache, name):
    sign = flavour.sign
    readback_lines, readback = [], {}
    for index, (l_um, w_um) in enumerate(geometries):
        for what, value in (("w", w_um), ("l", l_um)):
            vector = f"@m.x{index}.{inner}[{what}]"
            readback_lines.append(f"print {vector}")
            readback[vector] = value * 1e-6
    text = decks.render("device.sp", flavour=flavour.name, temp=f"{temp:g}", grid=grid, hashes=hashes,
                        models=models, instances=instances(device, geometries),
                        analyses=analyses(curves, sign, len(geometries)), readback="\n".join(readback_lines))
    count = len(geometries)
    outputs = tuple(pool.Output(c.name, rows(c), 2 * count) for c in curves)
    geometry = {("", f"x{i}"): g for i, g in enumerate(geometries)}
    return pool.Job(name, text, outputs, geometry, readback, cache)


def kit_job(plan, temp, grid):
    curves = list(GRIDS[grid].values())
    return device_job(plan.flavour, kit.model_include(), kit.model_hash_lines(), plan.flavour.device,
                      f"m{plan.flavour.device}", plan.geometries, temp, curves, grid, True,
                      f"{plan.flavour.name} kit {temp:g} C {grid}")


# curves on disc

def to_curves(result, curves, flavour, geometries):
    """Polarity-normalised arrays: voltages and currents times the flavour's sign, Cgg in farads."""
    sign = flavour.sign
    count = len(geometries)
    data = {"l_um": np.array([g[0] for g in geometries]), "w_um": np.array([g[1] for g in geometries]),
            "polarity": np.array(flavour.polarity)}
    for curve in curves:
        table = result[curve.name]
        shape = (len(curve.outer), len(curve.inner), count)
        if curve.kind == "cgg":
            # the drain source carries the gate's AC charge into the drain node with the opposite sign
            data[f"{curve.name}_cgg_f"] = (table[:, :count] / (2 * np.pi * 1e6)).reshape(shape)
            data[f"{curve.name}_cgd_f"] = (-table[:, count:] / (2 * np.pi * 1e6)).reshape(shape)
            data[f"{curve.name}_vgs_v"] = np.array(curve.gate)
            data[f"{curve.name}_vds_v"] = np.array(curve.drain)
            continue
        data[f"{curve.name}_id_a"] = (sign * table[:, :count]).reshape(shape)
        data[f"{curve.name}_ib_a"] = (sign * table[:, count:]).reshape(shape)
        data[f"{curve.name}_vgs_v"] = np.array(curve.gate)
        data[f"{curve.name}_vds_v"] = np.array(curve.drain)
        data[f"{curve.name}_vbs_v"] = np.array(curve.body)
    return data


def curves_path(build, flavour_name, temp, grid):
    return Path(build) / "curves" / flavour_name / f"kit_{grid}_{temp:g}C.npz"


def load_curves(build, flavour_name, temp, grid):
    path = curves_path(build, flavour_name, temp, grid)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run kicard sweep --device {flavour_name}")
    with np.load(path) as data:
        return {k: data[k] for k in data.files}


def grids_for(temp):
    return ("fit", "check") if temp in FIT_TEMPS else ("check",)


def run(plan, workers=None, build=None):
    build = Path(build or pool.BUILD)
    runner = pool.Pool(workers, build)
    jobs, where = [], []
    for temp in plan.temps:
        for grid in grids_for(temp):
            jobs.append(kit_job(plan, temp, grid))
            where.append((temp, grid))
    started = time.monotonic()
    results = runner.run(jobs)
    for (temp, grid), result in zip(where, results):
        data = to_curves(result, GRIDS[grid].values(), plan.flavour, plan.geometries)
        path = curves_path(build, plan.flavour.name, temp, grid)
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez_compressed(path, **data)
    return {"decks": len(jobs), "runs": runner.runs, "cached": runner.hits,
            "seconds": round(time.monotonic() - started, 1)}


# drain-induced threshold shift and output resistance

def kit_figures(data, geometries, card=False):
    """Per geometry: threshold at |Vds| 0.05 V and 1.8 V (Vbs = 0, 100 nA W/L), their difference, and Rout at |Vgs| = |Vds| = 1.8 V.

    A card whose output conductance there is not positive gets no Rout and the reason, as a measured result; for the
    kit, the reference, that stops the run."""
    figures = []
    vgs = data["idvg_lin_vgs_v"]
    body = list(data["idvg_lin_vbs_v"]).index(0.0)
    gates = list(np.round(data["idvd_vgs_v"], 6))
    for index, (l_um, w_um) in enumerate(geometries):
        level = measure.cc_level(w_um, l_um)
        lin = measure.threshold_cc(vgs, data["idvg_lin_id_a"][body, :, index], level)
        sat = measure.threshold_cc(vgs, data["idvg_sat_id_a"][body, :, index], level)
        try:
            rout = measure.output_resistance(data["idvd_vds_v"], data["idvd_id_a"][gates.index(VDD), :, index], VDD)
        except measure.ConductanceError as error:
            if not card:
                raise
            figures.append({"l_um": l_um, "w_um": w_um, "vth_lin_v": lin, "vth_sat_v": sat,
                            "dits_mv": 1e3 * (lin - sat), "rout_kohm": None, "rout_note": str(error)})
            continue
        figures.append({"l_um": l_um, "w_um": w_um, "vth_lin_v": lin, "vth_sat_v": sat,
                        "dits_mv": 1e3 * (lin - sat), "rout_kohm": rout / 1e3})
    return figures


# reach of one card

def _reach_report(plan, build, committed=()):
    """Markdown lines and sweep.json entry of the reach, which a plan narrowed by --temps or with no cell width lacks.
    committed takes the upper-case size terms of the flavour's committed card form."""
    head = ["", "## Reach of one card", ""]
    missing = [t for t in reach.temperatures() if t not in plan.temps]
    why = ""
    if missing:
        why = f"the sweep holds no curves at {', '.join(f'{t:g}' for t in missing)} C"
    elif not plan.cells:
        why = f"the sweep holds no cell width at L = {plan.flavour.lmin_um:g} um"
    if why:
        return head + [f"Not measured: {why}."], {"measured": False, "reason": why}
    entry = reach.measure_reach(plan, build, committed).as_json()
    lines = head + [
        f"The least worst-case error of the 100 nA W/L threshold that a card of each form can reach against the kit, "
        f"at |Vds| = {' and '.join(f'{v:g}' for v in entry['drains_v'])} V, "
        f"|Vbs| = {', '.join(f'{abs(v):g}' for v in entry['bodies_v'])} V and "
        f"{', '.join(f'{v:g}' for v in sorted(entry['temps_c']))} C on the midpoint grid, over the cell geometries "
        f"alone and over every judged geometry. The drain part of a card's threshold varies with temperature in the "
        f"first programme and stays apart from it in the second. Each figure is a programme of its own. The mV "
        f"columns minimise the largest error in mV, the multiple columns the largest error in units of the "
        f"threshold shift that moves the kit's Id by {100 * validate.ID_BOUND:g}% at |Vgs| = Vth + "
        f"{validate.MARGIN_V:g} V at that point. Each figure gives L x W in um, |Vds|, |Vbs| and the temperature of "
        f"the point that sets it.", ""]
    lines += reach.tables(entry) + reach.committed_lines(entry)
    return lines, entry


def report(plan, build, summary):
    build = Path(build)
    lines = [f"# Kit sweep of {plan.flavour.name}", "", SCOPE, "",
             "Threshold at 100 nA W/L and Vbs = 0, on magnitudes. The shift is the threshold at |Vds| = 0.05 V "
             "less the one at 1.8 V. Rout is dVds/dId at |Vgs| = |Vds| = 1.8 V.", "",
             "| temp (C) | L (um) | W (um) | Vth lin (V) | Vth sat (V) | shift (mV) | Rout (kohm) |",
             "|---|---|---|---|---|---|---|"]
    figures = {}
    for temp in plan.temps:
        if temp not in FIT_TEMPS:
            continue
        data = load_curves(build, plan.flavour.name, temp, "fit")
        rows_ = kit_figures(data, plan.geometries)
        figures[f"{temp:g}"] = rows_
        for row in rows_:
            lines.append(f"| {temp:g} | {row['l_um']:g} | {row['w_um']:g} | {row['vth_lin_v']:.4f} | "
                         f"{row['vth_sat_v']:.4f} | {row['dits_mv']:.1f} | {row['rout_kohm']:.2f} |")
    shape = form.path_of(plan.flavour.name)
    committed = form.load(plan.flavour.name).names() if shape.is_file() else ()
    reach_lines, reach_json = _reach_report(plan, build, committed)
    lines += reach_lines
    if plan.refused:
        lines += ["", "Refused geometries:", ""]
        lines += [f"- L = {g[0]:g}, W = {g[1]:g} um: {why}" for g, why in plan.refused]
    lines += ["", f"Decks: {summary['decks']}, ngspice runs: {summary['runs']}, from cache: {summary['cached']}, "
                  f"wall time {summary['seconds']} s."]
    folder = build / "reports" / plan.flavour.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.md").write_text("\n".join(lines) + "\n")
    (folder / "sweep.json").write_text(json.dumps({"figures": figures, "summary": summary,
                                                   "geometries": plan.geometries, "reach": reach_json}, indent=1))
    return "\n".join(lines)
