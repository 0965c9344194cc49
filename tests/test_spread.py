import json

import pytest

from kicard import flow, selection, spread


def run(id_, decade=0.2, cgg=0.1, cgd=0.05, mid=0.1, nudge=0.0, trace=(), unconverged=()):
    figures = selection.Figures(id_, decade, cgg, cgd, mid, dict.fromkeys(selection.SCORES, 0.3), unconverged, ())
    return {"figures": figures.__dict__, "runs": 2000, "minutes": 12.0, "nudge": nudge, "trace": list(trace)}


def step(number, stage, cost):
    return {"pass": number, "stage": stage, "cost": cost}


@pytest.mark.parametrize("order", [1, -1])
def test_the_spread_is_the_largest_less_the_smallest_in_either_order(order):
    runs = [run(0.2354, decade=0.345), run(0.3628, decade=0.300), run(0.2500, decade=0.320)][::order]
    found = spread.spreads([r["figures"] for r in runs])
    assert found["id"] == pytest.approx(0.1274)
    assert found["decade"] == pytest.approx(0.045)
    assert found["cgg"] == 0.0


def test_one_run_has_no_spread():
    with pytest.raises(spread.SpreadError, match="two runs"):
        spread.spreads([run(0.2)["figures"]])


@pytest.mark.parametrize("name", list(spread.LIMITS))
@pytest.mark.parametrize("excess, missed", [(-1e-4, False), (1e-4, True)])
def test_a_spread_just_past_its_limit_misses(name, excess, missed):
    found = dict.fromkeys(spread.LIMITS, 0.0)
    found[name] = spread.LIMITS[name] + excess
    assert (spread.misses(found) == [name]) is missed


@pytest.mark.parametrize("order", [1, -1])
def test_two_traces_part_at_the_first_stage_past_one_percent(order):
    plain = [step(1, "vth", 1.0), step(1, "short", 50.0), step(1, "temp", 9.0)]
    nudged = [step(1, "vth", 1.005), step(1, "short", 51.0), step(1, "temp", 20.0)]
    first, second = (plain, nudged)[::order]
    number, stage, one, other = spread.parting(first, second)
    assert (number, stage) == (1, "short")
    assert {one, other} == {50.0, 51.0}
    assert spread.parting(plain, plain) is None


def test_traces_of_other_stages_cannot_be_compared():
    with pytest.raises(spread.SpreadError, match="stage short against pass 1 stage dits"):
        spread.parting([step(1, "short", 1.0)], [step(1, "dits", 1.0)])


def test_the_section_names_the_figures_the_spread_and_the_parting_stage():
    plain = run(0.2354, trace=[step(1, "short", 50.0), step(1, "temp", 9.0)])
    nudged = run(0.3628, nudge=1e-6, trace=[step(1, "short", 50.1), step(1, "temp", 12.0)])
    again = run(0.2400, nudge=2e-6, trace=[step(1, "short", 50.0), step(1, "temp", 9.0)])
    out, found, missed = spread.lines("pfet_01v8_hvt", [plain, nudged, again], "kicard spread --device x")
    text = "\n".join(out)
    assert "| Id | 23.54% | 36.28% | 24.00% | 12.74 points | 1.00 points | no |" in text
    assert "| log10(Id) | 0.200 decade | 0.200 decade | 0.200 decade | 0.000 decade | 0.010 decade | yes |" in text
    assert "The nudged 1e-06 fit first parts from the plain fit in pass 1, stage temp" in text
    assert "The nudged 2e-06 fit keeps every stage's cost within 1% of the plain fit's." in text
    assert missed == ["id"] and text.endswith("misses the spread limits: Id by 12.74 points.\n")
    assert "`kicard spread --device x`" in text


def test_the_section_replaces_its_own_and_keeps_what_follows():
    report = "# Fit\n\n## Stages\n\nrows\n\n## Spread of nudged starts\n\nold\n\n## Oracles\n\nkept\n"
    found = spread.insert(report, "## Spread of nudged starts\n\nnew\n")
    assert "old" not in found and "new" in found
    assert found.index("## Stages") < found.index("new") < found.index("## Oracles")
    assert found.endswith("kept\n")
    assert spread.insert("# Fit\n", "## Spread of nudged starts\n\nnew\n").endswith("\n\n## Spread of nudged starts\n\nnew\n")


def test_a_finished_fit_without_its_report_or_trace_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(spread.fit, "finished", lambda build, flavour: (None, None))
    with pytest.raises(spread.SpreadError, match="fit.json is missing"):
        spread.finished(tmp_path, "nfet_01v8")
    path = flow.report_path(tmp_path, "nfet_01v8", "fit").with_suffix(".json")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"runs": 10, "missed_stages": []}))
    with pytest.raises(spread.SpreadError, match="holds no stage trace"):
        spread.finished(tmp_path, "nfet_01v8")
    path.write_text("{ not json")
    with pytest.raises(spread.SpreadError, match="is no JSON file"):
        spread.finished(tmp_path, "nfet_01v8")


def test_a_build_without_curves_is_refused_before_any_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(spread, "whole", lambda *args: pytest.fail("a repeat ran without curves"))
    with pytest.raises(spread.SpreadError, match="curves/nfet_01v8 is missing"):
        spread.run(tmp_path, "nfet_01v8", 2, "kicard spread --device nfet_01v8")
