import json

import pytest

from kicard import card as cards
from kicard import fit, form, kit, oracle, sweep, validate

from test_fit import synthetic_data


def full_curves(flavour):
    plan = sweep.make_plan(flavour, temps=[fit.ROOM])
    data = {t: synthetic_data(plan.geometries) for t in sweep.FIT_TEMPS}
    return fit.Curves(kit.flavour(flavour), plan.geometries, data, data, "synthetic")


@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
@pytest.mark.parametrize("kind", oracle.KINDS)
def test_oracle_reads_only_its_own_geometry_after_mobility(flavour, kind):
    curves = full_curves(flavour)
    shape = form.load(flavour)
    large = curves.geometries.index(sweep.LARGE)
    judged = curves.roles(sweep.JUDGED)
    assert len(judged) >= 5
    for own in judged:
        values = fit.Values(curves.flavour.polarity, groups=oracle.groups(kind, shape.stage_groups()))
        problems = oracle.plan(curves, own, kind, values)
        assert tuple(problems) == oracle.REFIT
        for stage, setup in problems.items():
            read = {i for _, indices in setup.plan.values() for i in indices}
            assert read == ({large} if stage in oracle.ON_LARGE else {own}), (stage, curves.geometries[own])


def test_freed_oracle_frees_the_large_groups_and_the_unfitted_parameters():
    curves = full_curves("pfet_01v8_hvt")
    shape = form.load("pfet_01v8_hvt")
    own = curves.geometries.index((0.15, 1.0))
    fitted = {}
    for kind in oracle.KINDS:
        values = fit.Values("pmos", groups=oracle.groups(kind, shape.stage_groups()))
        fitted[kind] = {s: {p.name for p in setup.group} for s, setup in oracle.plan(curves, own, kind, values).items()}
    added = fitted["freed"]["short"] - fitted["staged"]["short"]
    assert {"vth0", "k1", "nfactor", "voff", "u0", "ua", "prwb", "delta", "ndep"} <= added
    assert {"vfbsdoff", "cgbo"} <= fitted["freed"]["overlap"] - fitted["staged"]["overlap"]
    assert {"tvoff", "prt"} <= fitted["freed"]["temp"] - fitted["staged"]["temp"]
    assert fitted["freed"]["cv"] == fitted["staged"]["cv"] == {"dtox", "ngate"}
    assert fitted["freed"]["dits"] == fitted["staged"]["dits"]


def test_free_parameters_start_at_the_values_that_the_card_writes():
    written = cards.card_values("nmos", cards.starting_values("nmos"))
    for group in oracle.FREE.values():
        for p in group:
            assert p.low <= p.start <= p.high, p.name
            assert p.start == written.get(p.name, 0.0), p.name
            assert cards.group_of(p.name) is None, p.name


def marks(id_worst=None, decade=None, cgg=None, cgd=None):
    found = validate.Marks()
    for mark, value in ((found.id, id_worst), (found.decade, decade), (found.cgg, cgg), (found.cgd, cgd)):
        if value is not None:
            mark.worst, mark.points, mark.where = value, 3, f"at {value}"
    return found


@pytest.mark.parametrize("first, second", [(-0.08, 0.06), (0.06, -0.08)])
def test_fold_picks_the_worst_of_unequal_errors_in_both_orders(first, second):
    folded = oracle.fold({-40.0: marks(first, 0.01, 0.02, 0.01), 125.0: marks(second, -0.03, 0.01, 0.03)},
                         (0.15, 0.42))
    assert folded["id"]["worst"] == -0.08 and folded["id"]["where"] == "at -0.08"
    assert folded["decade"]["worst"] == -0.03 and folded["cgg"]["worst"] == 0.02
    assert folded["id"]["points"] == 6 and folded["cgd"]["worst"] == 0.03


def test_geometry_with_no_judged_point_fails():
    with pytest.raises(oracle.OracleError, match="0.15x0.42: no point was judged for the Cgg error"):
        oracle.fold({27.0: marks(0.01, 0.01, None, 0.01), 125.0: marks(0.02, 0.02, None, 0.01)}, (0.15, 0.42))
    with pytest.raises(oracle.OracleError, match="0.15x0.42: no point was judged for the Cgd error"):
        oracle.fold({27.0: marks(0.01, 0.01, 0.01)}, (0.15, 0.42))
    with pytest.raises(oracle.OracleError, match="no point"):
        oracle.fold({}, (0.15, 0.42))


def figures(id_worst, decade=0.01, cgg=0.01, temp=27.0, cgd=0.01):
    return {"id": {"worst": id_worst, "where": "w", "bound": 0.05, "points": 1, "temp": temp},
            "decade": {"worst": decade, "where": "w", "bound": 0.05, "points": 1, "temp": temp},
            "cgg": {"worst": cgg, "where": "w", "bound": 0.05, "points": 1, "temp": temp},
            "cgd": {"worst": cgd, "where": "w", "bound": 0.05, "points": 1, "temp": temp}}


def entry(l_um, w_um, staged, freed, unconverged=()):
    found = {"l_um": l_um, "w_um": w_um, "card": figures(0.2),
             "apart": {"mv": 9.5, "multiple": 2.4, "where": "0.15x0.42, 1.8 V, 0 V, 125 C"}}
    for kind, values in (("staged", staged), ("freed", freed)):
        missed = list(unconverged) if kind == "staged" else []
        found[kind] = {"figures": values, "converged": not missed, "unconverged": missed,
                       "meets": oracle.meets(values), "stages": [], "moves": []}
    found["freed"]["moves"] = [{"parameter": "prwb", "staged": 0.0, "freed": 0.3, "score": 2.0,
                                "figures": figures(0.1)}]
    return found


@pytest.mark.parametrize("swapped", [False, True])
def test_floor_takes_the_smaller_error_of_each_figure_from_either_oracle(swapped):
    first, second = figures(-0.07, decade=0.126, cgd=0.1869), figures(0.03, decade=-0.149, cgd=0.2012)
    staged, freed = (second, first) if swapped else (first, second)
    found, = oracle.floor([entry(0.15, 0.42, staged, freed)])
    holder = {"first": "freed" if swapped else "staged", "second": "staged" if swapped else "freed"}
    assert found["figures"]["id"]["worst"] == 0.03 and found["figures"]["id"]["oracle"] == holder["second"]
    assert found["figures"]["decade"]["worst"] == 0.126 and found["figures"]["decade"]["oracle"] == holder["first"]
    assert found["figures"]["cgd"]["worst"] == 0.1869 and found["figures"]["cgd"]["oracle"] == holder["first"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_floor_is_the_worst_geometry_in_both_orders(order):
    entries = [entry(0.15, 0.42, figures(-0.07), figures(0.08)), entry(0.15, 0.65, figures(0.04), figures(-0.045))]
    worst = oracle.worst_floor(oracle.floor(entries[::order]))
    assert worst["id"]["worst"] == -0.07
    assert worst["id"]["geometry"] == "0.15x0.42" and worst["id"]["oracle"] == "staged"


@pytest.mark.parametrize("order", [1, -1])
def test_an_unconverged_oracle_gives_no_floor_even_where_it_is_smaller(order):
    staged, freed = figures(0.01, decade=0.2), figures(0.04, decade=0.1)
    found, = oracle.floor([entry(0.15, 0.42, staged, freed, unconverged=["short"])])
    assert found["unconverged"] == ["staged"]
    assert {n: f["oracle"] for n, f in found["figures"].items()} == dict.fromkeys(oracle.NAMES, "freed")
    assert found["figures"]["id"]["worst"] == 0.04
    both = entry(0.15, 0.42, staged, freed, unconverged=["short"])
    both["freed"].update(converged=False, unconverged=["temp"])
    floors = {f["geometry"]: f for f in oracle.floor([both, entry(0.15, 0.65, figures(0.02), figures(0.03))][::order])}
    assert floors["0.15x0.42"]["figures"] == {}
    assert floors["0.15x0.65"]["figures"]["id"]["worst"] == 0.02
    assert oracle.worst_floor(floors.values())["id"]["geometry"] == "0.15x0.65"


def test_unconverged_oracle_is_reported_and_gives_no_floor():
    entries = [entry(0.15, 0.42, figures(0.01), figures(0.03), unconverged=["short"]),
               entry(0.15, 0.65, figures(0.04), figures(0.02))]
    entries[0]["freed"].update(converged=False, unconverged=["temp"])
    assert oracle.verdict(entries[1]) == "the staged oracle meets the marks"
    assert "the staged oracle is unconverged in short, so its figures are no floor" in oracle.verdict(entries[0])
    text = "\n".join(oracle.lines({"geometries": entries, "programmes": []}))
    assert "unconverged in short" in text
    assert "| 0.15x0.42 | no converged oracle | no converged oracle | no converged oracle | no converged oracle |" in text
    assert "| 0.15x0.65 | +2.00%, freed | +0.010 decade, staged | +1.00%, staged | +1.00%, staged |" in text
    assert "No converged oracle gives a floor at 0.15x0.42 (Id, log10(Id), Cgg, Cgd)." in text
    assert "The worst floor over the geometries is Id +2.00% at 0.15x0.65 (freed)" in text


def test_unconverged_stage_is_carried_into_the_oracle(monkeypatch):
    curves = full_curves("nfet_01v8")
    own = curves.geometries.index((0.15, 0.42))
    values = fit.Values("nmos", groups=oracle.groups("staged", form.load("nfet_01v8").stage_groups()))

    def solve(setup, limit, curves_):
        return fit.Solved({p.name: values.values[p.name] for p in setup.group}, limit, setup.stage != "dits", 0.0,
                          0.1, 3, 0.0, "cost tolerance", [1.0, 1.0, 1.0], 1)

    monkeypatch.setattr(fit, "solve", solve)
    stages = oracle.refit(curves, own, "staged", values, None)
    assert [s.stage for s in stages] == list(oracle.REFIT)
    assert oracle._result(stages, figures(0.01))["unconverged"] == ["dits"]
    assert not oracle._result(stages, figures(0.01))["converged"]


def test_verdict_tells_the_method_from_the_form():
    assert oracle.verdict(entry(0.15, 1, figures(0.03), figures(0.02))) == "the staged oracle meets the marks"
    found = oracle.verdict(entry(0.15, 1, figures(0.09), figures(0.04)))
    assert found == "Id: the method's, met once freed (PRWB cost the most put back)"
    found = oracle.verdict(entry(0.15, 1, figures(0.09, cgg=-0.07), figures(0.06, cgg=-0.07)))
    assert found == ("Id: the form's, the freed oracle keeps +6.00% at w; "
                     "Cgg: the form's, the freed oracle keeps -7.00% at w")


def test_an_unconverged_freed_oracle_tells_the_method_but_never_the_form():
    met = entry(0.45, 1, figures(0.09), figures(0.03))
    missed = entry(0.45, 1, figures(0.09), figures(0.06))
    for found in (met, missed):
        found["freed"].update(converged=False, unconverged=["short"])
    assert oracle.verdict(met) == ("Id: the method's, met once freed (PRWB cost the most put back); the freed oracle "
                                   "is unconverged in short, so its figures are no floor")
    assert oracle.verdict(missed).startswith("Id: not told, the freed oracle keeps +6.00% unconverged")


@pytest.mark.parametrize("temp, fitted", [(-40.0, False), (27.0, True), (125.0, False)])
def test_a_cgg_miss_where_no_stage_fits_cgg_is_the_method_s(temp, fitted):
    found = oracle.verdict(entry(0.15, 1, figures(0.01, cgg=0.09, temp=temp), figures(0.01, cgg=0.08, temp=temp)))
    if fitted:
        assert found == "Cgg: the form's, the freed oracle keeps +8.00% at w"
    else:
        assert found == f"Cgg: the method's, no stage fits it at {temp:g} C, where the freed oracle keeps +8.00%"


@pytest.mark.parametrize("temp", [-40.0, 0.0, 100.0, 125.0])
def test_current_is_fitted_at_and_between_the_fit_temperatures(temp):
    assert oracle.fitted_at("id", temp) and oracle.fitted_at("decade", temp)
    assert not oracle.fitted_at("id", 150.0)
    assert oracle.fitted_at("cgg", 27.0) and not oracle.fitted_at("cgg", temp)


@pytest.mark.parametrize("scores, kept", [((0.09, 0.07), 2), ((0.07, 0.09), 1), ((0.04, 0.09), 1)])
def test_passes_keep_the_better_card_and_stop_once_the_marks_are_met(monkeypatch, scores, kept):
    judged = iter(scores)
    ran = []

    def refit(curves, own, kind, values, runner):
        ran.append(len(ran) + 1)
        values.values = dict(values.values, u0=0.01 * len(ran))
        return [oracle.StageRun("short", 1, 1, 60, True, 0.1)]

    monkeypatch.setattr(oracle, "refit", refit)
    monkeypatch.setattr(oracle, "judge", lambda curves, own, values, runner: figures(next(judged)))
    values = fit.Values("nmos")
    found = oracle.passes(None, 0, "staged", values, None)
    assert found["pass"] == kept and values.values["u0"] == pytest.approx(0.01 * kept)
    assert len(ran) == (1 if scores[0] <= 0.05 else 2)


def test_fit_report_section_says_when_nothing_is_committed_and_what_differs(tmp_path):
    curves = full_curves("nfet_01v8")
    shape = form.load("nfet_01v8")
    values = cards.starting_values("nmos")
    text = "\n".join(oracle.section("nfet_01v8", curves, values, shape, tmp_path))
    assert "No oracle figures of nfet_01v8 are committed" in text
    summary = {"stamp": "Made by `kicard reach --device nfet_01v8`.", "curves": curves.digest, "form": shape.digest,
               "card": oracle.card_digest("nfet_01v8", "nmos", dict(values, u0=0.04)),
               "geometries": [entry(0.15, 0.42, figures(0.03), figures(0.02))], "programmes": ["p"]}
    (tmp_path / "nfet_01v8.json").write_text(json.dumps(summary))
    text = "\n".join(oracle.section("nfet_01v8", curves, values, shape, tmp_path))
    assert "measured on another card than this fit's" in text
    assert "| 0.15x0.42 | +20.00% / +0.010 decade / +1.00% / +1.00% | +3.00%" in text
    for entry_ in summary["geometries"]:
        for kind in ("card", "staged", "freed"):
            figures_ = entry_[kind] if kind == "card" else entry_[kind]["figures"]
            del figures_["cgd"]
    (tmp_path / "nfet_01v8.json").write_text(json.dumps(summary))
    text = "\n".join(oracle.section("nfet_01v8", curves, values, shape, tmp_path))
    assert "| 0.15x0.42 | +20.00% / +0.010 decade / +1.00% / not measured | +3.00%" in text
    summary["card"] = oracle.card_digest("nfet_01v8", "nmos", dict(values, u0=values["u0"] * (1 + 1e-14)))
    (tmp_path / "nfet_01v8.json").write_text(json.dumps(summary))
    assert "the same kit curves, card form and card" in "\n".join(
        oracle.section("nfet_01v8", curves, values, shape, tmp_path))


def test_programmes_need_the_sweep_report(tmp_path):
    with pytest.raises(oracle.OracleError, match="sweep.json is missing"):
        oracle.programmes(tmp_path, "nfet_01v8")
    folder = tmp_path / "reports" / "nfet_01v8"
    folder.mkdir(parents=True)
    (folder / "sweep.json").write_text(json.dumps({"reach": {"measured": True, "sets": {}}}))
    with pytest.raises(oracle.OracleError, match="lacks 'cell_length'"):
        oracle.programmes(tmp_path, "nfet_01v8")


@pytest.mark.slow
def test_free_parameters_are_known_to_ngspice_and_start_at_its_defaults(tmp_path):
    import numpy as np
    from kicard import pool
    from test_fit import curves_at_room

    curves = curves_at_room(tmp_path)
    values = cards.starting_values("nmos")
    free = {p.name: p.start for group in oracle.FREE.values() for p in group}
    moved = {p.name: p.from_unit(0.5) for group in oracle.FREE.values() for p in group}
    runner = pool.Pool(1, tmp_path)
    plan = {fit.ROOM: (["idvg_lin", "idvd", "cgg"], [curves.geometries.index((0.15, 0.42))])}
    plain, explicit, far = (fit.evaluate(runner, curves, dict(values, **extra), plan, "fit")[fit.ROOM]
                            for extra in ({}, free, moved))
    for key in ("idvg_lin_id_a", "idvd_id_a", "cgg_cgg_f"):
        np.testing.assert_allclose(explicit[key], plain[key], rtol=1e-9, atol=1e-21, err_msg=key)
    assert not np.allclose(far["idvd_id_a"], plain["idvd_id_a"], rtol=1e-3)


def test_moves_put_back_one_freed_parameter_at_a_time_largest_cost_first(monkeypatch):
    judged = []

    def judge(curves, own, values, runner):
        judged.append(values)
        # delta comes after vth0 among the freed parameters, so only the sort can put it first
        worst = 0.02 + (0.04 if values["vth0"] == 0.50 else 0.0) + (0.10 if values["delta"] == 0.01 else 0.0)
        return figures(worst)

    monkeypatch.setattr(oracle, "judge", judge)
    staged = dict(cards.starting_values("nmos"), vth0=0.50)
    freed = dict(staged, vth0=0.52, delta=0.02)
    for group in oracle.FREE.values():
        for p in group:
            freed.setdefault(p.name, p.start)
    freed["delta"] = 0.02
    found = oracle.moves(None, 0, staged, freed, figures(0.02), None)
    assert [m["parameter"] for m in found] == ["delta", "vth0"]
    assert found[0]["staged"] == 0.01 and found[1]["staged"] == 0.50
    assert found[0]["score"] == pytest.approx(0.12 / 0.05)
    assert len(judged) == 2


@pytest.mark.parametrize("own", [0, 4])
def test_threshold_apart_at_one_geometry_leaves_the_drain_shift_s_change_with_temperature(tmp_path, own):
    import numpy as np
    from test_reach import DRAIN_MV, DRAIN_SLOPE_V, DRAINS, JUDGED, STRETCH, TEMPS, separable, small_plan, \
        write_curves

    vth = separable() + DRAIN_SLOPE_V * np.array(DRAINS)[None, :, None, None] * STRETCH[None, None, None, :]
    plan = small_plan()
    write_curves(tmp_path, plan, vth)
    check = {t: sweep.load_curves(tmp_path, "nfet_01v8", t, "check") for t in TEMPS}
    curves = fit.Curves(kit.flavour("nfet_01v8"), list(JUDGED), {}, check, "synthetic")
    found = oracle.alone(curves, own)
    assert found["mv"] == pytest.approx(DRAIN_MV, rel=1e-6)
    assert found["multiple"] > 0
    flat = separable()
    write_curves(tmp_path, plan, flat)
    check = {t: sweep.load_curves(tmp_path, "nfet_01v8", t, "check") for t in TEMPS}
    curves = fit.Curves(kit.flavour("nfet_01v8"), list(JUDGED), {}, check, "synthetic")
    assert oracle.alone(curves, own)["mv"] == pytest.approx(0.0, abs=1e-6)


def test_card_digest_follows_the_written_card():
    values = cards.starting_values("pmos")
    same = oracle.card_digest("pfet_01v8_hvt", "pmos", values)
    assert oracle.card_digest("pfet_01v8_hvt", "pmos", dict(values, u0=values["u0"] * (1 + 1e-13))) == same
    assert oracle.card_digest("pfet_01v8_hvt", "pmos", dict(values, u0=values["u0"] * (1 + 1e-6))) != same
