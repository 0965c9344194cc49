import pytest

from kicard import card as cards
from kicard import terms, validate


def card_values():
    values = cards.starting_values("nmos")
    values.update({"lint": 0.0, "dvt0": 0.0})
    return values


def mark(worst):
    found = validate.Mark("Id error", validate.ID_BOUND)
    found.worst, found.points, found.where = worst, 10, "somewhere"
    return found


def test_steps_move_one_term_by_a_share_of_its_bound_range():
    moved = [trial for name, trial in terms.trials(card_values(), "nmos") if name == "lint"]
    assert [t["lint"] for t in moved] == pytest.approx([-8e-9, -2.4e-9, -8e-10, 8e-10, 2.4e-9, 8e-9])
    assert all(t["dvt1"] == card_values()["dvt1"] for t in moved)


def test_a_term_at_its_bound_is_moved_inwards_only():
    moved = [trial["dvt0"] for name, trial in terms.trials(card_values(), "nmos") if name == "dvt0"]
    assert moved == pytest.approx([0.6, 1.8, 6.0])


def test_card_without_a_length_term_fails():
    values = card_values()
    del values["pclm"]
    with pytest.raises(terms.TermError, match="no value for PCLM"):
        terms.trials(values, "nmos")


def test_term_outside_its_bounds_fails():
    values = card_values()
    values["vsat"] = 1e6
    with pytest.raises(terms.TermError, match="VSAT = 1e"):
        terms.trials(values, "nmos")


def scanned(judged, array):
    """Scan of LINT alone from stubbed figures, each a function of the moved value in nm."""
    def figures(cards_values):
        return [(mark(judged(1e9 * v["lint"])), mark(array(1e9 * v["lint"]))) for v in cards_values]
    return terms.scan(card_values(), "nmos", figures)["lint"]


def test_sets_best_on_opposite_sides_cannot_both_be_served():
    found = scanned(lambda nm: 0.2 - 0.01 * nm, lambda nm: 0.3 + 0.01 * nm)
    assert found.best("judged").value == pytest.approx(8e-9)
    assert found.best("array").value == pytest.approx(-8e-9)
    assert not found.serves_both


def test_sets_best_at_the_same_value_are_served():
    found = scanned(lambda nm: 0.2 - 0.01 * nm, lambda nm: 0.3 - 0.02 * nm)
    assert found.serves_both


def test_a_set_indifferent_to_the_term_does_not_stop_it_serving_both():
    found = scanned(lambda nm: 0.2, lambda nm: 0.3 - 0.02 * nm)
    assert found.best("judged").value == 0.0
    assert found.serves_both


@pytest.mark.parametrize("sign", [1, -1])
def test_best_takes_the_smaller_magnitude_in_both_orders(sign):
    found = scanned(lambda nm: sign * (0.05 + 0.01 * nm), lambda nm: 0.3)
    assert found.best("judged").value == pytest.approx(-2.4e-9)


def test_wrong_count_of_figures_fails():
    with pytest.raises(terms.TermError, match="figures came back"):
        terms.scan(card_values(), "nmos", lambda cards_values: [(mark(0.1), mark(0.1))])


def test_section_of_a_set_with_no_judged_point_fails():
    found = scanned(lambda nm: 0.2, lambda nm: 0.3)
    found.card.array = validate.Mark("Id error", validate.ID_BOUND)
    with pytest.raises(terms.TermError, match="judged no point"):
        terms.section({"lint": found})


def test_section_row_gives_both_figures_at_each_best():
    found = scanned(lambda nm: 0.2 - 0.01 * nm, lambda nm: 0.3 + 0.01 * nm)
    row = [line for line in terms.section({"lint": found}) if line.startswith("| LINT")][0]
    assert row == "| LINT | 0 | 8e-09 | +12.00% | +38.00% | -8e-09 | +28.00% | +22.00% | no |"
