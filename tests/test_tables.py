import math
import re

import numpy as np
import pytest

from kicard import tables

PS = 1e-12


def corners_table():
    slews = [0.1e-9, 0.3e-9, 0.7e-9]
    loads = [1e-15, 4e-15, 10e-15]
    values = np.array([[10.0, 25.0, 60.0],
                       [14.0, 31.0, 71.0],
                       [23.0, 44.0, 97.0]]) * PS
    return tables.Table(slews, loads, values)


def by_hand(y00, y10, y01, y11, u, v):
    return (1 - u) * (1 - v) * y00 + u * (1 - v) * y10 + (1 - u) * v * y01 + u * v * y11


def test_interpolation_off_grid_in_both_axes():
    table = corners_table()
    u = (0.2e-9 - 0.1e-9) / (0.3e-9 - 0.1e-9)
    v = (7e-15 - 4e-15) / (10e-15 - 4e-15)
    expected = by_hand(25.0, 31.0, 60.0, 71.0, u, v) * PS
    assert table.at(0.2e-9, 7e-15) == pytest.approx(expected, rel=1e-12)


def test_interpolation_in_the_last_interval_of_both_axes():
    table = corners_table()
    u = (0.6e-9 - 0.3e-9) / (0.7e-9 - 0.3e-9)
    v = (9e-15 - 4e-15) / (10e-15 - 4e-15)
    assert (u, v) == pytest.approx((0.75, 5 / 6))
    expected = by_hand(31.0, 44.0, 71.0, 97.0, u, v) * PS
    assert table.at(0.6e-9, 9e-15) == pytest.approx(expected, rel=1e-12)


def test_interpolation_hits_grid_values_and_extrapolates_from_the_outer_interval():
    table = corners_table()
    assert table.at(0.7e-9, 10e-15) == pytest.approx(97 * PS)
    assert table.at(0.1e-9, 1e-15) == pytest.approx(10 * PS)
    u = (0.9e-9 - 0.3e-9) / 0.4e-9
    assert table.at(0.9e-9, 10e-15) == pytest.approx((71 + u * (97 - 71)) * PS)


def test_interpolation_is_exact_for_a_bilinear_function():
    slews = np.array([0.01, 0.05, 0.2, 1.5]) * 1e-9
    loads = np.geomspace(0.5e-15, 1e-12, 5)

    def f(s, c):
        return 3e-12 + 0.4 * s + 2e3 * c + 7e11 * s * c

    values = np.array([[f(s, c) for c in loads] for s in slews])
    table = tables.Table(slews, loads, values)
    for s, c in ((0.03e-9, 2e-15), (1.2e-9, 0.9e-12), (0.06e-9, 0.4e-12)):
        assert table.at(s, c) == pytest.approx(f(s, c), rel=1e-12)


def test_gaining_rule_two_percent_above_one_picosecond():
    assert not tables.misses_interpolation(100 * PS, 101.99 * PS)
    assert tables.misses_interpolation(100 * PS, 102.01 * PS)
    assert not tables.misses_interpolation(100 * PS, 98.01 * PS)
    assert tables.misses_interpolation(100 * PS, 97.99 * PS)


def test_gaining_rule_one_picosecond_below_fifty_picoseconds():
    assert not tables.misses_interpolation(20 * PS, 20.99 * PS)
    assert tables.misses_interpolation(20 * PS, 21.01 * PS)
    assert not tables.misses_interpolation(-30 * PS, -30.99 * PS)
    assert tables.misses_interpolation(-30 * PS, -28.99 * PS)


def test_split_follows_the_curved_axis():
    slews = np.array([0.1, 0.3, 0.5, 0.7])
    loads = np.array([1.0, 2.0, 3.0, 4.0])
    curved_in_slew = np.array([[s * s + c for c in loads] for s in slews])
    curved_in_load = curved_in_slew.T.copy()
    assert tables.split_axes(tables.Table(slews, loads, curved_in_slew), 1, 1) == ("slew",)
    assert tables.split_axes(tables.Table(loads, slews, curved_in_load), 1, 1) == ("load",)


def single(value, slews=(0.1e-9, 0.2e-9), loads=(1e-15, 2e-15)):
    return tables.Table(slews, loads, np.full((len(slews), len(loads)), value))


@pytest.mark.parametrize("card_ps, passes", [
    (105.1, False), (94.9, False), (104.9, True), (95.1, True),
    (11.9, True), (8.1, True), (12.1, False), (7.9, False),
])
def test_card_against_kit_five_percent_or_two_picoseconds(card_ps, passes):
    kit_ps = 100.0 if card_ps > 50 else 10.0
    kit = {"cell_rise": single(kit_ps * PS)}
    card = {"cell_rise": single(card_ps * PS)}
    result = tables.compare(card, kit)
    assert result.compared == 4
    assert result.passed is passes
    assert result.worst.error == pytest.approx(abs(card_ps - kit_ps) * PS)


def test_comparison_keeps_the_worst_entry_and_its_place():
    kit = {"cell_fall": single(100 * PS)}
    values = np.full((2, 2), 100 * PS)
    values[1, 0] = 106 * PS
    card = {"cell_fall": tables.Table((0.1e-9, 0.2e-9), (1e-15, 2e-15), values)}
    result = tables.compare(card, kit)
    assert not result.passed
    assert (result.worst.slew, result.worst.load) == (0.2e-9, 1e-15)
    assert "cell_fall" in result.worst.describe()


def test_point_held_by_one_set_only_fails():
    kit = {"cell_rise": single(100 * PS)}
    card = {"cell_rise": single(100 * PS, loads=(1e-15, 2e-15, 3e-15))}
    result = tables.compare(card, kit)
    assert not result.passed
    assert math.isinf(result.worst.share)
    assert result.worst.load == 3e-15
    assert "no kit value" in result.worst.describe()


def test_table_held_by_one_set_only_fails():
    kit = {"cell_rise": single(100 * PS), "cell_fall": single(90 * PS)}
    card = {"cell_rise": single(100 * PS)}
    result = tables.compare(card, kit)
    assert not result.passed
    assert result.worst.table == "cell_fall"
    assert "no card value" in result.worst.describe()


def test_nothing_compared_is_no_pass():
    assert not tables.compare({}, {}).passed


@pytest.mark.parametrize("slew, load, expected_ps", [
    (0.25e-9, 2e-15, 222 / 12),
    (0.5e-9, 3e-15, 187 / 6),
    (0.6e-9, 9e-15, 1973 / 24),
])
def test_interpolation_against_numbers_worked_by_hand(slew, load, expected_ps):
    # first interval of both axes, last slew with first load, last interval of both axes; with the
    # axes swapped the last case would read 1919/24 ps
    assert corners_table().at(slew, load) == pytest.approx(expected_ps * PS, rel=1e-12)


@pytest.mark.parametrize("slews, loads, shape", [
    ((0.1e-9, 0.2e-9), (1e-15, 2e-15), (2, 3)),
    ((0.2e-9, 0.1e-9), (1e-15, 2e-15), (2, 2)),
    ((0.1e-9, 0.1e-9), (1e-15, 2e-15), (2, 2)),
    ((0.1e-9,), (1e-15, 2e-15), (1, 2)),
    ((0.1e-9, math.nan), (1e-15, 2e-15), (2, 2)),
    ((0.1e-9, 0.2e-9), (1e-15, math.inf), (2, 2)),
])
def test_garbled_table_fails(slews, loads, shape):
    with pytest.raises(tables.TableError):
        tables.Table(slews, loads, np.ones(shape) * PS)


@pytest.mark.parametrize("slew, load", [(math.nan, 2e-15), (0.2e-9, math.nan), (math.inf, 2e-15)])
def test_lookup_at_a_point_that_is_not_finite_fails(slew, load):
    with pytest.raises(tables.TableError):
        corners_table().at(slew, load)


@pytest.mark.parametrize("direct, interpolated", [
    (math.nan, 100 * PS), (100 * PS, math.nan), (math.inf, 100 * PS), (100 * PS, -math.inf),
])
def test_gaining_rule_refuses_a_value_that_is_not_finite(direct, interpolated):
    with pytest.raises(tables.TableError, match="not finite"):
        tables.misses_interpolation(direct, interpolated)


def test_gain_tolerance_refuses_a_direct_value_that_is_not_finite():
    assert tables.gain_tolerance(100 * PS) == pytest.approx(2 * PS)
    assert tables.gain_tolerance(-20 * PS) == pytest.approx(1 * PS)
    with pytest.raises(tables.TableError, match="direct"):
        tables.gain_tolerance(math.nan)


def test_gaining_rule_hands_over_at_fifty_picoseconds():
    assert not tables.misses_interpolation(50 * PS, 50.99 * PS)
    assert tables.misses_interpolation(50 * PS, 51.01 * PS)
    assert not tables.misses_interpolation(60 * PS, 61.19 * PS)
    assert tables.misses_interpolation(60 * PS, 61.21 * PS)


@pytest.mark.parametrize("card_ps, passes", [(41.9, True), (38.1, True), (42.1, False), (37.9, False)])
def test_card_against_kit_where_five_percent_meets_the_floor(card_ps, passes):
    result = tables.compare({"cell_rise": single(card_ps * PS)}, {"cell_rise": single(40 * PS)})
    assert result.passed is passes
    assert result.worst.bound == pytest.approx(2 * PS)


def two_misses(first_ps, second_ps):
    values = np.full((2, 2), 100 * PS)
    values[0, 1] = first_ps * PS
    values[1, 1] = second_ps * PS
    return tables.Table((0.1e-9, 0.2e-9), (1e-15, 2e-15), values)


@pytest.mark.parametrize("first_ps, second_ps, worst_slew, worst_ps", [
    (106.0, 103.0, 0.1e-9, 106.0),
    (103.0, 106.0, 0.2e-9, 106.0),
    (104.0, 92.0, 0.2e-9, 92.0),
    (92.0, 104.0, 0.1e-9, 92.0),
])
def test_comparison_picks_the_worst_in_either_order(first_ps, second_ps, worst_slew, worst_ps):
    result = tables.compare({"cell_rise": two_misses(first_ps, second_ps)}, {"cell_rise": single(100 * PS)})
    assert result.compared == 4
    assert (result.worst.slew, result.worst.load) == (worst_slew, 2e-15)
    assert result.worst.card == pytest.approx(worst_ps * PS)


@pytest.mark.parametrize("large, small", [("cell_fall", "cell_rise"), ("cell_rise", "cell_fall")])
def test_comparison_ranks_by_share_of_the_bound_across_tables(large, small):
    # 6 ps on 100 ps is 1.2 bounds; 3 ps on 10 ps is 1.5 bounds and so the worse miss
    kit = {large: single(100 * PS), small: single(10 * PS)}
    card = {large: single(106 * PS), small: single(13 * PS)}
    result = tables.compare(card, kit)
    assert not result.passed
    assert result.worst.table == small
    assert result.worst.share == pytest.approx(1.5)


def spoiled(value, at=(1, 1)):
    table = corners_table()
    table.values[at] = value
    return table


@pytest.mark.parametrize("side", ["card", "kit"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_comparison_refuses_a_value_that_is_not_finite_after_the_first_point(side, value):
    clean = {"cell_fall": corners_table(), "cell_rise": corners_table()}
    bad = {"cell_fall": corners_table(), "cell_rise": spoiled(value)}
    card, kit = (bad, clean) if side == "card" else (clean, bad)
    with pytest.raises(tables.TableError, match=rf"cell_rise at slew 0.3 ns, load 4 fF: the {side} value"):
        tables.compare(card, kit)


def test_comparison_refuses_a_value_that_is_not_finite_where_the_other_set_has_no_point():
    card = {"cell_rise": spoiled(math.nan, at=(2, 2))}
    kit = {"cell_rise": single(100 * PS, slews=(0.1e-9, 0.3e-9), loads=(1e-15, 4e-15))}
    with pytest.raises(tables.TableError, match="cell_rise at slew 0.7 ns, load 10 fF: the card value"):
        tables.compare(card, kit)


def one_entry(value_s, slew=0.1e-9, load=1e-15):
    return tables.Table((slew, 2 * slew), (load, 2 * load), np.full((2, 2), value_s))


@pytest.mark.parametrize("first_ps, second_ps, worst_slew, worst_ps", [
    (106.0, 103.0, 0.1e-9, 106.0),
    (103.0, 106.0, 0.2e-9, 106.0),
])
def test_class_picks_the_larger_miss_in_either_order(first_ps, second_ps, worst_slew, worst_ps):
    # a larger miss in another class leaves this class's worst alone
    card = {"A->Y all cell_rise": two_misses(first_ps, second_ps), "A->Y all rise_transition": single(150 * PS)}
    kit = {"A->Y all cell_rise": single(100 * PS), "A->Y all rise_transition": single(100 * PS)}
    result = tables.compare(card, kit)
    found = result.by_class[tables.DELAY]
    assert (found.worst.slew, found.worst.load) == (worst_slew, 2e-15)
    assert found.worst.card == pytest.approx(worst_ps * PS)
    assert result.worst.table == "A->Y all rise_transition"
    assert result.by_class[tables.SLEW].worst.card == pytest.approx(150 * PS)
    assert result.by_class[tables.SLOW_DELAY].worst is None


@pytest.mark.parametrize("slew, load, expected", [
    (0.5e-9, 20e-15, tables.SLOW_DELAY),
    (0.5 * (0.3e-9 + 0.7e-9), 20e-15, tables.SLOW_DELAY),
    (1.5e-9, 0.5e-15, tables.SLOW_DELAY),
    (0.49e-9, 20e-15, tables.DELAY),
    (0.5e-9, 20.1e-15, tables.DELAY),
    (0.01e-9, 400e-15, tables.DELAY),
])
@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_delay_class_follows_slew_and_load(slew, load, expected, kind):
    assert tables.entry_class(f"A->Y all {kind}", slew, load) == expected


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
def test_slew_tables_go_to_the_slew_class(kind):
    name = f"A->Y all {kind}"
    assert tables.entry_class(name, 1.5e-9, 0.5e-15) == tables.SLEW
    result = tables.compare({name: one_entry(100 * PS, 1e-9)}, {name: one_entry(100 * PS, 1e-9)})
    assert result.by_class[tables.SLEW].compared == 4
    assert result.by_class[tables.SLOW_DELAY].compared == 0


def test_comparison_sorts_one_table_into_both_delay_classes():
    slews, loads = (0.3e-9, 0.5e-9), (20e-15, 40e-15)
    values = np.array([[100.0, 104.0], [103.0, 100.0]]) * PS
    card = {"cell_fall": tables.Table(slews, loads, values)}
    kit = {"cell_fall": tables.Table(slews, loads, np.full((2, 2), 100 * PS))}
    result = tables.compare(card, kit)
    slow, fast = result.by_class[tables.SLOW_DELAY], result.by_class[tables.DELAY]
    assert (slow.compared, fast.compared) == (1, 3)
    assert (slow.worst.slew, slow.worst.load) == (0.5e-9, 20e-15)
    assert (fast.worst.slew, fast.worst.load) == (0.3e-9, 40e-15)


@pytest.mark.parametrize("name", ["A->Y all rise_power", "A->Y all", "", "cell_rise A->Y"])
@pytest.mark.parametrize("side", ["card", "kit"])
def test_unknown_table_kind_fails_with_its_name(name, side):
    known = {"cell_rise": single(100 * PS)}
    odd = {**known, name: single(100 * PS)}
    card, kit = (odd, known) if side == "card" else (known, odd)
    with pytest.raises(tables.TableError, match=f"table '{re.escape(name)}' is neither"):
        tables.compare(card, kit)


@pytest.mark.parametrize("card_ps, within", [(2.0, True), (-2.0, True), (2.001, False), (-2.001, False)])
def test_share_within_counts_an_entry_at_its_bound(card_ps, within):
    # a kit value of zero gives a bound of exactly 2 ps, so the first entry sits at 1.0 of it
    values = np.zeros((2, 2))
    values[0, 0] = card_ps * PS
    card = {"cell_rise": tables.Table((0.1e-9, 0.2e-9), (1e-15, 2e-15), values)}
    result = tables.compare(card, {"cell_rise": single(0.0)})
    found = result.by_class[tables.DELAY]
    assert found.worst.share == pytest.approx(1.0, abs=1e-3)
    assert (found.worst.share <= 1.0) is within
    assert found.within == (4 if within else 3)
    assert found.share_within == (1.0 if within else 0.75)
    assert result.passed is within


def test_share_within_counts_an_entry_of_one_set_as_not_within():
    kit = {"cell_rise": single(100 * PS)}
    card = {"cell_rise": single(100 * PS, loads=(1e-15, 2e-15, 3e-15))}
    found = tables.compare(card, kit).by_class[tables.DELAY]
    assert (found.compared, found.unpaired, found.within) == (4, 2, 4)
    assert found.share_within == pytest.approx(4 / 6)
    assert math.isinf(found.worst.share)


def test_empty_class_has_no_share_within():
    result = tables.compare({"cell_rise": single(100 * PS)}, {"cell_rise": single(100 * PS)})
    assert result.by_class[tables.SLEW].share_within is None
    assert result.by_class[tables.DELAY].share_within == 1.0
