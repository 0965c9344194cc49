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
    moved = [trial for name, trial in terms.trials(card_values(), "nmos")[0] if name == "lint"]
    assert [t["lint"] for t in moved] == pytest.approx([-8e-9, -2.4e-9, -8e-10, 8e-10, 2.4e-9, 8e-9])
    assert all(t["dvt1"] == card_values()["dvt1"] for t in moved)


def test_a_term_at_its_bound_is_moved_inwards_only():
    moved = [trial["dvt0"] for name, trial in terms.trials(card_values(), "nmos")[0] if name == "dvt0"]
    assert moved == pytest.approx([0.6, 1.8, 6.0])


@pytest.mark.parametrize("lpeb, refused", [(-1.35e-7, [-0.1, -0.03]), (-1.45e-7, [-0.1, -0.03, -0.01])])
def test_steps_past_minus_the_shortest_effective_length_are_left_out(lpeb, refused):
    # with LINT = 0 the 0.15 um device has Leff = 1.5e-7 m, so LPEB may not reach -1.5e-7, and the steps of its
    # 1e-6 m range are 1e-7, 3e-8 and 1e-8 m
    moved, left_out = terms.trials(dict(card_values(), lpeb=lpeb), "nmos", least_length_um=0.15)
    assert [step for name, step, _ in left_out if name == "lpeb"] == refused
    assert all(terms.runs_in_bsim4(trial, 0.15) for _, trial in moved)
    assert len([name for name, _ in moved if name == "lpeb"]) == 6 - len(refused)


def test_a_lint_step_that_shortens_the_device_past_lpe0_is_left_out():
    # Leff = 7.5e-8 - 2 LINT must stay above 6e-8, so LINT may rise by 2.4e-9 and not by 8e-9
    _, left_out = terms.trials(dict(card_values(), lpe0=-6e-8), "nmos", least_length_um=0.075)
    assert [step for name, step, _ in left_out if name == "lint"] == [0.1]


def test_refused_steps_are_named_in_the_section():
    values = dict(card_values(), lpeb=-1.35e-7)
    found = terms.scan(values, "nmos", lambda cards_values: [(mark(0.1), mark(0.2))] * len(cards_values))
    text = "\n".join(terms.section(found))
    assert "LPEB at -10% (-2.35e-07), LPEB at -3% (-1.65e-07)." in text
    assert found["lpeb"].refused == [(-0.1, pytest.approx(-2.35e-7)), (-0.03, pytest.approx(-1.65e-7))]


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
