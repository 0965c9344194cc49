import math
import re

import numpy as np
import pytest

from kicard import accuracy, kit, liberty, netlists, tables, transients
from kicard import truth as truth_tables

PLACE = accuracy.Place("A->Y", "all", 0.3e-9, 24e-15)
OTHER = accuracy.Place("A->Y", "all", 0.9e-9, 165e-15)


def measured(delay_rise=200e-12, delay_fall=150e-12, transition_rise=300e-12, transition_fall=250e-12):
    return transients.Measured({"rise": delay_rise, "fall": delay_fall},
                               {"rise": transition_rise, "fall": transition_fall},
                               {"rise": 1e-14, "fall": 1e-14})


def share_of(differences, place, quantity):
    return next(d.share for d in differences if d.place == place and d.quantity == quantity)


# the bound

# at 200 ps the gaining tolerance is 2% (4 ps), at 20 ps its 1 ps floor, and the bound is half of it
@pytest.mark.parametrize("reference, offset, bound, misses", [
    (200e-12, 1.99e-12, 2e-12, False), (200e-12, 2.01e-12, 2e-12, True),
    (200e-12, -1.99e-12, 2e-12, False), (200e-12, -2.01e-12, 2e-12, True),
    (20e-12, 0.499e-12, 0.5e-12, False), (20e-12, 0.501e-12, 0.5e-12, True),
    (20e-12, -0.499e-12, 0.5e-12, False), (20e-12, -0.501e-12, 0.5e-12, True),
])
def test_half_the_gaining_tolerance_of_the_reference_is_the_bound(reference, offset, bound, misses):
    assert accuracy.BOUND_SHARE * tables.gain_tolerance(reference) == pytest.approx(bound)
    differences = accuracy.compare({PLACE: measured(delay_rise=reference + offset)},
                                   {PLACE: measured(delay_rise=reference)})
    difference = next(d for d in differences if d.quantity == "cell_rise")
    assert difference.share == pytest.approx(accuracy.BOUND_SHARE * abs(offset) / bound)
    assert difference.misses is misses
    others = [d for d in differences if d.quantity != "cell_rise"]
    assert len(others) == 3 and all(d.share == 0 for d in others)


def test_every_delay_and_transition_is_compared():
    differences = accuracy.compare({PLACE: measured(200e-12, 150e-12, 300e-12, 250e-12)},
                                   {PLACE: measured(201e-12, 148e-12, 306e-12, 249e-12)})
    shares = {d.quantity: d.share for d in differences}
    assert shares == pytest.approx({"cell_rise": 1 / 4.02, "cell_fall": 2 / 2.96,
                                    "rise_transition": 6 / 6.12, "fall_transition": 1 / 4.98})


@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_worst_is_the_largest_share_in_either_order(order):
    checked = {PLACE: measured(delay_fall=152e-12), OTHER: measured(transition_rise=303e-12)}
    reference = {PLACE: measured(), OTHER: measured()}
    if order == "larger second":
        checked = dict(reversed(list(checked.items())))
        reference = dict(reversed(list(reference.items())))
    differences = accuracy.compare(checked, reference)
    if order == "larger second":
        differences.reverse()
    worst = accuracy.worst(differences)
    assert (worst.place, worst.quantity) == (PLACE, "cell_fall")
    assert worst.share == pytest.approx(2 / 3)
    assert share_of(differences, OTHER, "rise_transition") == pytest.approx(3 / 6)


def test_reference_value_sets_the_tolerance():
    forward = accuracy.compare({PLACE: measured(delay_rise=204e-12)}, {PLACE: measured(delay_rise=200e-12)})
    backward = accuracy.compare({PLACE: measured(delay_rise=200e-12)}, {PLACE: measured(delay_rise=204e-12)})
    assert share_of(forward, PLACE, "cell_rise") == pytest.approx(4 / 4)
    assert share_of(backward, PLACE, "cell_rise") == pytest.approx(4 / 4.08)


@pytest.mark.parametrize("missing", ["checked", "reference"])
def test_a_point_missing_from_either_run_fails(missing):
    full = {PLACE: measured(), OTHER: measured()}
    short = {PLACE: measured()}
    checked, reference = (short, full) if missing == "checked" else (full, short)
    differences = accuracy.compare(checked, reference)
    lacking = [d for d in differences if d.place == OTHER]
    assert len(lacking) == 4
    assert all(d.misses and d.share == math.inf for d in lacking)
    assert accuracy.worst(differences).place == OTHER
    assert f"no {missing} value" in lacking[0].describe("inv_8")
    check = accuracy.Check("inv_8", {}, {transients.PRODUCTION: differences}, 0.0)
    assert len(check.misses()) == 4


def test_a_value_that_is_not_finite_stops_the_comparison():
    with pytest.raises(tables.TableError, match="not finite"):
        accuracy.compare({PLACE: measured(transition_fall=math.nan)}, {PLACE: measured()})


def test_a_check_that_compared_nothing_stops():
    check = accuracy.Check("inv_8", {}, {transients.PRODUCTION: []}, 0.0)
    with pytest.raises(ValueError, match="no point was compared"):
        check.misses()


def test_a_miss_names_cell_point_and_quantity():
    differences = accuracy.compare({PLACE: measured(transition_fall=260e-12)}, {PLACE: measured()})
    miss = accuracy.worst(differences)
    assert miss.describe("inv_8") == ("inv_8 A->Y all slew 0.3 ns load 24 fF fall_transition: 260.000 ps "
                                      "against 250.000 ps, 2.000 of the gaining tolerance")


# reference decks

TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


class Recording:
    """Stands in for the ngspice pool and keeps the deck texts, stopping before any run."""
    hits = 0
    core_seconds = 0.0

    def __init__(self):
        self.texts = []

    def run(self, jobs):
        self.texts += [job.text for job in jobs]
        raise RuntimeError("recorded")


def rendered(solver=None):
    corner = kit.corner("typ25")
    pool = Recording()
    setting = transients.Setting(corner, liberty.corner_header(corner), pool, 2)
    netlist = netlists.netlists("inv_8", ["kitref"])["kitref"]
    truth = truth_tables.TruthTable(("A",), ("Y",), {(0,): {"Y": "1"}, (1,): {"Y": "0"}})
    arcs = {a.key: a for a in truth_tables.arcs_of(truth)}
    points = [transients.Point("A->Y", 0, p.slew, p.load) for p in accuracy.INV_8.places]
    extra = () if solver is None else (solver,)
    with pytest.raises(RuntimeError, match="recorded"):
        transients.run_points(setting, netlist, truth, arcs, dict.fromkeys(points, "grid"), {"Y": 1.3e3}, *extra)
    return pool.texts


def test_production_decks_are_the_default_and_state_the_production_options():
    texts = rendered()
    assert texts == rendered(transients.PRODUCTION)
    assert len(texts) == 2
    for text in texts:
        assert "\n.option reltol=1e-4 trtol=1 chgtol=1e-17 itl1=400 itl2=200 itl4=50\n" in text


def test_reference_decks_differ_only_in_reltol_and_a_tenth_of_each_step():
    production, reference = rendered(), rendered(accuracy.REFERENCE)
    assert len(production) == len(reference) == 2
    for ours, theirs in zip(production, reference):
        assert "\n.option reltol=1e-6 trtol=1 chgtol=1e-17 itl1=400 itl2=200 itl4=50\n" in theirs
        assert TRAN.sub("", ours).replace("reltol=1e-4", "reltol=1e-6") == TRAN.sub("", theirs)
        steps = np.array([[float(v) for v in m] for m in TRAN.findall(ours)])
        finer = np.array([[float(v) for v in m] for m in TRAN.findall(theirs)])
        assert len(steps) == len(finer) > 0
        assert finer[:, 0] == pytest.approx(steps[:, 0] / 10, rel=1e-5)
        assert finer[:, 2] == pytest.approx(steps[:, 2] / 10, rel=1e-5)
        # the stop time carries two steps past the last edge
        assert finer[:, 1] - 2 * finer[:, 0] == pytest.approx(steps[:, 1] - 2 * steps[:, 0], rel=1e-6)


def test_an_option_is_changed_only_where_it_is_stated_once():
    assert transients.PRODUCTION.with_option("trtol", "7").options == (
        "reltol=1e-4 trtol=7 chgtol=1e-17 itl1=400 itl2=200 itl4=50")
    with pytest.raises(ValueError, match="state abstol 0 times"):
        transients.PRODUCTION.with_option("abstol", "1e-12")


def test_reference_is_reltol_1e_6_and_a_tenth_of_the_step_at_typ25_with_the_kit_models():
    assert (accuracy.CORNER, accuracy.MODEL_SET) == ("typ25", "kitref")
    assert accuracy.REFERENCE.options == "reltol=1e-6 trtol=1 chgtol=1e-17 itl1=400 itl2=200 itl4=50"
    assert (accuracy.REFERENCE.ramp_steps, accuracy.REFERENCE.settle_steps) == (500, 20000)


def test_fa_1_points_reach_both_outputs_at_both_ends_of_slew_and_load():
    places = accuracy.FA_1.places
    for output in ("COUT", "SUM"):
        mine = [p for p in places if p.arc.endswith(f"->{output}")]
        assert min(p.slew for p in mine) == pytest.approx(0.01e-9)
        assert max(p.slew for p in mine) == pytest.approx(1.5e-9)
        assert min(p.load for p in mine) == pytest.approx(0.5e-15)
        assert max(p.load for p in mine) == pytest.approx(accuracy.FA_1.max_capacitance[output])
    assert len(set(places)) == len(places) <= 20


# simulated check

@pytest.mark.slow
@pytest.mark.parametrize("cell", ["inv_8", "fa_1"])
def test_production_transients_hold_half_the_gaining_tolerance_of_the_reference(cell, tmp_path):
    point_set = accuracy.POINT_SETS[cell]
    check = accuracy.check(point_set, tmp_path, workers=2)
    differences = check.differences[transients.PRODUCTION]
    assert len(differences) == 4 * len(point_set.places)
    misses = check.misses()
    assert not misses, "\n".join(d.describe(cell) for d in misses)
