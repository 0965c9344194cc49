from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kicard import card as cards
from kicard import fit, form, kit, pool, sweep

FLAVOUR = "nfet_01v8"
BUILD = Path(__file__).resolve().parents[1] / "build"


def result(stage, current=True):
    values = {p.name: p.start for p in cards.GROUPS[stage]}
    return fit.StageResult(values, runs=1, converged=True, cost=0.0,
                           figure={"text": "met", "value": 0.0, "bound": 1.0, "passed": True}, current=current)


def solved(values, runs):
    return fit.Solved(values, runs, True, 0.0, 0.1, 2, 0.0, "cost tolerance", [1.0, 1.0], 1)


def synthetic_curves(cells=False):
    geometries = [sweep.LARGE] + ([(0.15, 0.42)] if cells else [])
    data = synthetic_data(geometries)
    return fit.Curves(kit.flavour(FLAVOUR), geometries, {fit.ROOM: data}, {fit.ROOM: data}, "synthetic")


def synthetic_data(geometries):
    vgs = np.array(sweep.GRIDS["fit"]["idvg_lin"].gate)
    body = np.array(sweep.GRIDS["fit"]["idvg_lin"].body)
    lin = 1e-7 * np.exp((vgs[None, :] - 0.5 - 0.2 * body[:, None]) / 0.04)
    cgg_vgs = np.array(sweep.GRIDS["fit"]["cgg"].gate)
    count = len(geometries)
    squares = np.array([w / l for l, w in geometries])
    data = {
        "l_um": np.array([g[0] for g in geometries]), "w_um": np.array([g[1] for g in geometries]),
        "idvg_lin_vgs_v": vgs, "idvg_lin_vbs_v": body, "idvg_lin_vds_v": np.array([0.05]),
        "idvg_lin_id_a": np.minimum(lin, 1e-4)[..., None] * squares, "idvg_lin_ib_a": np.zeros(lin.shape + (count,)),
        "cgg_vgs_v": cgg_vgs, "cgg_vds_v": np.array([0.0, 1.8]),
        "cgg_cgg_f": np.full((2, cgg_vgs.size, count), 8e-15) * squares,
        "cgg_cgd_f": np.full((2, cgg_vgs.size, count), 1e-15) * squares,
    }
    data.update({"idvg_sat_vgs_v": vgs, "idvg_sat_vbs_v": body, "idvg_sat_vds_v": np.array([1.8]),
                 "idvg_sat_id_a": 2 * data["idvg_lin_id_a"], "idvg_sat_ib_a": data["idvg_lin_ib_a"]})
    drain = np.array(sweep.GRIDS["fit"]["idvd"].drain)
    gates = np.array(sweep.GRIDS["fit"]["idvd"].gate)
    output = 1e-4 * np.tanh(drain / 0.3)[None, :] * (gates[:, None] / 1.8) ** 2
    data.update({"idvd_vgs_v": gates, "idvd_vds_v": drain, "idvd_vbs_v": np.array([0.0]),
                 "idvd_id_a": output[..., None] * squares, "idvd_ib_a": np.zeros(output.shape + (count,))})
    at = (list(gates).index(0.9), list(drain).index(0.9))
    data.update({"mid_vgs_v": np.array([0.9]), "mid_vds_v": np.array([0.9]), "mid_vbs_v": np.array([0.0]),
                 "mid_id_a": data["idvd_id_a"][at][None, None, :], "mid_ib_a": np.zeros((1, 1, count))})
    return data


@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
def test_no_stage_reads_a_score_geometry(flavour):
    plan = sweep.make_plan(flavour, temps=[fit.ROOM])
    data = {t: synthetic_data(plan.geometries) for t in sweep.FIT_TEMPS}
    curves = fit.Curves(kit.flavour(flavour), plan.geometries, data, data, "synthetic")
    roles = sweep.roles_of(flavour, plan.geometries)
    score = {i for i, g in enumerate(plan.geometries) if roles[g] == ("score",)}
    width_only = {i for i, g in enumerate(plan.geometries) if roles[g] == ("width",)}
    length = {i for i, g in enumerate(plan.geometries) if "length" in roles[g]}
    assert len(score) >= 15 and len(width_only) >= 3 and len(length) == 9
    shape = form.load(flavour)
    values = fit.Values(kit.flavour(flavour).polarity, groups=shape.stage_groups())
    problems = [fit.problem(stage, curves, values, None) for stage in fit.ORDER]
    for setup in problems:
        fitted = {p.name for p in setup.group}
        for term in shape.terms:
            assert (term.name in fitted) == (setup.stage == term.stage), (term.name, setup.stage)
    targets = tuple(t for stage in fit.LARGE_STAGES for t in fit.STAGES[stage].targets)
    problems.append(fit.problem("start", curves, values, None, fit.LARGE_STAGES, targets))
    read = {}
    for setup in problems:
        for temp, (_, indices) in setup.plan.items():
            read.setdefault(setup.stage, set()).update(indices)
    for stage, indices in read.items():
        assert not indices & score, f"stage {stage} reads a score geometry"
        assert not indices & width_only, f"stage {stage} reads a point of the W array that no mark judges"
    assert length <= read["short"]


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
    digest = form.load(FLAVOUR).digest
    fit.write_state(tmp_path, FLAVOUR, curves.digest, digest, earlier)
    ran = []

    def stage_stub(stage, curves_, values, runner, number=1):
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
    stored = fit.read_state(tmp_path, FLAVOUR, curves.digest, digest)
    assert not stored["temp"].current and stored["short"].current
    assert fit.read_state(tmp_path, FLAVOUR, curves.digest, "another form") == {}


def test_unconverging_stage_stops_at_its_run_limit(monkeypatch):
    curves = synthetic_curves(cells=True)
    group = cards.GROUPS["overlap"]
    calls = []

    # a Rosenbrock valley over the group's unit coordinates that shrinks by 1% at every evaluation, so that no round
    # of the solver ever ends with the cost no longer falling
    def valley(runner, curves_, values, plan, grid):
        calls.append(1)
        unit = np.array([p.to_unit(values[p.name]) for p in group]) * 2.0 - 0.5
        parts = np.concatenate([100.0 * (unit[1:] - unit[:-1] ** 2), 1.0 - unit]) * 0.99 ** len(calls)
        data = curves_.fit[fit.ROOM]
        spread = np.resize(parts, data["cgg_cgg_f"].shape[1])[None, :, None]
        out = dict(data)
        out["cgg_cgg_f"] = data["cgg_cgg_f"] * (1.0 + 0.01 * spread)
        return {temp: out for temp in plan}

    monkeypatch.setattr(fit, "evaluate", valley)
    stage = fit.fit_stage("overlap", curves, fit.Values("nmos"), runner=None)
    limit = fit.run_limit("overlap")
    assert limit == fit.limit_for(len(group), "overlap")
    assert limit - len(group) - 1 <= stage.runs <= limit
    assert not stage.converged and stage.stop == "run limit"
    assert set(stage.values) == {p.name for p in group}


def curves_at_room(tmp_path):
    """Kit curves of nfet_01v8 at 27 C, of every geometry from the build folder or of the judged ones from a sweep
    made here."""
    build = BUILD
    if not sweep.curves_path(build, FLAVOUR, fit.ROOM, "fit").is_file():
        build = tmp_path
        plan = sweep.make_plan(FLAVOUR, temps=[fit.ROOM])
        roles = sweep.roles_of(FLAVOUR, plan.geometries)
        plan.geometries = [g for g in plan.geometries if set(roles[g]) & set(sweep.JUDGED)]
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
    # the drain side's tie to the source side is the card's own choice and no BSIM4 default, so the bare card has it
    tied = {drain: values[source] for drain, source in cards.TIED.items()}
    bare = bare_card(flavour.name, flavour.polarity, dict(values, **tied))
    assert all(f" {name}=" in full for name in cards.DEFAULTS)

    runner = pool.Pool(1, tmp_path)
    everything = list(range(len(curves.geometries)))
    plan = {fit.ROOM: (list(sweep.GRIDS["fit"]), everything)}
    explicit = fit.evaluate(runner, curves, full, plan, "fit")[fit.ROOM]
    implicit = fit.evaluate(runner, curves, bare, plan, "fit")[fit.ROOM]
    # with RSH above zero the diffusion nodes leave about 1e-20 A of solver residue at Vds = 0, far under ngspice's
    # ABSTOL of 1e-12 A, so currents are compared to 1e-18 A and capacitances to 1e-21 F
    for key in explicit:
        if key.endswith(("_id_a", "_ib_a")):
            np.testing.assert_allclose(explicit[key], implicit[key], rtol=1e-9, atol=1e-18, err_msg=key)
        elif key.endswith(("_cgg_f", "_cgd_f")):
            np.testing.assert_allclose(explicit[key], implicit[key], rtol=1e-9, atol=1e-21, err_msg=key)


def kit_and_card(curves, change):
    """An evaluate stand-in whose card is the kit's check curves with change applied."""
    def evaluate(runner, curves_, values, plan, grid):
        out = {}
        for temp, (names, indices) in plan.items():
            card = {k: v.copy() if isinstance(v, np.ndarray) else v
                    for k, v in fit.subset(curves.check[temp], indices).items()}
            change(card)
            out[temp] = card
        return out
    return evaluate


def shifted(volts):
    # the synthetic subthreshold current is a pure exponential of 40 mV slope, so this moves the threshold exactly
    def change(card):
        card["idvg_lin_id_a"] *= np.exp(-volts / 0.04)
    return change


@pytest.mark.parametrize("millivolts,met", [(1.9, True), (2.1, False), (-1.9, True), (-2.1, False)])
def test_vth_figure_just_inside_and_past_2_mv(monkeypatch, millivolts, met):
    curves = synthetic_curves()
    monkeypatch.setattr(fit, "evaluate", kit_and_card(curves, shifted(millivolts * 1e-3)))
    judged = fit.figure("vth", curves, None, {})
    assert judged["passed"] is met
    assert judged["value"] == pytest.approx(millivolts * 1e-3, abs=1e-9)


@pytest.mark.parametrize("millivolts", [2.0, -2.0])
def test_threshold_residual_of_2_mv_is_005(millivolts):
    curves = synthetic_curves()
    kit_data = curves.fit[fit.ROOM]
    card = dict(kit_data, idvg_lin_id_a=kit_data["idvg_lin_id_a"] * np.exp(-millivolts * 1e-3 / 0.04))
    found = fit.threshold_residuals(kit_data, card, "idvg_lin", curves.geometries, [True])
    assert found == pytest.approx(np.sign(millivolts) * 0.05, abs=1e-9)
    assert len(found) == len(kit_data["idvg_lin_vbs_v"])


def test_card_with_twice_the_cgg_fails_the_cv_figure(monkeypatch):
    curves = synthetic_curves()

    def doubled(card):
        card["cgg_cgg_f"] *= 2.0

    monkeypatch.setattr(fit, "evaluate", kit_and_card(curves, doubled))
    judged = fit.figure("cv", curves, None, {})
    assert not judged["passed"]
    assert judged["value"] == pytest.approx(1.0)


def test_figure_with_no_judged_point_fails(monkeypatch):
    curves = synthetic_curves()
    late = curves.check[fit.ROOM]
    vgs, body = late["idvg_lin_vgs_v"], late["idvg_lin_vbs_v"]
    # a threshold of 1.6 V leaves no gate voltage 0.3 V above it, so the inversion points are none
    lin = np.minimum(1e-7 * np.exp((vgs[None, :] - 1.6 - 0.2 * body[:, None]) / 0.04), 1e-4)
    late["idvg_lin_id_a"] = lin[..., None]
    monkeypatch.setattr(fit, "evaluate", kit_and_card(curves, lambda card: None))
    judged = fit.figure("cv", curves, None, {})
    assert not judged["passed"]
    assert "no point was judged" in judged["text"]


def test_curves_of_other_geometries_are_refused(tmp_path):
    for temp in sweep.FIT_TEMPS + sweep.CHECK_TEMPS:
        for grid in sweep.grids_for(temp):
            path = sweep.curves_path(tmp_path, FLAVOUR, temp, grid)
            path.parent.mkdir(parents=True, exist_ok=True)
            widths = [0.65, 0.42] if (temp, grid) == (125.0, "check") else [0.42, 0.65]
            np.savez(path, l_um=np.array([0.15, 0.15]), w_um=np.array(widths))
    with pytest.raises(fit.FitError, match="0.15x0.65, 0.15x0.42, where the curves at 27 C"):
        fit.load(tmp_path, FLAVOUR)


def test_swing_figure_judges_the_decade_mark_alone(monkeypatch):
    curves = synthetic_curves()

    def strong_inversion_high(card):
        gate = card["idvg_lin_vgs_v"][None, :, None]
        card["idvg_lin_id_a"] = np.where(gate >= 1.2, 1.10, 1.0) * card["idvg_lin_id_a"]

    monkeypatch.setattr(fit, "evaluate", kit_and_card(curves, strong_inversion_high))
    swing = fit.figure("swing", curves, None, {})
    mobility = fit.figure("mobility", curves, None, {})
    assert swing["passed"] and swing["text"].startswith("log10(Id) error")
    assert not mobility["passed"] and mobility["text"].startswith("Id error +10.00%")


@pytest.mark.parametrize("flavour, sign", [("nfet_01v8", 1.0), ("pfet_01v8_hvt", -1.0)])
def test_kit_estimates_match_a_hand_built_device(flavour, sign):
    """Below 0.5 V a 80 mV per decade exponential, above it Id = beta (Vgs - 0.5) with beta = U0 Cox W/L Vds."""
    vgs = np.array(sweep.GRIDS["fit"]["idvg_lin"].gate)
    body = np.array(sweep.GRIDS["fit"]["idvg_lin"].body)
    toxe, u0 = 4e-9, 0.03
    beta = u0 * 3.9 * 8.8541878128e-12 / toxe * 0.05
    row = np.where(vgs <= 0.5, 1e-7 * 10 ** ((vgs - 0.5) / 0.08), 1e-7 + beta * (vgs - 0.5))
    data = {"l_um": np.array([10.0]), "w_um": np.array([10.0]), "idvg_lin_vgs_v": vgs, "idvg_lin_vbs_v": body,
            "idvg_lin_vds_v": np.array([0.05]), "idvg_lin_id_a": np.broadcast_to(row, (body.size, vgs.size))[..., None]}
    curves = fit.Curves(kit.flavour(flavour), [sweep.LARGE], {fit.ROOM: data}, {}, "hand")
    found = fit.kit_estimates(curves, toxe)
    assert found["vth0"] == pytest.approx(sign * 0.5, abs=1e-9)
    assert found["u0"] == pytest.approx(u0, rel=1e-9)


def test_start_estimate_writes_only_the_large_groups(monkeypatch):
    curves = synthetic_curves()
    values = fit.Values("nmos")
    before = dict(values.values)
    fitted = {p.name: p.start for stage in fit.LARGE_STAGES for p in cards.GROUPS[stage]}
    monkeypatch.setattr(fit, "kit_estimates", lambda curves_, toxe: {"vth0": 9.0, "u0": 0.04})
    monkeypatch.setattr(fit, "solve", lambda setup, limit, curves_: solved(dict(fitted, vth0=0.6), 12))
    estimate = fit.start_estimate(curves, values, None)
    large = {p.name for stage in fit.LARGE_STAGES for p in cards.GROUPS[stage]}
    changed = {k for k in values.values if values.values[k] != before.get(k)}
    assert changed <= large
    assert values.values["vth0"] == 0.6
    assert estimate["limit"] == fit.RUNS_A_PARAMETER["start"] * (len(large) + 1)
    assert estimate["estimates"]["vth0"] == 9.0


def test_finished_fit_is_refused_without_a_complete_state(tmp_path, monkeypatch):
    curves = SimpleNamespace(digest="abc", flavour=SimpleNamespace(polarity="nmos"))
    monkeypatch.setattr(fit, "load", lambda build, name: curves)
    with pytest.raises(fit.FitError, match="holds no complete fit of nfet_01v8"):
        fit.finished(tmp_path, "nfet_01v8")


def full_plan_curves(flavour):
    plan = sweep.make_plan(flavour, temps=[fit.ROOM])
    data = {t: synthetic_data(plan.geometries) for t in sweep.FIT_TEMPS}
    return fit.Curves(kit.flavour(flavour), plan.geometries, data, data, "synthetic")


def mid_raised(factor, indices):
    """An evaluate stand-in whose card is the kit's fit curves with the mid-supply current of some geometries raised."""
    def evaluate(runner, curves, values, plan, grid):
        out = {}
        for temp, (names, chosen) in plan.items():
            card = {k: v.copy() if isinstance(v, np.ndarray) else v
                    for k, v in fit.subset(curves.fit[temp], chosen).items()}
            for position, index in enumerate(chosen):
                if index in indices:
                    card["mid_id_a"][..., position] *= factor
            out[temp] = card
        return out
    return evaluate


@pytest.mark.parametrize("stage, temps", [("short", [27.0]), ("temp", [-40.0, 125.0])])
def test_short_and_temp_carry_the_mid_supply_current_of_the_cells_alone(monkeypatch, stage, temps):
    curves = full_plan_curves(FLAVOUR)
    cells = curves.roles(("cells",))
    others = [i for i in range(len(curves.geometries)) if i not in cells]
    values = fit.Values("nmos")

    monkeypatch.setattr(fit, "evaluate", mid_raised(1.03, cells))
    setup = fit.problem(stage, curves, values, None)
    assert sorted(setup.plan) == temps and all("mid" in names for names, _ in setup.plan.values())
    found = setup.function(setup.start)
    assert np.count_nonzero(found) == len(cells) * len(temps) == 3 * len(temps)
    # a card 3% high weighs 0.03 times ten in every cell entry
    assert found[found != 0] == pytest.approx(fit.MID_WEIGHT * 0.03, abs=1e-12)

    monkeypatch.setattr(fit, "evaluate", mid_raised(1.03, others))
    assert not np.any(fit.problem(stage, curves, values, None).function(setup.start))


def test_no_other_stage_reads_the_mid_supply_current():
    curves = full_plan_curves(FLAVOUR)
    values = fit.Values("nmos")
    carried = [stage for stage in fit.ORDER
               if any("mid" in names for names, _ in fit.problem(stage, curves, values, None).plan.values())]
    assert carried == ["short", "temp"]


def test_kit_curves_without_the_mid_point_fail():
    data = synthetic_data([(0.15, 0.42)])
    del data["mid_id_a"]
    target, = [t for t in fit.STAGES["short"].targets if t.curve == "mid"]
    assert target.weight == fit.MID_WEIGHT == 10.0 and target.roles == ("cells",)
    with pytest.raises(fit.FitError, match="no mid-supply point"):
        fit.target_masks(data, [(0.15, 0.42)], target)



@pytest.mark.parametrize("before, after, met", [(-0.03, 0.0399, True), (-0.03, 0.0401, False),
                                                (0.03, -0.0401, False), (-0.05, 0.02, True)])
def test_current_after_the_cv_stage_may_grow_by_a_point(before, after, met):
    checked = fit.guard({"worst": before, "where": "a"}, {"worst": after, "where": "b"}, ["ngate"])
    assert checked["passed"] is met
    assert "NGATE moved" in checked["text"]


@pytest.mark.parametrize("moves, grows, checked, met", [
    ({"ngate": 6e20}, 0.3, True, False), ({"dtox": 2e-10}, 0.005, True, True), ({}, 0.3, False, True)])
def test_cv_stage_that_moves_ngate_or_dtox_is_followed_by_the_room_current(monkeypatch, moves, grows, checked, met):
    curves = synthetic_curves()
    values = fit.Values("nmos")
    calls = []

    def solve(setup, limit, curves_):
        fitted = {p.name: values.values[p.name] for p in setup.group}
        fitted.update(moves)
        return solved(fitted, 10)

    def room_current(curves_, runner, card):
        calls.append(dict(card))
        return {"worst": -0.044 - (grows if len(calls) > 1 else 0.0), "where": "idvd at 27 C"}

    monkeypatch.setattr(fit, "solve", solve)
    monkeypatch.setattr(fit, "room_current", room_current)
    monkeypatch.setattr(fit, "figure", lambda stage, c, r, v: {"text": "Cgg met", "value": 0.0, "bound": 1.0,
                                                                "passed": True})
    found = fit.fit_stage("cv", curves, values, None)
    assert len(calls) == (2 if checked else 1)
    assert (found.guard is not None) is checked
    assert found.figure["passed"] is met
    if checked:
        assert calls[1]["ngate"] == moves.get("ngate", calls[0]["ngate"])
    results = {"cv": found}
    assert fit._recheck(["cv"], curves, None, values, results, print) == ([] if met else ["cv"])


@pytest.mark.parametrize("before, after, met", [(-0.047, 0.0569, True), (-0.047, 0.0571, False),
                                                (0.047, -0.0569, True), (0.047, -0.0571, False)])
def test_overlap_stage_that_moves_dwc_is_followed_by_the_room_current(monkeypatch, before, after, met):
    curves = synthetic_curves(cells=True)
    values = fit.Values("nmos")
    calls = []

    def solve(setup, limit, curves_):
        fitted = {p.name: values.values.get(p.name, p.start) for p in setup.group}
        return solved(dict(fitted, dwc=8e-8), 10)

    def room_current(curves_, runner, card):
        calls.append(dict(card))
        return {"worst": before if len(calls) == 1 else after, "where": "idvg_sat at 27 C"}

    monkeypatch.setattr(fit, "solve", solve)
    monkeypatch.setattr(fit, "room_current", room_current)
    monkeypatch.setattr(fit, "figure", lambda *a: {"text": "Cgg met", "value": 0.0, "bound": 1.0, "passed": True})
    found = fit.fit_stage("overlap", curves, values, None)
    assert len(calls) == 2 and calls[1]["dwc"] == 8e-8
    assert "dwc" in found.guard["moved"]
    assert found.figure["passed"] is met
    assert "DWC" in found.guard["text"]


def test_stages_without_c_v_parameters_are_not_followed_by_the_room_current(monkeypatch):
    monkeypatch.setattr(fit, "solve", lambda setup, limit, c: solved({p.name: p.start for p in setup.group}, 1))
    monkeypatch.setattr(fit, "room_current", lambda *a: pytest.fail("room current taken after mobility"))
    monkeypatch.setattr(fit, "figure", lambda *a: {"text": "met", "value": 0.0, "bound": 1.0, "passed": True})
    assert fit.fit_stage("mobility", synthetic_curves(), fit.Values("nmos"), None).guard is None


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("cgg, cgd, share", [(0.0502, 0.01, 1.004), (0.01, -0.0502, 1.004), (0.049, 0.002, 0.98)])
def test_overlap_figure_takes_the_larger_share_of_cgg_and_cgd(order, cgg, cgd, share):
    found = [("Cgg", cgg, 12), ("Cgd", cgd, 12)][::order]
    assert fit.capacitance_share(found) == pytest.approx(share)
    assert (fit.capacitance_share(found) <= 1.0) is (share <= 1.0)


def toy(residual, start):
    group = [cards.Parameter(f"x{i}", 0.0, 1.0, 0.5) for i in range(len(start))]
    return fit.Problem("toy", group, np.array(start, dtype=float), {fit.ROOM: None}, residual)


def test_a_stage_whose_cost_has_stopped_falling_is_converged():
    found = fit.solve(toy(lambda x: np.array([x[0] - 0.3, x[1] - 0.6, 0.1]), [0.9, 0.1]), 300,
                      synthetic_curves())
    assert found.converged and found.rounds == 2 and found.jacobians >= 3
    assert found.fall <= fit.STALL
    assert found.values["x0"] == pytest.approx(0.3, abs=1e-4)


def test_a_solver_stop_while_the_cost_still_falls_is_restarted_until_it_stops_falling(monkeypatch):
    # a step tolerance this loose stops every round after one step, while the cost still falls by most of itself
    monkeypatch.setattr(fit, "XTOL", 10.0)
    found = fit.solve(toy(lambda x: np.array([10 * (x[0] - 0.3), 0.1]), [0.9]), 300, synthetic_curves())
    assert found.rounds > 2 and found.converged
    assert found.fall <= fit.STALL
    assert found.values["x0"] == pytest.approx(0.3, abs=1e-3)


def test_a_stage_whose_cost_still_falls_at_its_run_limit_is_not_converged(monkeypatch):
    monkeypatch.setattr(fit, "XTOL", 10.0)
    found = fit.solve(toy(lambda x: np.array([10 * (x[0] - 0.3), 0.1]), [0.9]), 6, synthetic_curves())
    assert not found.converged and found.stop == "run limit"
    assert found.runs <= 6 and found.rounds >= 1


@pytest.mark.parametrize("fall, converged", [(0.0099, True), (0.0101, False)])
def test_the_stop_counts_a_fall_of_one_percent_a_round(fall, converged):
    assert fit.stopped(2, fall, False, 1.0)[0] is converged
    assert fit.stopped(2, fall, True, 1.0) == (False, "run limit")
    assert fit.stopped(0, 0.0, False, 1.0)[0] is False


def test_a_cost_at_its_floor_is_converged_whatever_its_fall():
    assert fit.stopped(1, 1.0, False, 0.5 * fit.COST_FLOOR)[0]
    assert not fit.stopped(1, 1.0, False, 2 * fit.COST_FLOOR)[0]


@pytest.mark.parametrize("before, after, fall", [(4.0, 3.8, 0.05), (1.0, 2.0, -1.0), (0.0, 0.0, 0.0)])
def test_the_fall_is_relative_to_the_cost_before(before, after, fall):
    assert fit.fall_of(before, after) == pytest.approx(fall)


def test_the_jacobian_steps_backwards_at_the_upper_bound():
    calls = []

    def residual(x):
        calls.append(x.copy())
        return np.array([x[0] ** 2, 3 * x[1]])

    unit = np.array([1.0, 0.2])
    found = fit.jacobian_of(residual, unit, residual(unit))
    assert calls[1][0] == pytest.approx(1.0 - fit.DIFF_STEP)
    assert found[0, 0] == pytest.approx(2.0, abs=2 * fit.DIFF_STEP)
    assert found[1, 1] == pytest.approx(3.0)


def test_each_parameter_is_pulled_towards_the_start_of_its_stage(monkeypatch):
    curves = synthetic_curves()
    monkeypatch.setattr(fit, "evaluate", lambda runner, curves_, values, plan, grid:
                        {t: fit.subset(curves_.fit[t], plan[t][1]) for t in plan})
    setup = fit.problem("mobility", curves, fit.Values("nmos"), None)
    count = len(setup.group)
    assert not np.any(setup.function(setup.start)[-count:])
    moved = setup.start.copy()
    moved[2] += 0.1
    tail = setup.function(moved)[-count:]
    assert tail[2] == pytest.approx(0.1 * fit.PULL) and np.count_nonzero(tail) == 1


@pytest.mark.parametrize("stage", ["short", "temp", "overlap"])
def test_a_later_pass_has_a_limit_of_its_own(stage):
    count = len(cards.GROUPS[stage])
    first = fit.RUNS_A_PARAMETER.get(stage, fit.RUNS_A_PARAMETER["other"])
    later = fit.LATER_RUNS_A_PARAMETER.get(stage, fit.LATER_RUNS_A_PARAMETER["other"])
    assert fit.run_limit(stage) == first * (count + 1)
    assert fit.run_limit(stage, number=2) == later * (count + 1) < fit.run_limit(stage)
