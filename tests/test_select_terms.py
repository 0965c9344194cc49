import importlib.util
import json
import sys
from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import pytest

from kicard import card as cards
from kicard import fit, selection, spread

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "select_terms.py"
spec = importlib.util.spec_from_file_location("select_terms", SCRIPT)
select_terms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(select_terms)

FLAVOUR = "nfet_01v8"
NAMES = ("LU0", "WU0")


def figures(worst, unconverged=(), missed=()):
    return selection.Figures(worst, 0.2, 0.08, 0.06, 0.05, dict(zip(selection.SCORES, (0.4, 0.6, 0.5))),
                             unconverged, missed)


def entry(worst=0.15, unconverged=()):
    return {"figures": figures(worst, unconverged).__dict__, "runs": 10}


class Executor:
    """Runs nothing and hands back a finished probe, keeping what it was asked to run."""

    def __init__(self):
        self.calls = []

    def submit(self, function, *args):
        self.calls.append((function.__name__, args))
        future = Future()
        future.set_result(entry())
        return future


def probes(build, monkeypatch, digest="a" * 64, start=None):
    curves = SimpleNamespace(digest=digest, flavour=SimpleNamespace(polarity="nmos"))
    finished = SimpleNamespace(values=start or cards.starting_values("nmos"))
    monkeypatch.setattr(fit, "finished", lambda build, flavour: (curves, finished))
    made = select_terms.Probes(FLAVOUR, build, 1)
    made.executor.shutdown()
    made.executor = Executor()
    return made


# probe file

def test_refits_made_on_other_curves_run_again(tmp_path, monkeypatch):
    probes(tmp_path, monkeypatch, digest="b" * 64).run({"probe": NAMES})
    again = probes(tmp_path, monkeypatch)
    found = again.run({"probe": NAMES})
    assert [name for name, _ in again.executor.calls] == ["refit", "refit"]
    assert [args[-1] for _, args in again.executor.calls] == [0, 1]
    assert len(found["probe"]) == select_terms.REPEATS


def test_refits_on_the_same_curves_and_start_are_kept(tmp_path, monkeypatch):
    probes(tmp_path, monkeypatch).run({"probe": NAMES})
    again = probes(tmp_path, monkeypatch)
    found = again.run({"probe": NAMES})
    assert again.executor.calls == []
    assert found["probe"] == [figures(0.15), figures(0.15)]


def test_refits_from_another_start_card_run_again(tmp_path, monkeypatch):
    probes(tmp_path, monkeypatch).run({"probe": NAMES})
    start = cards.starting_values("nmos")
    start["u0"] *= 1.01
    again = probes(tmp_path, monkeypatch, start=start)
    again.run({"probe": NAMES})
    assert len(again.executor.calls) == select_terms.REPEATS


def test_refits_kept_under_keys_without_digests_run_again(tmp_path, monkeypatch):
    folder = tmp_path / "select" / FLAVOUR
    folder.mkdir(parents=True)
    (folder / "probes.json").write_text(json.dumps({f"{'+'.join(NAMES)}#{r}": entry() for r in range(2)}))
    again = probes(tmp_path, monkeypatch)
    again.run({"probe": NAMES})
    assert len(again.executor.calls) == select_terms.REPEATS


def test_whole_fits_made_on_other_curves_run_again_and_the_same_are_kept(tmp_path, monkeypatch):
    groups = {"committed form": [(("WETA0",), "committed")], "grown": [(("WETA0",), "committed"), (NAMES, "grown")]}
    probes(tmp_path, monkeypatch, digest="b" * 64).wholes(groups)
    again = probes(tmp_path, monkeypatch)
    found = again.wholes(groups)
    assert sorted((name, args[-1]) for name, args in again.executor.calls) == [("whole", 0), ("whole", 0),
                                                                              ("whole", 1), ("whole", 1)]
    assert {label: len(runs) for label, runs in found.items()} == {"committed form": 2, "grown": 2}
    kept = probes(tmp_path, monkeypatch)
    kept.wholes(groups)
    assert kept.executor.calls == []


def test_a_stored_probe_without_its_unconverged_stages_fails_to_load(tmp_path, monkeypatch):
    made = probes(tmp_path, monkeypatch)
    stale = entry()
    del stale["figures"]["unconverged"]
    made.path.write_text(json.dumps({made.key(NAMES, r): stale for r in range(2)}))
    again = probes(tmp_path, monkeypatch)
    with pytest.raises(selection.SelectionError, match="lack unconverged"):
        again.run({"probe": NAMES})
    assert again.executor.calls == []


# refits and whole fits

def fake_figures(curves, values, runner, unconverged, missed):
    return figures(0.15, tuple(unconverged), tuple(missed)), {}


def test_a_refit_keeps_its_unconverged_stages(tmp_path, monkeypatch):
    monkeypatch.setattr(select_terms, "figures", fake_figures)
    monkeypatch.setattr(fit, "wants_flat_band", lambda values: False)
    monkeypatch.setattr(fit, "fit_stage", lambda stage, curves, values, runner:
                        SimpleNamespace(runs=5, converged=stage not in ("dits", "temp")))
    curves = SimpleNamespace(flavour=SimpleNamespace(polarity="nmos"))
    shape = select_terms.shaped(FLAVOUR, [(NAMES, "candidate")])
    found = select_terms.refit(curves, cards.starting_values("nmos"), shape, tmp_path / "run", repeat=1)
    assert found["figures"]["unconverged"] == ("dits", "temp")
    assert found["figures"]["missed"] == ()
    assert found["stage_runs"] == 5 * len(select_terms.REFIT)


@pytest.mark.parametrize("repeat, nudge", [(0, 0.0), (1, selection.NUDGE)])
def test_a_whole_fit_starts_afresh_and_keeps_its_unconverged_and_missed_stages(tmp_path, monkeypatch, repeat, nudge):
    build, folder = tmp_path / "build", tmp_path / "whole"
    (build / "curves" / FLAVOUR).mkdir(parents=True)
    state = fit.state_path(folder, FLAVOUR)
    state.parent.mkdir(parents=True)
    state.write_text("{}")
    asked = {}

    def fake_fit(flavour, requested, where, workers, log, shape, nudge):
        asked.update(nudge=nudge, state=state.is_file(), requested=requested)
        results = {s: SimpleNamespace(converged=s != "cv") for s in fit.ORDER}
        values = fit.Values("nmos", None, shape.stage_groups())
        return SimpleNamespace(), values, results, list(fit.ORDER), ["temp"], {"all": 100}

    monkeypatch.setattr(fit, "fit", fake_fit)
    monkeypatch.setattr(spread, "figures", fake_figures)
    shape = select_terms.shaped(FLAVOUR, [(NAMES, "candidate")])
    found = select_terms.whole(build, FLAVOUR, shape, folder, repeat)
    assert asked == {"nudge": nudge, "state": False, "requested": list(fit.ORDER)}
    assert found["figures"]["unconverged"] == ("cv",)
    assert found["figures"]["missed"] == ("temp",)


# table

def test_the_table_names_unconverged_and_missed_stages_and_the_decision():
    reference = [figures(0.2), figures(0.2)]
    runs = [figures(0.15, missed=("cv",)), figures(0.15, unconverged=("short", "temp"))]
    verdict = selection.judge(reference, runs)
    cells = dict(zip(select_terms.COLUMNS, select_terms.row("whole fit", "grown", NAMES, runs, verdict)))
    assert cells["unconverged stages"] == "none / short, temp"
    assert cells["missed stages"] == "cv / none"
    assert cells["verdict"].startswith("undecided, gains +5.00 points, but probe run 2 stopped on its run limit")
    plain = dict(zip(select_terms.COLUMNS, select_terms.row("alone", "committed form", NAMES, reference, None)))
    assert plain["unconverged stages"] == plain["missed stages"] == plain["verdict"] == ""


# whole-fit step

class Screen:
    """Probes that hand back the given worst Id errors by label and keep the whole fits asked for."""

    def __init__(self, folder, screened, whole):
        self.folder = folder
        self.screened = screened
        self.whole = whole
        self.asked = None

    def run(self, forms_by_label):
        return {label: [figures(w) for w in self.screened.get(label, (0.2, 0.2))] for label in forms_by_label}

    def wholes(self, groups_by_label):
        self.asked = groups_by_label
        return {label: [figures(w) for w in self.whole[label]] for label in groups_by_label}


@pytest.mark.parametrize("grown, terms", [((0.2, 0.2), None), ((0.199, 0.199), ["LU0", "WU0", "PU0"])])
def test_a_grown_form_is_kept_only_beyond_the_spread_of_the_committed_whole_fits(tmp_path, monkeypatch, grown,
                                                                                 terms):
    screen = Screen(tmp_path, {"committed form": (0.2, 0.2), "U0": (0.15, 0.15)},
                    {"committed form": (0.2, 0.23), "U0": grown})
    monkeypatch.setattr(select_terms, "Probes", lambda flavour, build, concurrent: screen)
    monkeypatch.setattr(sys, "argv", ["select_terms.py", FLAVOUR, str(tmp_path)])
    select_terms.main()
    assert list(screen.asked) == ["committed form", "U0"]
    assert [terms for terms, _ in screen.asked["committed form"]] == [("WETA0", "WETAB", "WKT1", "WKT2")]
    written = (tmp_path / f"{FLAVOUR}.toml").read_text()
    assert ('"LU0", "WU0", "PU0"' in written) is (terms is not None)
    table = (tmp_path / "selection.md").read_text()
    decision = "undecided, gains +3.00 points, within the spread" if terms is None else "admitted, gains +3.10"
    assert decision in table
