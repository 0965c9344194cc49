import pytest

from kicard import card as cards
from kicard import selection


def runs(ids, decade=0.2, cgg=0.08, cgd=0.06, mid=0.05, scores=(0.4, 0.6, 0.5)):
    return [selection.Figures(i, decade, cgg, cgd, mid, dict(zip(selection.SCORES, scores))) for i in ids]


REFERENCE = runs([0.200, 0.200])


@pytest.mark.parametrize("probe, admitted", [(0.1899, True), (0.1901, False)])
def test_a_gain_of_one_point_is_the_least_admitted(probe, admitted):
    verdict = selection.judge(REFERENCE, runs([probe, probe]))
    assert verdict.admitted is admitted
    assert verdict.gain == pytest.approx(0.200 - probe)


def test_a_gain_within_the_spread_admits_nothing():
    verdict = selection.judge(REFERENCE, runs([0.150, 0.180]))
    assert verdict.gain == pytest.approx(0.02)
    assert verdict.spread == pytest.approx(0.03)
    assert not verdict.admitted and "within the spread" in verdict.reason
    assert selection.judge(runs([0.200, 0.230]), runs([0.150, 0.150])).spread == pytest.approx(0.03)
    assert selection.judge(REFERENCE, runs([0.150, 0.160])).admitted


def test_the_worse_run_sets_the_gain_in_both_orders():
    for order in ([0.15, 0.17], [0.17, 0.15]):
        assert selection.judge(REFERENCE, runs(order)).gain == pytest.approx(0.03)


@pytest.mark.parametrize("name, loss, admitted", [("decade", 0.0099, True), ("decade", 0.0101, False),
                                                  ("cgg", 0.0099, True), ("cgg", 0.0101, False),
                                                  ("cgd", 0.0099, True), ("cgd", 0.0101, False),
                                                  ("mid", 0.0099, True), ("mid", 0.0101, False)])
def test_another_mark_may_worsen_by_one_point(name, loss, admitted):
    kinds = {"decade": 0.2, "cgg": 0.08, "cgd": 0.06, "mid": 0.05}
    kinds[name] += loss
    verdict = selection.judge(REFERENCE, runs([0.15, 0.15], **kinds))
    assert verdict.admitted is admitted


@pytest.mark.parametrize("index", range(3))
@pytest.mark.parametrize("loss, admitted", [(0.0499, True), (0.0501, False)])
def test_a_scaling_score_may_worsen_by_five_points(index, loss, admitted):
    scores = [0.4, 0.6, 0.5]
    scores[index] += loss
    verdict = selection.judge(REFERENCE, runs([0.15, 0.15], scores=scores))
    assert verdict.admitted is admitted
    if not admitted:
        assert selection.SCORES[index] in verdict.reason


def test_the_larger_of_two_gains_ranks_first_in_both_orders():
    big = selection.Verdict(0.05, 0.0, True, "")
    small = selection.Verdict(0.02, 0.0, True, "")
    refused = selection.Verdict(0.09, 0.0, False, "")
    assert selection.ranked({"a": small, "b": big, "c": refused}) == ["b", "a"]
    assert selection.ranked({"b": big, "a": small, "c": refused}) == ["b", "a"]


def test_garbled_figures_fail():
    with pytest.raises(selection.SelectionError, match="no magnitude"):
        runs([float("nan")])
    with pytest.raises(selection.SelectionError, match="no magnitude"):
        runs([-0.1])
    with pytest.raises(selection.SelectionError, match="between"):
        selection.Figures(0.1, 0.1, 0.1, 0.1, 0.1, {"L array": 0.1, "W array": 0.1})
    with pytest.raises(selection.SelectionError, match="two runs"):
        selection.judge(runs([0.2]), runs([0.1, 0.1]))
    with pytest.raises(selection.SelectionError, match="no run"):
        selection.worse([], "id")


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


def test_a_value_outside_its_bounds_is_not_nudged():
    groups = {"temp": (cards.Parameter("kt1", -1.0, 0.2, -0.11),)}
    with pytest.raises(selection.SelectionError, match="KT1"):
        selection.nudged({"kt1": 0.5}, groups, ("temp",), "nmos")


@pytest.mark.parametrize("whole, noise, admitted", [(0.1899, 0.0, True), (0.1901, 0.0, False), (0.15, 0.049, True),
                                                    (0.15, 0.051, False), (0.2887, 0.0065, False)])
def test_the_whole_fit_must_keep_the_gain_beyond_the_screen_spread(whole, noise, admitted):
    reference, = runs([0.200])
    found, = runs([whole])
    verdict = selection.confirm(reference, found, noise)
    assert verdict.admitted is admitted
    assert verdict.gain == pytest.approx(0.200 - whole)


def test_the_whole_fit_may_not_cost_another_mark():
    reference, = runs([0.200])
    found, = runs([0.15], cgg=0.0901)
    assert not selection.confirm(reference, found, 0.0).admitted
