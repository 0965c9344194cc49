import pytest

from kicard import card as cards
from kicard import selection


def runs(ids, decade=0.2, cgg=0.08, cgd=0.06, mid=0.05, scores=(0.4, 0.6, 0.5), unconverged=(), missed=()):
    return [selection.Figures(i, decade, cgg, cgd, mid, dict(zip(selection.SCORES, scores)), unconverged, missed)
            for i in ids]


REFERENCE = runs([0.200, 0.200])


@pytest.mark.parametrize("probe, decision", [(0.1899, "admitted"), (0.1901, "refused")])
def test_a_gain_of_one_point_is_the_least_admitted(probe, decision):
    verdict = selection.judge(REFERENCE, runs([probe, probe]))
    assert verdict.decision == decision
    assert verdict.admitted is (decision == "admitted")
    assert verdict.gain == pytest.approx(0.200 - probe)


def test_a_gain_within_the_spread_is_undecided():
    verdict = selection.judge(REFERENCE, runs([0.150, 0.180]))
    assert verdict.gain == pytest.approx(0.02)
    assert verdict.spread == pytest.approx(0.03)
    assert verdict.decision == "undecided" and not verdict.admitted
    assert "within the spread" in verdict.reason
    assert selection.judge(runs([0.200, 0.230]), runs([0.150, 0.150])).spread == pytest.approx(0.03)
    assert selection.judge(REFERENCE, runs([0.150, 0.160])).admitted


@pytest.mark.parametrize("probe, decision", [([0.189, 0.195], "undecided"), ([0.193, 0.197], "refused")])
def test_a_gain_within_the_spread_that_cannot_reach_one_point_is_refused(probe, decision):
    verdict = selection.judge(REFERENCE, runs(probe))
    assert verdict.decision == decision
    assert ("even with the spread" in verdict.reason) is (decision == "refused")


def test_a_loss_beyond_the_spread_is_refused():
    verdict = selection.judge(REFERENCE, runs([0.230, 0.235]))
    assert verdict.decision == "refused"
    assert verdict.gain == pytest.approx(-0.035)


def test_the_worse_run_sets_the_gain_in_both_orders():
    for order in ([0.15, 0.17], [0.17, 0.15]):
        assert selection.judge(REFERENCE, runs(order)).gain == pytest.approx(0.03)


@pytest.mark.parametrize("name, loss, decision", [("decade", 0.0099, "admitted"), ("decade", 0.0101, "refused"),
                                                  ("cgg", 0.0099, "admitted"), ("cgg", 0.0101, "refused"),
                                                  ("cgd", 0.0099, "admitted"), ("cgd", 0.0101, "refused"),
                                                  ("mid", 0.0099, "admitted"), ("mid", 0.0101, "refused")])
def test_another_mark_may_worsen_by_one_point(name, loss, decision):
    kinds = {"decade": 0.2, "cgg": 0.08, "cgd": 0.06, "mid": 0.05}
    kinds[name] += loss
    verdict = selection.judge(REFERENCE, runs([0.15, 0.15], **kinds))
    assert verdict.decision == decision


def test_a_loss_of_another_mark_is_refused_even_within_the_spread():
    verdict = selection.judge(REFERENCE, runs([0.150, 0.180], cgg=0.0901))
    assert verdict.decision == "refused" and "cgg" in verdict.reason


@pytest.mark.parametrize("index", range(3))
@pytest.mark.parametrize("loss, decision", [(0.0499, "admitted"), (0.0501, "refused")])
def test_a_scaling_score_may_worsen_by_five_points(index, loss, decision):
    scores = [0.4, 0.6, 0.5]
    scores[index] += loss
    verdict = selection.judge(REFERENCE, runs([0.15, 0.15], scores=scores))
    assert verdict.decision == decision
    if decision == "refused":
        assert selection.SCORES[index] in verdict.reason


@pytest.mark.parametrize("side", ["probe", "reference"])
@pytest.mark.parametrize("decide", [selection.judge, selection.confirm])
def test_a_run_stopped_on_its_run_limit_is_undecided(side, decide):
    stopped = [runs([0.15])[0], runs([0.15], unconverged=("short", "temp"))[0]]
    plain = runs([0.15, 0.15])
    reference, probe = (REFERENCE, stopped) if side == "probe" else (stopped, plain)
    verdict = decide(reference, probe)
    assert verdict.decision == "undecided" and not verdict.admitted
    assert f"{side} run 2 stopped on its run limit in short, temp" in verdict.reason


def test_an_unconverged_probe_is_undecided_even_when_it_would_be_refused():
    verdict = selection.judge(REFERENCE, runs([0.25, 0.25], cgg=0.2, unconverged=("cv",)))
    assert verdict.decision == "undecided"


def test_missed_stages_decide_nothing():
    verdict = selection.confirm(runs([0.200, 0.200], missed=("cv",)), runs([0.15, 0.15], missed=("cv", "temp")))
    assert verdict.decision == "admitted"


def test_the_larger_of_two_gains_ranks_first_in_both_orders():
    big = selection.Verdict(0.05, 0.0, "admitted", "")
    small = selection.Verdict(0.02, 0.0, "admitted", "")
    refused = selection.Verdict(0.09, 0.0, "refused", "")
    undecided = selection.Verdict(0.08, 0.09, "undecided", "")
    assert selection.ranked({"a": small, "b": big, "c": refused, "d": undecided}) == ["b", "a"]
    assert selection.ranked({"d": undecided, "b": big, "a": small, "c": refused}) == ["b", "a"]


def test_garbled_figures_fail():
    with pytest.raises(selection.SelectionError, match="no magnitude"):
        runs([float("nan")])
    with pytest.raises(selection.SelectionError, match="no magnitude"):
        runs([-0.1])
    with pytest.raises(selection.SelectionError, match="between"):
        selection.Figures(0.1, 0.1, 0.1, 0.1, 0.1, {"L array": 0.1, "W array": 0.1}, (), ())
    with pytest.raises(selection.SelectionError, match="stage names"):
        runs([0.1], unconverged="cv")
    with pytest.raises(selection.SelectionError, match="two runs"):
        selection.judge(runs([0.2]), runs([0.1, 0.1]))
    with pytest.raises(selection.SelectionError, match="no run"):
        selection.worse([], "id")
    with pytest.raises(selection.SelectionError, match="none of"):
        selection.Verdict(0.1, 0.0, True, "")


def test_stored_figures_without_their_unconverged_stages_fail_to_load():
    found, = runs([0.15], unconverged=["cv"])
    data = dict(found.__dict__)
    assert selection.Figures.stored(data) == found
    del data["unconverged"]
    with pytest.raises(selection.SelectionError, match="lack unconverged"):
        selection.Figures.stored(data)
    with pytest.raises(TypeError):
        selection.Figures(**data)


def test_the_repeat_start_moves_each_refitted_parameter_inwards_by_the_nudge():
    groups = {"temp": (cards.Parameter("kt1", -1.0, 0.2, -0.11), cards.Parameter("ute", -3.0, 0.0, -1.5)),
              "cv": (cards.Parameter("dtox", -1e-9, 1e-9, 0.0),)}
    values = {"kt1": -0.76, "ute": -0.6, "dtox": 5e-10}
    moved = selection.nudged(values, groups, ("temp",), "nmos")
    assert moved["kt1"] == pytest.approx(-0.76 + 1.2e-6, abs=1e-12)
    assert moved["ute"] == pytest.approx(-0.6 - 3e-6, abs=1e-12)
    assert moved["dtox"] == 5e-10


def test_the_nudge_follows_the_sign_of_a_pmos_threshold():
    groups = {"vth": (cards.Parameter("vth0", 0.1, 1.3, 0.5),)}
    moved = selection.nudged({"vth0": -1.1}, groups, ("vth",), "pmos")
    assert moved["vth0"] == pytest.approx(-1.1 + 1.2e-6, abs=1e-12)


@pytest.mark.parametrize("step", [1e-6, 2e-6])
@pytest.mark.parametrize("polarity, parameter, ends", [
    ("nmos", cards.Parameter("kt1", -1.0, 0.2, -0.11), (-1.0, 0.2)),
    ("nmos", cards.Parameter("rsh", 1.0, 3000.0, 10.0, log=True), (1.0, 3000.0)),
    ("pmos", cards.Parameter("vth0", 0.1, 1.3, 0.5), (-1.3, -0.1))])
def test_the_nudge_keeps_a_parameter_inside_its_bounds_at_both_ends(step, polarity, parameter, ends):
    groups = {"stage": (parameter,)}
    signed = cards.signed(parameter, polarity)
    for end, inwards in zip(ends, (1.0, -1.0)):
        moved = selection.nudged({parameter.name: end}, groups, ("stage",), polarity, step)[parameter.name]
        assert signed.low < moved < signed.high
        assert signed.to_unit(moved) == pytest.approx(signed.to_unit(end) + inwards * step, abs=1e-12)


def test_a_value_outside_its_bounds_is_not_nudged():
    groups = {"temp": (cards.Parameter("kt1", -1.0, 0.2, -0.11),)}
    with pytest.raises(selection.SelectionError, match="KT1"):
        selection.nudged({"kt1": 0.5}, groups, ("temp",), "nmos")


@pytest.mark.parametrize("whole, decision", [(0.1899, "admitted"), (0.1901, "refused"), (0.2887, "refused")])
def test_the_whole_fit_must_gain_one_point_on_the_committed_form(whole, decision):
    verdict = selection.confirm(runs([0.200, 0.200]), runs([whole, whole]))
    assert verdict.decision == decision
    assert verdict.gain == pytest.approx(0.200 - whole)


@pytest.mark.parametrize("gain, decision", [(0.0499, "undecided"), (0.0501, "admitted")])
@pytest.mark.parametrize("reference_spread, whole_spread", [(0.05, 0.02), (0.02, 0.05)])
def test_the_whole_fit_must_gain_beyond_the_larger_whole_fit_spread(gain, decision, reference_spread,
                                                                     whole_spread):
    reference = runs([0.200 - reference_spread, 0.200])
    whole = runs([0.200 - gain, 0.200 - gain - whole_spread])
    verdict = selection.confirm(reference, whole)
    assert verdict.spread == pytest.approx(0.05)
    assert verdict.gain == pytest.approx(gain)
    assert verdict.decision == decision


def test_the_whole_fit_spread_of_five_points_leaves_a_gain_of_five_undecided():
    verdict = selection.confirm(runs([0.2887, 0.2326]), runs([0.24, 0.24]))
    assert verdict.spread == pytest.approx(0.0561)
    assert verdict.decision == "undecided"


def test_the_whole_fit_may_not_cost_another_mark():
    verdict = selection.confirm(runs([0.200, 0.200]), runs([0.15, 0.15], cgg=0.0901))
    assert verdict.decision == "refused"
