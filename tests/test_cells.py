import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kicard import (capacitance, card, cells, cli, deck, flow, gaining, kit, liberty, measure, netlists, tables,
                    transients)
from kicard import truth as truth_tables
from kicard.pool import Pool, SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def test_sum_of_products():
    assert truth_tables.sum_of_products(("A",), [0]) == "(!A)"
    assert truth_tables.sum_of_products(("A", "B"), [0, 1, 2]) == "(!A) | (!B)"
    assert truth_tables.sum_of_products(("A", "B"), [1, 2]) == "(!A&B) | (A&!B)"
    assert truth_tables.sum_of_products(("A1", "A2", "B1"), [0, 2, 4]) == "(!A1&!B1) | (!A2&!B1)"
    assert truth_tables.sum_of_products(("A",), []) == "0"
    assert truth_tables.sum_of_products(("A",), [0, 1]) == "1"


def truth_of(inputs, function):
    rows = {}
    for index in range(2 ** len(inputs)):
        vector = tuple(int(b) for b in format(index, f"0{len(inputs)}b"))
        rows[vector] = {"Y": "1" if function(*vector) else "0"}
    return truth_tables.TruthTable(tuple(inputs), ("Y",), rows)


def test_arcs_and_side_states_of_a21oi():
    truth = truth_of(("A1", "A2", "B1"), lambda a1, a2, b1: not ((a1 and a2) or b1))
    arcs = {a.key: a for a in truth_tables.arcs_of(truth)}
    assert set(arcs) == {"A1->Y", "A2->Y", "B1->Y"}
    a1 = arcs["A1->Y"]
    assert a1.sense == "negative_unate"
    assert [s.when for s in a1.states] == ["A2&!B1"]
    assert a1.states[0].sdf_cond == "A2 == 1'b1 && B1 == 1'b0"
    assert [s.when for s in arcs["B1->Y"].states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert truth_tables.functions(truth)["Y"] == "(!A1&!B1) | (!A2&!B1)"


def test_arc_of_xor_is_non_unate():
    truth = truth_of(("A", "B"), lambda a, b: a != b)
    arc = {a.key: a for a in truth_tables.arcs_of(truth)}["A->Y"]
    assert [(s.when, s.sense) for s in arc.states] == [("!B", "positive"), ("B", "negative")]
    assert arc.sense == "non_unate"


def enable_low_buffer():
    rows = {(a, te_b): {"Z": "Z" if te_b else str(a)} for a in (0, 1) for te_b in (0, 1)}
    return truth_tables.TruthTable(("A", "TE_B"), ("Z",), rows)


def test_high_impedance_vectors_are_dont_cares_and_give_the_three_state_condition():
    truth = enable_low_buffer()
    assert truth_tables.functions(truth) == {"Z": "(A)"}
    assert truth_tables.three_state_conditions(truth) == {"Z": "(TE_B)"}
    arcs = truth_tables.arcs_of(truth)
    assert [(a.key, [(s.side, s.sense) for s in a.states]) for a in arcs] == [("A->Z", [((("TE_B", 0),), "positive")])]


def test_cell_without_high_impedance_has_no_three_state_condition():
    assert truth_tables.three_state_conditions(truth_of(("A",), lambda a: not a)) == {}


def test_three_state_cell_is_refused_until_its_arcs_are_built(monkeypatch, tmp_path):
    monkeypatch.setattr(cells, "truth_table", lambda netlist, setting: enable_low_buffer())
    with pytest.raises(netlists.CellError, match=r"output Z is high impedance where \(TE_B\); three-state arcs"):
        cells.characterise("inv_8", "typ25", ["kitref"], build=tmp_path)


def test_lef_gives_area_and_directions():
    macro = netlists.lef_macro("inv_8")
    assert macro.area_um2 == pytest.approx(4.14 * 2.72)
    assert macro.directions["A"] == "input"
    assert macro.directions["Y"] == "output"


def test_card_netlist_renames_models_and_keeps_every_parameter():
    sets = netlists.netlists("inv_8", ["kitref", "kicard"], CASES / "cards")
    card = sets["kicard"]
    assert "kicard__nfet_01v8 w=650000u l=150000u" in card.text
    assert "kicard__pfet_01v8_hvt w=1e+06u l=150000u" in card.text
    assert "sky130_fd_pr__" not in card.text
    assert ".subckt kicard__nfet_01v8 " in card.cards
    assert card.geometry[("sky130_fd_sc_hd__inv_8", "X3")] == (0.15, 0.65)
    assert sets["kitref"].cards == ""


def substituted_inv_8():
    text = netlists.kit_subckt_text("inv_8")
    out, _ = netlists.substitute(text, CASES / "cards")
    return out


def test_swapped_w_and_l_stops_naming_the_device():
    text = substituted_inv_8()
    line = "X3 Y A VGND VNB kicard__nfet_01v8 w=650000u l=150000u"
    assert line in text
    text = text.replace(line, "X3 Y A VGND VNB kicard__nfet_01v8 w=150000u l=650000u")
    with pytest.raises(netlists.SubstitutionError, match=r"device X3 has W 0\.15"):
        netlists.check_substitution(kit.read_cell("inv_8"), text)


def test_renamed_node_stops_naming_the_device():
    text = substituted_inv_8()
    line = "X5 Y A VPWR VPB kicard__pfet_01v8_hvt w=1e+06u l=150000u"
    assert line in text
    text = text.replace(line, "X5 Y A VPWR VNB kicard__pfet_01v8_hvt w=1e+06u l=150000u")
    with pytest.raises(netlists.SubstitutionError, match="device X5 has body VNB"):
        netlists.check_substitution(kit.read_cell("inv_8"), text)


def test_dropped_device_stops_the_run():
    text = substituted_inv_8()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X14 "))
    with pytest.raises(netlists.SubstitutionError, match="X14"):
        netlists.check_substitution(kit.read_cell("inv_8"), text)


def test_clean_substitution_passes():
    netlists.check_substitution(kit.read_cell("inv_8"), substituted_inv_8())


def test_unknown_flavour_is_refused():
    text = netlists.kit_subckt_text("inv_8").replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nokit ", 1)
    with pytest.raises(kit.KitError, match="nokit"):
        netlists.substitute(text, CASES / "cards")


def test_missing_card_is_refused(tmp_path):
    with pytest.raises(netlists.SubstitutionError, match="no card for nfet_01v8"):
        netlists.netlists("inv_8", ["kitref", "kicard"], tmp_path)


@pytest.mark.parametrize("model_set", ["kicard", "fitted"])
def test_card_set_needs_the_kit_set(model_set):
    with pytest.raises(netlists.CellError, match=f"{model_set} needs kitref"):
        cells.characterise("inv_8", "typ25", [model_set], CASES / "cards")


def fitted_card(build, flavour, polarity="nmos"):
    path = flow.card_path(build, flavour)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(card.card_text(flavour, polarity, card.starting_values(polarity), [f"fitted {flavour} in build"]))
    return path


def published_card(folder, flavour):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{flavour}.spice").write_text((CASES / "cards" / f"{flavour}.spice").read_text())


def test_fitted_set_takes_the_published_card_first_and_the_build_card_otherwise(tmp_path):
    published_card(tmp_path / "cards", "pfet_01v8_hvt")
    build = tmp_path / "build"
    nfet = fitted_card(build, "nfet_01v8")
    fitted_card(build, "pfet_01v8_hvt", "pmos")
    sets = netlists.netlists("inv_8", ["kitref", "fitted"], tmp_path / "cards", build)

    fitted = sets["fitted"]
    assert "* fitted nfet_01v8 in build" in fitted.cards
    assert "test card for kicard__pfet_01v8_hvt" in fitted.cards
    assert "fitted pfet_01v8_hvt in build" not in fitted.cards
    assert fitted.unpublished == (("nfet_01v8", str(nfet)),)
    assert "kicard__nfet_01v8 w=650000u l=150000u" in fitted.text
    assert "sky130_fd_pr__" not in fitted.text


@pytest.mark.parametrize("text, message", [
    (lambda good: good[:good.index(".model")], "holds no level-54 .model"),
    (lambda good: good.replace("level=54", "level=49"), "level is 49, not 54"),
    (lambda good: good.replace("toxe=", "toxe=4.1nm ", 1), "is not a number"),
    (lambda good: "", "holds no level-54 .model"),
], ids=["cut short", "level 49", "garbled value", "empty"])
def test_bad_fitted_card_exits_2(tmp_path, capsys, text, message):
    build = tmp_path / "build"
    nfet = fitted_card(build, "nfet_01v8")
    fitted_card(build, "pfet_01v8_hvt", "pmos")
    nfet.write_text(text(nfet.read_text()))
    status = cli.main(["cells", "inv_8", "--corner", "typ25", "--cards", str(tmp_path / "cards"),
                       "--build", str(build)])
    assert status == 2
    err = capsys.readouterr().err
    assert err.startswith(f"kicard cells: inv_8 typ25: {nfet}")
    assert message in err
    assert not (build / "lib").exists()


def test_unknown_model_set_exits_2(tmp_path, capsys):
    status = cli.main(["cells", "inv_8", "--corner", "typ25", "--models", "kitref,nokit", "--build", str(tmp_path)])
    assert status == 2
    assert "unknown model set 'nokit'" in capsys.readouterr().err


@pytest.mark.slow
def test_truth_table_of_inv_8(tmp_path):
    corner = kit.corner("typ25")
    setting = transients.Setting(corner, liberty.corner_header(corner), Pool(1, tmp_path), 1)
    truth = truth_tables.truth_table(netlists.netlists("inv_8", ["kitref"])["kitref"], setting)
    assert truth.inputs == ("A",) and truth.outputs == ("Y",)
    assert truth_tables.functions(truth) == {"Y": "(!A)"}
    arcs = truth_tables.arcs_of(truth)
    assert [(a.key, a.sense) for a in arcs] == [("A->Y", "negative_unate")]


@pytest.mark.slow
def test_truth_table_finds_the_rc_switch_floating(monkeypatch, tmp_path):
    directions = {"A": "input", "TE_B": "input", "Z": "output"}
    monkeypatch.setattr(truth_tables, "lef_macro", lambda name: SimpleNamespace(directions=directions))
    cell = kit.Cell("rc_switch", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), ())
    netlist = netlists.Netlist("kitref", cell, (CASES / "rc_switch.spice").read_text(), "")
    setting = transients.Setting(TYP, liberty.corner_header(TYP), Pool(1, tmp_path), 1)
    truth = truth_tables.truth_table(netlist, setting)
    assert truth.rows == enable_low_buffer().rows


@pytest.mark.slow
def test_truth_table_finds_ebufn_2_floating_while_te_b_is_high(tmp_path):
    setting = transients.Setting(TYP, liberty.corner_header(TYP), Pool(1, tmp_path), 1)
    truth = truth_tables.truth_table(netlists.netlists("ebufn_2", ["kitref"])["kitref"], setting)
    assert truth.inputs == ("A", "TE_B") and truth.outputs == ("Z",)
    assert truth.rows == enable_low_buffer().rows
    assert truth_tables.three_state_conditions(truth) == {"Z": "(TE_B)"}
    assert truth_tables.functions(truth) == {"Z": "(A)"}


def ramp_response(t, ramp, tau):
    """Share of the swing at an RC output, t after a full-swing input ramp of the given length began."""
    if t <= ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)


def crossing(share, ramp, tau):
    low, high = 0.0, ramp + 60 * tau
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ramp_response(middle, ramp, tau) < share:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@pytest.mark.slow
def test_rc_buffer_delay_slew_and_charge_against_hand_calculation(tmp_path):
    resistance, c_in, c_out = 10e3, 20e-15, 10e-15
    ports = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    cell = kit.Cell("rc_buffer", ports, ())
    netlist = netlists.Netlist("kitref", cell, (CASES / "rc_buffer.spice").read_text(), "")
    corner = kit.corner("typ25")
    header = liberty.read_header(CASES / "header_skewed.lib")
    setting = transients.Setting(corner, header, Pool(1, tmp_path), 1)
    truth = truth_tables.TruthTable(("A",), ("Y",), {(0,): {"Y": "0"}, (1,): {"Y": "1"}})
    arcs = {a.key: a for a in truth_tables.arcs_of(truth)}
    assert arcs["A->Y"].sense == "positive_unate"
    points = [transients.Point("A->Y", 0, 0.1e-9, 0.5e-15), transients.Point("A->Y", 0, 0.8e-9, 40e-15)]
    measured = transients.run_points(setting, netlist, truth, arcs, dict.fromkeys(points, "grid"), {"Y": 1e4})

    for point in points:
        m = measured[point]
        tau = resistance * (c_out + point.load)
        rise, fall = point.slew * 0.8 / 0.6, point.slew * 0.8 / 0.5
        # the input crosses 40% rising and 60% falling; the falling output at 65% is the rising response at 35%
        delay_rise = crossing(0.30, rise, tau) - 0.40 * rise
        delay_fall = crossing(0.35, fall, tau) - 0.40 * fall
        transition_rise = (crossing(0.70, rise, tau) - crossing(0.10, rise, tau)) / 0.8
        transition_fall = (crossing(0.75, fall, tau) - crossing(0.25, fall, tau)) / 0.8
        assert m.delay["rise"] == pytest.approx(delay_rise, rel=5e-3, abs=0.2e-12)
        assert m.delay["fall"] == pytest.approx(delay_fall, rel=5e-3, abs=0.2e-12)
        assert m.transition["rise"] == pytest.approx(transition_rise, rel=5e-3)
        assert m.transition["fall"] == pytest.approx(transition_fall, rel=5e-3)
        # the charge stops with the input ramp, when the output has moved by the ramp response at its end
        for edge, ramp in (("rise", rise), ("fall", fall)):
            moved = 1 - tau / ramp * (1 - math.exp(-ramp / tau))
            charge = (c_in + (c_out + point.load) * moved) * corner.vdd
            assert m.charge[edge] == pytest.approx(charge, rel=5e-3)

    grids = {"A->Y": gaining.Grid([0.1e-9, 0.8e-9], [0.5e-15, 40e-15])}
    caps = capacitance.input_capacitances(setting, measured, arcs, grids, ("A",))
    tau = resistance * (c_out + 0.5e-15)
    expected = [c_in + (c_out + 0.5e-15) * (1 - tau / ramp * (1 - math.exp(-ramp / tau)))
                for ramp in (0.1e-9 * 0.8 / 0.6, 0.1e-9 * 0.8 / 0.5)]
    assert caps["A"] == pytest.approx(expected, rel=5e-3)
    assert caps["A"][0] < caps["A"][1]


@pytest.mark.slow
def test_plain_capacitor_gives_its_capacitance_on_both_edges(tmp_path):
    ports = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    cell = kit.Cell("plain_capacitor", ports, ())
    netlist = netlists.Netlist("kitref", cell, (CASES / "plain_capacitor.spice").read_text(), "")
    setting = transients.Setting(kit.corner("typ25"), liberty.read_header(CASES / "header_typ.lib"),
                                 Pool(1, tmp_path), 1)
    truth = truth_tables.TruthTable(("A",), ("Y",), {(0,): {"Y": "0"}, (1,): {"Y": "1"}})
    arcs = {a.key: a for a in truth_tables.arcs_of(truth)}
    point = transients.Point("A->Y", 0, 0.1e-9, 0.5e-15)
    measured = transients.run_points(setting, netlist, truth, arcs, {point: "grid"}, {"Y": 1e4})
    grids = {"A->Y": gaining.Grid([0.1e-9], [0.5e-15])}
    rise, fall = capacitance.input_capacitances(setting, measured, arcs, grids, ("A",))["A"]
    assert rise == pytest.approx(20e-15, rel=0.02)
    assert fall == pytest.approx(20e-15, rel=0.02)


@pytest.mark.slow
def test_rc_buffer_max_capacitance_against_hand_calculation(tmp_path):
    resistance, c_out = 10e3, 10e-15
    ports = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    cell = kit.Cell("rc_buffer", ports, ())
    netlist = netlists.Netlist("kitref", cell, (CASES / "rc_buffer.spice").read_text(), "")
    # a passive buffer's output is never faster than its input, so this header allows 3 ns
    header = liberty.read_header(CASES / "header_slow_limit.lib")
    setting = transients.Setting(kit.corner("typ25"), header, Pool(1, tmp_path), 1)
    truth = truth_tables.TruthTable(("A",), ("Y",), {(0,): {"Y": "0"}, (1,): {"Y": "1"}})
    arcs = {a.key: a for a in truth_tables.arcs_of(truth)}
    found = capacitance.search_max_capacitance(setting, netlist, truth, arcs)["Y"]

    slew = gaining.SLEW_INDEX_S[-1]
    rise, fall = slew * 0.8 / 0.6, slew * 0.8 / 0.5

    def slower_transition(load):
        tau = resistance * (c_out + load)
        return max((crossing(0.70, rise, tau) - crossing(0.10, rise, tau)) / 0.8,
                   (crossing(0.75, fall, tau) - crossing(0.25, fall, tau)) / 0.8)

    low, high = 1e-15, 10e-12
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if slower_transition(middle) < 3e-9 else (low, middle)
    assert found == pytest.approx(low, rel=0.01)


# command line

def quiet_run(monkeypatch, result=None):
    calls = []

    def characterise(name, corner, model_sets, *rest):
        calls.append((name, corner, list(model_sets)))
        return result or SimpleNamespace(card_miss=None)

    monkeypatch.setattr(cells, "characterise", characterise)
    monkeypatch.setattr(cells, "report", lambda result: None)
    monkeypatch.setattr(cells, "write_results", lambda result, build: ([], None))
    return calls


FIRST = ["sky130_fd_sc_hd__a21oi_1", "mux2i_1", "fa_1", "ebufn_2", "nor3_2", "inv_8"]


def test_default_sets_leave_out_the_card_set_and_name_the_rows(monkeypatch, tmp_path, capsys):
    calls = quiet_run(monkeypatch)
    status = cli.main(["cells", *FIRST, "--corner", "hot125", "--cards", str(tmp_path), "--build", str(tmp_path)])
    assert status == 0
    assert calls == [(cell, "hot125", ["kitref"]) for cell in FIRST]
    lines = [line for line in capsys.readouterr().out.splitlines() if "left out" in line]
    assert lines == [f"kicard set left out for {', '.join(FIRST)}: "
                     "no card for nfet_01v8 (row card:nfet_01v8 of signoff/pending); "
                     "no card for pfet_01v8_hvt (row card:pfet_01v8_hvt of signoff/pending)"]


def test_default_sets_say_plainly_when_no_row_holds_the_card(monkeypatch, tmp_path, capsys):
    listed = tmp_path / "pending"
    listed.write_text("card:nfet_01v8    misses its pass marks\n")
    monkeypatch.setattr(cells, "PENDING", listed)
    calls = quiet_run(monkeypatch)
    assert cli.main(["cells", "inv_8", "--corner", "typ25", "--cards", str(tmp_path), "--build", str(tmp_path)]) == 0
    assert calls == [("inv_8", "typ25", ["kitref"])]
    out = capsys.readouterr().out
    assert f"no card for nfet_01v8 (row card:nfet_01v8 of {listed})" in out
    assert f"no card for pfet_01v8_hvt (no row of {listed} holds it)" in out


def test_default_sets_go_on_when_the_list_cannot_be_read(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cells, "PENDING", tmp_path / "pending")
    calls = quiet_run(monkeypatch)
    assert cli.main(["cells", "inv_8", "--corner", "typ25", "--cards", str(tmp_path), "--build", str(tmp_path)]) == 0
    assert calls == [("inv_8", "typ25", ["kitref"])]
    assert f"no card for nfet_01v8 (no row found, the list is unreadable: {tmp_path / 'pending'} is missing)" \
        in capsys.readouterr().out


def test_default_sets_differ_per_cell(monkeypatch, tmp_path, capsys):
    (tmp_path / "nfet_01v8.spice").write_text((CASES / "cards" / "nfet_01v8.spice").read_text())
    flavours = {"inv_8": ["nfet_01v8"], "nor3_2": ["nfet_01v8", "pfet_01v8_hvt"]}
    monkeypatch.setattr(kit, "cell_flavours", lambda names: flavours[names[0]])
    calls = quiet_run(monkeypatch)
    assert cli.main(["cells", "inv_8", "nor3_2", "--corner", "typ25", "--cards", str(tmp_path),
                     "--build", str(tmp_path)]) == 0
    assert calls == [("inv_8", "typ25", ["kitref", "kicard"]), ("nor3_2", "typ25", ["kitref"])]
    lines = [line for line in capsys.readouterr().out.splitlines() if "left out" in line]
    assert lines == ["kicard set left out for nor3_2: "
                     "no card for pfet_01v8_hvt (row card:pfet_01v8_hvt of signoff/pending)"]


def test_default_sets_with_every_card_run_both(monkeypatch, tmp_path, capsys):
    calls = quiet_run(monkeypatch)
    assert cli.main(["cells", "inv_8", "--corner", "typ25", "--cards", str(CASES / "cards"),
                     "--build", str(tmp_path)]) == 0
    assert calls == [("inv_8", "typ25", ["kitref", "kicard"])]
    assert "left out" not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["all published", "one fitted", "one neither"])
def test_default_sets_by_what_cards_and_build_hold(monkeypatch, tmp_path, capsys, case):
    published = ["pfet_01v8_hvt"] if case != "all published" else ["nfet_01v8", "pfet_01v8_hvt"]
    for flavour in published:
        published_card(tmp_path / "cards", flavour)
    build = tmp_path / "build"
    fitted_card(build, "pfet_01v8_hvt", "pmos")
    if case != "one neither":
        nfet = fitted_card(build, "nfet_01v8")
    calls = quiet_run(monkeypatch)
    assert cli.main(["cells", "inv_8", "--corner", "typ25", "--corner", "hot125", "--cards", str(tmp_path / "cards"),
                     "--build", str(build)]) == 0

    sets = {"all published": ["kitref", "kicard"], "one fitted": ["kitref", "fitted"], "one neither": ["kitref"]}
    assert calls == [("inv_8", corner, sets[case]) for corner in ("typ25", "hot125")]
    lines = [line for line in capsys.readouterr().out.splitlines() if "left out" in line]
    today = "kicard set left out for inv_8: no card for nfet_01v8 (row card:nfet_01v8 of signoff/pending)"
    if case == "all published":
        assert lines == []
    elif case == "one fitted":
        assert lines == [f"{today}; the fitted set runs with the unpublished card {nfet} and goes into no library"]
    else:
        assert lines == [today]


def test_named_fitted_set_runs_as_asked(monkeypatch, tmp_path):
    calls = quiet_run(monkeypatch)
    assert cli.main(["cells", "inv_8", "--corner", "typ25", "--models", "kitref,fitted",
                     "--cards", str(CASES / "cards"), "--build", str(tmp_path)]) == 0
    assert calls == [("inv_8", "typ25", ["kitref", "fitted"])]


def test_named_card_set_with_a_missing_card_is_a_crash(tmp_path, capsys):
    status = cli.main(["cells", "inv_8", "--corner", "typ25", "--models", "kitref,kicard",
                       "--cards", str(tmp_path), "--build", str(tmp_path)])
    assert status == 2
    assert "kicard cells: inv_8 typ25: no card for nfet_01v8" in capsys.readouterr().err


@pytest.mark.parametrize("error", [
    measure.MeasureError("current never reaches 1e-07 A"),
    kit.KitError("kit file nokit is missing"),
    liberty.LibertyError("header unreadable"),
    netlists.SubstitutionError("no card"),
    netlists.CellError("no output pin found"),
    SimulationError("deck", "a measurement left no value"),
    deck.GeometryError("W differs"),
    tables.TableError("cell_rise at slew 0.3 ns, load 4 fF: the card value nan is not finite"),
], ids=lambda e: type(e).__name__)
def test_an_error_inside_characterise_exits_2(monkeypatch, tmp_path, capsys, error):
    def characterise(*args, **kwargs):
        raise error

    monkeypatch.setattr(cells, "characterise", characterise)
    status = cli.main(["cells", "inv_8", "--corner", "typ25", "--models", "kitref", "--build", str(tmp_path)])
    assert status == 2
    assert capsys.readouterr().err.startswith(f"kicard cells: inv_8 typ25: {error}")


def test_card_miss_exits_0_and_leaves_the_cell_out(monkeypatch, tmp_path, capsys):
    miss = {"cell": "sky130_fd_sc_hd__inv_8", "corner": "typ25", "worst": "cell_fall off", "share_of_bound": 1.4}
    quiet_run(monkeypatch, SimpleNamespace(card_miss=miss))
    status = cli.main(["cells", "inv_8", "--corner", "typ25", "--cards", str(CASES / "cards"),
                       "--build", str(tmp_path)])
    assert status == 0
    assert "card miss: sky130_fd_sc_hd__inv_8 typ25: cell_fall off; left out of the card library" \
        in capsys.readouterr().out


# synthetic runs

TYP = kit.corner("typ25")
VDD = TYP.vdd
TWO_INPUT = kit.Cell("case_cell", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ())
TWO_INPUT_TRUTH = truth_tables.TruthTable(("A", "B"), ("Y",), {})
BY_B = truth_tables.Arc("A", "Y", [truth_tables.State((("B", 0),), "negative"),
                                   truth_tables.State((("B", 1),), "negative")])
POINT_LINE = re.compile(r"^\* point \d+: (\S+) (\S+) slew (\S+) load (\S+)$", re.MULTILINE)


class ColumnPool:
    """Stands in for the ngspice pool: each point of a transient deck gets the columns that answer gives."""
    hits = 0
    core_seconds = 0.0

    def __init__(self, answer):
        self.answer = answer

    def run(self, jobs):
        out = []
        for job in jobs:
            rows = [self.answer(label, float(slew), float(load))
                    for _, label, slew, load in POINT_LINE.findall(job.text)]
            out.append({"points": np.array(rows, dtype=float)})
        return out


def falling_first(delay_fall, delay_rise, transition=50e-12, **changed):
    """Columns of a point whose output falls at the first edge and rises at the second."""
    values = {"delay1": delay_fall, "transition1": transition, "charge1": -20e-15, "settled1": 0.0,
              "delay2": delay_rise, "transition2": transition, "charge2": 20e-15, "settled2": VDD, "start": VDD}
    values.update(changed)
    return [values[c] for c in transients.COLUMNS]


def column_setting(answer, header="header_typ.lib"):
    return transients.Setting(TYP, liberty.read_header(CASES / header), ColumnPool(answer), 1)


def run_two_states(answer, points):
    netlist = netlists.Netlist("kitref", TWO_INPUT, "", "")
    return transients.run_points(column_setting(answer), netlist, TWO_INPUT_TRUTH, {BY_B.key: BY_B},
                                 dict.fromkeys(points, "grid"), {"Y": 1e3})


SLEWS = (0.1e-9, 0.5e-9)
LOADS = (1e-15, 20e-15)


def grid_points():
    return [transients.Point(BY_B.key, s, slew, load) for s in (0, 1) for slew in SLEWS for load in LOADS]


@pytest.mark.parametrize("larger_first", ["B=0", "B=1"])
def test_unconditioned_table_holds_the_larger_side_state_at_each_point(larger_first):
    # each side state is the slower one at one corner of the grid, and the two swap roles by order
    slow, fast = 40e-12, 30e-12
    first_label, second_label = ("!B", "B") if larger_first == "B=0" else ("B", "!B")

    def answer(label, slew, load):
        at_first_corner = (slew, load) == (SLEWS[0], LOADS[0])
        at_last_corner = (slew, load) == (SLEWS[1], LOADS[1])
        if (label == first_label and at_first_corner) or (label == second_label and at_last_corner):
            return falling_first(slow, slow + 5e-12)
        return falling_first(fast, fast + 5e-12)

    measured = run_two_states(answer, grid_points())
    grid = gaining.Grid(list(SLEWS), list(LOADS))
    per_state = [gaining.state_tables(measured, BY_B, s, grid) for s in (0, 1)]
    groups = cells._timing_groups(BY_B, per_state)
    assert [(g.when, g.sdf_cond) for g in groups] == [("!B", "B == 1'b0"), ("B", "B == 1'b1"), (None, None)]
    assert groups[-1].sense == "negative_unate"
    unconditioned = groups[-1].tables["cell_fall"].values
    assert unconditioned == pytest.approx(np.array([[slow, fast], [fast, slow]]))
    assert groups[-1].tables["cell_rise"].values == pytest.approx(np.array([[slow, fast], [fast, slow]]) + 5e-12)
    by_label = {g.when: g.tables["cell_fall"].values for g in groups[:2]}
    assert by_label[first_label][0, 0] == pytest.approx(slow) and by_label[first_label][1, 1] == pytest.approx(fast)
    assert by_label[second_label][0, 0] == pytest.approx(fast) and by_label[second_label][1, 1] == pytest.approx(slow)


@pytest.mark.parametrize("order", ["first larger at (0, 0)", "second larger at (0, 0)"])
def test_timing_groups_take_the_larger_of_two_states_in_either_order(order):
    one = np.array([[3.0, 1.0], [1.0, 1.0]]) * 1e-11
    two = np.array([[1.0, 1.0], [1.0, 4.0]]) * 1e-11
    if order.startswith("second"):
        one, two = two, one
    per_state = [{name: tables.Table(SLEWS, LOADS, values) for name in gaining.QUANTITIES}
                 for values in (one, two)]
    unconditioned = cells._timing_groups(BY_B, per_state)[-1]
    for name in gaining.QUANTITIES:
        assert unconditioned.tables[name].values == pytest.approx(np.maximum(one, two))


@pytest.mark.parametrize("column, share, stops", [
    ("start", 0.009, False), ("start", 0.011, True), ("start", 0.02, True),
    ("settled1", 0.009, False), ("settled1", 0.011, True), ("settled1", 0.02, True),
    ("settled2", 0.009, False), ("settled2", 0.011, True), ("settled2", 0.02, True),
])
def test_output_must_settle_within_1_percent_of_its_rail(column, share, stops):
    rail = {"start": VDD, "settled1": 0.0, "settled2": VDD}[column]
    off = rail - share * VDD if rail else share * VDD
    points = [transients.Point(BY_B.key, 0, SLEWS[0], LOADS[0])]

    def answer(label, slew, load):
        return falling_first(30e-12, 35e-12, **{column: off})

    if stops:
        with pytest.raises(SimulationError, match=rf"at {column}, not within 1% of"):
            run_two_states(answer, points)
    else:
        assert run_two_states(answer, points)[points[0]].delay == {"rise": 35e-12, "fall": 30e-12}


@pytest.mark.parametrize("column", transients.COLUMNS)
def test_sentinel_left_by_a_failed_measurement_stops_the_run(column):
    assert transients.SENTINEL == -1e30
    points = [transients.Point(BY_B.key, 1, SLEWS[1], LOADS[1])]
    with pytest.raises(SimulationError, match="a measurement left no value"):
        run_two_states(lambda *point: falling_first(30e-12, 35e-12, **{column: transients.SENTINEL}), points)


def test_deck_fills_its_columns_with_the_sentinel():
    seen = []

    def answer(label, slew, load):
        return falling_first(30e-12, 35e-12)

    setting = column_setting(answer)
    setting.pool.run = lambda jobs, run=setting.pool.run: seen.extend(jobs) or run(jobs)
    transients.run_points(setting, netlists.Netlist("kitref", TWO_INPUT, "", ""), TWO_INPUT_TRUTH, {BY_B.key: BY_B},
                          dict.fromkeys(grid_points(), "grid"), {"Y": 1e3})
    for column in transients.COLUMNS:
        assert f"let {column} = vector(8) * 0 - 1e+30" in seen[0].text


def test_transition_that_is_not_positive_stops_the_run():
    points = [transients.Point(BY_B.key, 0, SLEWS[0], LOADS[0])]
    with pytest.raises(SimulationError, match="transition is not positive"):
        run_two_states(lambda *point: falling_first(30e-12, 35e-12, transition2=0.0), points)


# truth table levels

class LevelPool:
    hits = 0
    core_seconds = 0.0

    def __init__(self, levels):
        self.levels = levels

    def run(self, jobs):
        return [{"truth": np.array([self.levels])}]


def inv_8_truth(levels):
    netlist = netlists.netlists("inv_8", ["kitref"])["kitref"]
    setting = transients.Setting(TYP, liberty.corner_header(TYP), LevelPool([share * VDD for share in levels]), 1)
    return truth_tables.truth_table(netlist, setting)


def test_levels_inside_the_rail_share_read_as_logic():
    # pulled up and down at A = 0, then at A = 1
    truth = inv_8_truth([0.91, 0.91, 0.09, 0.09])
    assert truth.rows == {(0,): {"Y": "1"}, (1,): {"Y": "0"}}
    assert truth_tables.functions(truth) == {"Y": "(!A)"}


@pytest.mark.parametrize("levels", [[0.89, 0.89, 0.09, 0.09], [0.91, 0.91, 0.11, 0.11],
                                    [0.91, 0.89, 0.09, 0.09], [0.91, 0.91, 0.11, 0.09]])
def test_levels_past_the_rail_share_are_refused(levels):
    assert truth_tables.RAIL_SHARE == 0.1
    vector = "A=0" if levels[2] < 0.1 and levels[3] < 0.1 else "A=1"
    with pytest.raises(netlists.CellError, match=f"sky130_fd_sc_hd__inv_8 at typ25: output Y at {vector} is .* "
                                                 "neither a rail nor floating"):
        inv_8_truth(levels)


def test_output_that_follows_each_pull_floats():
    truth = inv_8_truth([0.91, 0.09, 0.09, 0.09])
    assert truth.rows[(0,)] == {"Y": "Z"}


def test_unreadable_level_is_refused():
    with pytest.raises(netlists.CellError, match="neither a rail nor floating"):
        inv_8_truth([float("nan"), 0.91, 0.09, 0.09])


# max_capacitance search

def slews_by_load(start, rates):
    """run_points stand-in whose transitions grow linearly with load, at a rate per state and edge."""
    def run_points(setting, netlist, truth, arcs, kinds, rho):
        out = {}
        for point in kinds:
            transition = {edge: start + rates[(point.state, edge)] * point.load for edge in ("rise", "fall")}
            out[point] = transients.Measured({"rise": 1e-11, "fall": 1e-11}, transition, {"rise": 1e-14, "fall": 1e-14})
        return out
    return run_points


def search(monkeypatch, start, rates):
    monkeypatch.setattr(capacitance, "run_points", slews_by_load(start, rates))
    setting = column_setting(None)
    netlist = netlists.Netlist("kitref", TWO_INPUT, "", "")
    return capacitance.search_max_capacitance(setting, netlist, TWO_INPUT_TRUTH, {BY_B.key: BY_B})["Y"]


@pytest.mark.parametrize("slower", [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")],
                         ids=lambda s: f"state{s[0]}-{s[1]}")
def test_max_capacitance_follows_the_slower_edge(monkeypatch, slower):
    # 2 ns/pF on the slower edge and state, 1 ns/pF elsewhere, 0.2 ns at no load
    rates = {(s, e): 1e3 for s in (0, 1) for e in ("rise", "fall")}
    rates[slower] = 2e3
    found = search(monkeypatch, 0.2e-9, rates)
    limit = 1.5e-9
    assert found == pytest.approx((limit - 0.2e-9) / 2e3, rel=1e-9, abs=0)


@pytest.mark.parametrize("start", [0.2e-9, 1.6e-9], ids=["never reached", "reached at every load"])
def test_max_capacitance_not_bracketed(monkeypatch, start):
    rates = {(s, e): 0.0 for s in (0, 1) for e in ("rise", "fall")}
    with pytest.raises(SimulationError, match="max_capacitance of Y is not bracketed"):
        search(monkeypatch, start, rates)


# gaining

def curved_in_load(curved_set, asked, step_f=None):
    """run_points stand-in linear in slew; the curved set's delay bends with load, the other's is straight."""
    def run_points(setting, netlist, truth, arcs, kinds, rho):
        asked.append((netlist.model_set, dict(kinds)))
        out = {}
        for point in kinds:
            delay = 20e-12 + 0.3 * point.slew + 2e2 * point.load
            if netlist.model_set == curved_set:
                if step_f is None:
                    delay += 2e14 * point.load ** 2
                elif point.load > step_f:
                    delay += 30e-12
            values = {"rise": delay, "fall": delay}
            out[point] = transients.Measured(values, dict(values), {"rise": 1e-14, "fall": 1e-14})
        return out
    return run_points


def gain_of(monkeypatch, curved_set, step_f=None):
    asked = []
    monkeypatch.setattr(gaining, "run_points", curved_in_load(curved_set, asked, step_f))
    sets = {m: netlists.Netlist(m, TWO_INPUT, "", "") for m in netlists.MODEL_SETS}
    grids = {BY_B.key: gaining.Grid(list(gaining.SLEW_INDEX_S), gaining.load_index(1e-12))}
    measured, rounds, residual = gaining.gain(None, sets, TWO_INPUT_TRUTH, {BY_B.key: BY_B}, grids,
                                              {m: {"Y": 1e3} for m in netlists.MODEL_SETS})
    return asked, measured, rounds, residual, grids[BY_B.key]


@pytest.mark.parametrize("curved_set", netlists.MODEL_SETS)
def test_curve_in_load_adds_load_midpoints_to_both_sets(monkeypatch, curved_set):
    first_loads = gaining.load_index(1e-12)
    asked, measured, rounds, residual, grid = gain_of(monkeypatch, curved_set)
    straight = "kicard" if curved_set == "kitref" else "kitref"
    assert rounds[0].missed[curved_set] > 0 and rounds[0].missed[straight] == 0
    assert rounds[0].slews_added == 0 and rounds[0].loads_added > 0

    # the second round runs the first round's new grid points, the same in both sets
    second = {m: kinds for m, kinds in asked[2:4]}
    assert set(second) == set(netlists.MODEL_SETS)
    new_points = {m: {p for p, kind in kinds.items() if kind == "grid"} for m, kinds in second.items()}
    assert new_points["kitref"] == new_points["kicard"]
    new_loads = {p.load for p in new_points["kitref"]}
    midpoints = {0.5 * (a + b) for a, b in zip(first_loads, first_loads[1:])}
    assert len(new_loads) == rounds[0].loads_added
    assert new_loads <= midpoints
    assert {p.slew for p in new_points["kitref"]} == set(gaining.SLEW_INDEX_S)

    assert grid.slews == list(gaining.SLEW_INDEX_S)
    assert all(r.slews_added == 0 for r in rounds)
    for m in netlists.MODEL_SETS:
        assert set(grid.points(BY_B)) <= set(measured[m])
    assert residual == []


@pytest.mark.parametrize("curved_set", netlists.MODEL_SETS)
def test_miss_in_the_last_round_is_counted_and_reported(monkeypatch, curved_set):
    # a step that no midpoint lands on keeps missing after every split
    asked, measured, rounds, residual, grid = gain_of(monkeypatch, curved_set, step_f=0.3e-12)
    assert len(rounds) == gaining.GAIN_ROUNDS + 1
    last = rounds[-1]
    straight = "kicard" if curved_set == "kitref" else "kitref"
    assert last.missed[curved_set] > 0 and last.missed[straight] == 0
    assert last.slews_added == 0 and last.loads_added == 0
    assert len(residual) == last.missed[curved_set]
    for key, (s0, s1, l0, l1) in residual:
        assert key == BY_B.key and l0 < 0.3e-12 < l1

    result = cells.CellResult("case_cell", "typ25", {}, [BY_B], {}, rounds, residual, {}, {}, {"total": 1.0}, {})
    said = []
    cells.report(result, said.append)
    assert f"case_cell typ25: {len(residual)} cells still miss the interpolation rule" in said
    assert f"missed by kitref {last.missed['kitref']}, kicard {last.missed['kicard']}" in said[gaining.GAIN_ROUNDS]
    assert len(cells._summary(result)["residual_misses"]) == len(residual)


def test_fitted_set_runs_the_grid_alone_and_splits_nothing(monkeypatch):
    asked = []
    monkeypatch.setattr(gaining, "run_points", curved_in_load("fitted", asked))
    sets = {m: netlists.Netlist(m, TWO_INPUT, "", "") for m in ("kitref", "fitted")}
    grids = {BY_B.key: gaining.Grid(list(gaining.SLEW_INDEX_S), gaining.load_index(1e-12))}
    measured, rounds, residual = gaining.gain(None, sets, TWO_INPUT_TRUTH, {BY_B.key: BY_B}, grids,
                                              {m: {"Y": 1e3} for m in sets})
    assert "fitted" not in rounds[0].missed and rounds[0].missed["kitref"] == 0
    assert all(r.slews_added == 0 and r.loads_added == 0 for r in rounds)
    assert grids[BY_B.key].loads == gaining.load_index(1e-12)
    assert residual == []
    grid_points = set(grids[BY_B.key].points(BY_B))
    assert set(measured["fitted"]) == grid_points < set(measured["kitref"])


# fitted set files

def set_result(model_set, delay_s):
    slews, loads = [0.01e-9, 1.5e-9], [0.5e-15, 400e-15]
    table = tables.Table(slews, loads, np.full((2, 2), delay_s))
    group = liberty.TimingGroup("A", "negative_unate", {k: table for k in liberty.TABLE_NAMES})
    view = liberty.CellView("sky130_fd_sc_hd__inv_8", 11.26, [liberty.InputPin("A", 16e-15, 16e-15)],
                            [liberty.OutputPin("Y", "(!A)", 1.1e-12, [group])])
    return cells.SetResult(model_set, {"Y": 1.1e-12}, {"A": (16e-15, 16e-15)},
                           {"A->Y all cell_rise": table}, view)


def test_fitted_set_writes_no_library_even_when_it_holds(tmp_path):
    nfet = tmp_path / "build" / "cards" / "nfet_01v8.spice"
    sets = {"kitref": set_result("kitref", 40e-12), "fitted": set_result("fitted", 40.5e-12)}
    comparison = tables.compare(sets["fitted"].tables, sets["kitref"].tables)
    assert comparison.passed
    result = cells.CellResult("sky130_fd_sc_hd__inv_8", "typ25", {"Y": "(!A)"}, [], {}, [], [], sets, {},
                              {"total": 1.0}, {}, fitted=cells.FittedRun((("nfet_01v8", str(nfet)),), comparison))
    written, summary = cells.write_results(result, tmp_path)

    kitref = tmp_path / "lib" / "typ25" / "kitref" / "inv_8.lib"
    assert written == [kitref]
    assert sorted(tmp_path.rglob("*.lib")) == [kitref]
    with pytest.raises(netlists.CellError, match="fitted set has no library"):
        cells.library_path(tmp_path, "typ25", "fitted", "inv_8")

    fitted = json.loads(summary.read_text())["fitted"]
    assert fitted["unpublished_cards"] == {"nfet_01v8": str(nfet)}
    assert fitted["library"] is None
    assert fitted["status"] == f"unpublished card {nfet}, so the cell is in no library"
    assert fitted["comparison"]["passed"] is True

    said = []
    cells.report(result, said.append)
    line = next(line for line in said if " fitted card " in line)
    assert line.startswith("inv_8 typ25 fitted card holds on 4 entries; worst A->Y all cell_rise")
    assert line.endswith(f"; unpublished card {nfet}, so the cell is in no library")


class SpendingPool:
    """Adds a fixed CPU time for every deck it is given."""
    hits = 0

    def __init__(self, per_deck):
        self.per_deck = per_deck
        self.core_seconds = 0.0

    def run(self, jobs):
        self.core_seconds += self.per_deck * len(jobs)
        return [{} for _ in jobs]


def test_core_seconds_are_kept_for_each_model_set():
    setting = transients.Setting(TYP, liberty.corner_header(TYP), SpendingPool(2.5), 2)
    kitref = SimpleNamespace(model_set="kitref")
    fitted = SimpleNamespace(model_set="fitted")
    transients._run(setting, kitref, ["a", "b"])
    transients._run(setting, fitted, ["c"])
    transients._run(setting, kitref, ["d"])
    assert setting.core_seconds == {"kitref": 7.5, "fitted": 2.5}
    assert setting.decks == {"kitref": [3, 0], "fitted": [1, 0]}
