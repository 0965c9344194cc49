from pathlib import Path

import numpy as np
import pytest

from kicard import card as cards
from kicard import fit, kit, pool, sweep

FLAVOUR = "nfet_01v8"
BUILD = Path(__file__).resolve().parents[1] / "build"


def result(stage, current=True):
    values = {p.name: p.start for p in cards.GROUPS[stage]}
    return fit.StageResult(values, runs=1, converged=True, cost=0.0,
                           figure={"text": "met", "value": 0.0, "bound": 1.0, "passed": True}, current=current)


def synthetic_curves(cells=False):
    vgs = np.array(sweep.GRIDS["fit"]["idvg_lin"].gate)
    body = np.array(sweep.GRIDS["fit"]["idvg_lin"].body)
    lin = 1e-7 * np.exp((vgs[None, :] - 0.5 - 0.2 * body[:, None]) / 0.04)
    cgg_vgs = np.array(sweep.GRIDS["fit"]["cgg"].gate)
    geometries = [sweep.LARGE] + ([(0.15, 0.42)] if cells else [])
    count = len(geometries)
    squares = np.array([w / l for l, w in geometries])
    data = {
        "l_um": np.array([g[0] for g in geometries]), "w_um": np.array([g[1] for g in geometries]),
        "idvg_lin_vgs_v": vgs, "idvg_lin_vbs_v": body, "idvg_lin_vds_v": np.array([0.05]),
        "idvg_lin_id_a": np.minimum(lin, 1e-4)[..., None] * squares, "idvg_lin_ib_a": np.zeros(lin.shape + (count,)),
        "cgg_vgs_v": cgg_vgs, "cgg_vds_v": np.array([0.0, 1.8]),
        "cgg_cgg_f": np.full((2, cgg_vgs.size, count), 8e-15) * squares,
    }
    return fit.Curves(kit.flavour(FLAVOUR), geometries, {fit.ROOM: data}, {fit.ROOM: data}, "synthetic")


def test_stage_may_not_write_an_earlier_group():
    values = fit.Values("nmos")
    with pytest.raises(cards.FrozenParameterError, match="vth0"):
        values.write("mobility", {"u0": 0.04, "vth0": 0.5})
    assert values.values["u0"] == cards.starting_values("nmos")["u0"]


def test_stage_may_not_write_a_later_group():
    with pytest.raises(cards.FrozenParameterError, match="temp"):
        fit.Values("pmos").candidate("short", {"kt1": -0.3})


def test_earlier_stages_without_a_result_run_first():
    requested = ["vth", "swing", "mobility", "dits", "cv", "temp"]
    assert fit.expand(requested, {}) == list(fit.ORDER)
    results = {"oxide": result("oxide"), "vth": result("vth"), "swing": result("swing", current=False)}
    assert fit.expand(["mobility"], results) == ["swing", "mobility"]
    assert fit.expand(["vth"], results) == ["vth"]


def test_unknown_stage_is_refused():
    with pytest.raises(fit.FitError, match="unknown stage gidl"):
        fit.expand(["vth", "gidl"], {})


def test_refit_leaves_later_stages_stale_with_their_values(tmp_path, monkeypatch):
    curves = synthetic_curves()
    earlier = {name: result(name) for name in fit.ORDER}
    earlier["dits"].values = {"pdits": 0.2, "pditsd": 0.3, "pditsl": 5.0}
    fit.write_state(tmp_path, FLAVOUR, curves.digest, earlier)
    ran = []

    def stage_stub(stage, curves_, values, runner):
        ran.append(stage)
        return result(stage)

    monkeypatch.setattr(fit, "load", lambda build, name: curves)
    monkeypatch.setattr(fit, "fit_stage", stage_stub)
    monkeypatch.setattr(fit, "_recheck", lambda *args: [])
    _, values, results, stages, missed, _ = fit.fit(FLAVOUR, ["short"], tmp_path, log=lambda line: None)

    assert ran == stages == ["short"] and missed == []
    later = fit.ORDER[fit.ORDER.index("short") + 1:]
    assert all(not results[name].current for name in later)
    assert all(results[name].current for name in fit.ORDER[:fit.ORDER.index("short") + 1])
    assert results["dits"].values == {"pdits": 0.2, "pditsd": 0.3, "pditsl": 5.0}
    assert values.values["pdits"] == 0.2
    assert not fit.complete(results)
    stored = fit.read_state(tmp_path, FLAVOUR, curves.digest)
    assert not stored["temp"].current and stored["short"].current


def test_unconverging_stage_stops_at_its_run_limit(monkeypatch):
    curves = synthetic_curves(cells=True)
    group = cards.GROUPS["overlap"]

    # a Rosenbrock valley over the group's unit coordinates, which trf descends only slowly
    def valley(runner, curves_, values, plan, grid):
        unit = np.array([p.to_unit(values[p.name]) for p in group]) * 2.0 - 0.5
        parts = np.concatenate([100.0 * (unit[1:] - unit[:-1] ** 2), 1.0 - unit])
        data = curves_.fit[fit.ROOM]
        spread = np.resize(parts, data["cgg_cgg_f"].shape[1])[None, :, None]
        out = dict(data)
        out["cgg_cgg_f"] = data["cgg_cgg_f"] * (1.0 + 0.01 * spread)
        return {temp: out for temp in plan}

    # the tolerances stand at their smallest so that only the run limit ends the stage
    monkeypatch.setattr(fit, "evaluate", valley)
    for name in ("FTOL", "XTOL", "GTOL"):
        monkeypatch.setattr(fit, name, 1e-15)
    stage = fit.fit_stage("overlap", curves, fit.Values("nmos"), runner=None)
    limit = fit.run_limit("overlap")
    assert limit == 30 * (len(group) + 1)
    assert limit - len(group) - 1 <= stage.runs <= limit
    assert not stage.converged
    assert set(stage.values) == {p.name for p in group}


def curves_at_room(tmp_path):
    """Kit curves of nfet_01v8 at 27 C, from the build folder or from a sweep made here."""
    build = BUILD
    if not sweep.curves_path(build, FLAVOUR, fit.ROOM, "fit").is_file():
        build = tmp_path
        plan = sweep.make_plan(FLAVOUR, temps=[fit.ROOM])
        sweep.run(plan, workers=1, build=build)
    data = sweep.load_curves(build, FLAVOUR, fit.ROOM, "fit")
    geometries = [(float(l), float(w)) for l, w in zip(data["l_um"], data["w_um"])]
    return fit.Curves(kit.flavour(FLAVOUR), geometries, {fit.ROOM: data}, {}, "room")


@pytest.mark.slow
def test_uc_column_matches_a_central_difference(tmp_path):
    curves = curves_at_room(tmp_path)
    runner = pool.Pool(1, tmp_path)
    setup = fit.problem("mobility", curves, fit.Values("nmos"), runner)
    column = [p.name for p in setup.group].index("uc")
    step = fit.DIFF_STEP * max(1.0, abs(setup.start[column]))
    shift = np.zeros_like(setup.start)
    shift[column] = step

    here = setup.function(setup.start)
    ahead = setup.function(setup.start + shift)
    behind = setup.function(setup.start - shift)
    forward = (ahead - here) / step
    central = (ahead - behind) / (2 * step)

    assert np.count_nonzero(central) > central.size / 2
    assert np.linalg.norm(forward - central) <= 0.01 * np.linalg.norm(central)


def bare_card(flavour, polarity, values):
    """The card with the fitted parameters only, leaving every other parameter to ngspice."""
    full = cards.card_text(flavour, polarity, values)
    head, _, _ = full.partition("+ level=54 version=4.5")
    lines = [head.rstrip("\n"), "+ level=54 version=4.5"]
    names = sorted(values)
    for start in range(0, len(names), 4):
        lines.append("+ " + " ".join(f"{n}={values[n]:.10g}" for n in names[start:start + 4]))
    lines.append(f".ends {cards.subckt_name(flavour)}")
    return "\n".join(lines) + "\n"


@pytest.mark.slow
def test_explicit_defaults_change_no_current(tmp_path):
    curves = curves_at_room(tmp_path)
    flavour = curves.flavour
    values = cards.starting_values(flavour.polarity)
    full = cards.card_text(flavour.name, flavour.polarity, values)
    bare = bare_card(flavour.name, flavour.polarity, values)
    assert all(f" {name}=" in full for name in cards.DEFAULTS)

    runner = pool.Pool(1, tmp_path)
    everything = list(range(len(curves.geometries)))
    plan = {fit.ROOM: (list(sweep.GRIDS["fit"]), everything)}
    explicit = fit.evaluate(runner, curves, full, plan, "fit")[fit.ROOM]
    implicit = fit.evaluate(runner, curves, bare, plan, "fit")[fit.ROOM]
    for key in explicit:
        if key.endswith(("_id_a", "_ib_a", "_cgg_f")):
            np.testing.assert_allclose(explicit[key], implicit[key], rtol=1e-9, atol=1e-21, err_msg=key)
