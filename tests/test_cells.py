import math
from pathlib import Path

import pytest

from kicard import cells, kit, liberty
from kicard.pool import Pool

CASES = Path(__file__).resolve().parent / "cases"


def test_sum_of_products():
    assert cells.sum_of_products(("A",), [0]) == "(!A)"
    assert cells.sum_of_products(("A", "B"), [0, 1, 2]) == "(!A) | (!B)"
    assert cells.sum_of_products(("A", "B"), [1, 2]) == "(!A&B) | (A&!B)"
    assert cells.sum_of_products(("A1", "A2", "B1"), [0, 2, 4]) == "(!A1&!B1) | (!A2&!B1)"
    assert cells.sum_of_products(("A",), []) == "0"
    assert cells.sum_of_products(("A",), [0, 1]) == "1"


def truth_of(inputs, function):
    rows = {}
    for index in range(2 ** len(inputs)):
        vector = tuple(int(b) for b in format(index, f"0{len(inputs)}b"))
        rows[vector] = {"Y": "1" if function(*vector) else "0"}
    return cells.TruthTable(tuple(inputs), ("Y",), rows)


def test_arcs_and_side_states_of_a21oi():
    truth = truth_of(("A1", "A2", "B1"), lambda a1, a2, b1: not ((a1 and a2) or b1))
    arcs = {a.key: a for a in cells.arcs_of(truth)}
    assert set(arcs) == {"A1->Y", "A2->Y", "B1->Y"}
    a1 = arcs["A1->Y"]
    assert a1.sense == "negative_unate"
    assert [s.when for s in a1.states] == ["A2&!B1"]
    assert a1.states[0].sdf_cond == "A2 == 1'b1 && B1 == 1'b0"
    assert [s.when for s in arcs["B1->Y"].states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert cells.functions(truth)["Y"] == "(!A1&!B1) | (!A2&!B1)"


def test_arc_of_xor_is_non_unate():
    truth = truth_of(("A", "B"), lambda a, b: a != b)
    arc = {a.key: a for a in cells.arcs_of(truth)}["A->Y"]
    assert [(s.when, s.sense) for s in arc.states] == [("!B", "positive"), ("B", "negative")]
    assert arc.sense == "non_unate"


def test_floating_output_is_refused_for_now():
    truth = truth_of(("A",), lambda a: a)
    truth.rows[(1,)]["Y"] = "Z"
    with pytest.raises(cells.CellError, match="three-state"):
        cells.functions(truth)


def test_lef_gives_area_and_directions():
    macro = cells.lef_macro("inv_8")
    assert macro.area_um2 == pytest.approx(4.14 * 2.72)
    assert macro.directions["A"] == "input"
    assert macro.directions["Y"] == "output"


def test_card_netlist_renames_models_and_keeps_every_parameter():
    sets = cells.netlists("inv_8", ["kitref", "kicard"], CASES / "cards")
    card = sets["kicard"]
    assert "kicard__nfet_01v8 w=650000u l=150000u" in card.text
    assert "kicard__pfet_01v8_hvt w=1e+06u l=150000u" in card.text
    assert "sky130_fd_pr__" not in card.text
    assert ".subckt kicard__nfet_01v8 " in card.cards
    assert card.geometry[("sky130_fd_sc_hd__inv_8", "X3")] == (0.15, 0.65)
    assert sets["kitref"].cards == ""


def substituted_inv_8():
    text = cells.kit_subckt_text("inv_8")
    out, _ = cells.substitute(text, CASES / "cards")
    return out


def test_swapped_w_and_l_stops_naming_the_device():
    text = substituted_inv_8()
    line = "X3 Y A VGND VNB kicard__nfet_01v8 w=650000u l=150000u"
    assert line in text
    text = text.replace(line, "X3 Y A VGND VNB kicard__nfet_01v8 w=150000u l=650000u")
    with pytest.raises(cells.SubstitutionError, match=r"device X3 has W 0\.15"):
        cells.check_substitution(kit.read_cell("inv_8"), text)


def test_renamed_node_stops_naming_the_device():
    text = substituted_inv_8()
    line = "X5 Y A VPWR VPB kicard__pfet_01v8_hvt w=1e+06u l=150000u"
    assert line in text
    text = text.replace(line, "X5 Y A VPWR VNB kicard__pfet_01v8_hvt w=1e+06u l=150000u")
    with pytest.raises(cells.SubstitutionError, match="device X5 has body VNB"):
        cells.check_substitution(kit.read_cell("inv_8"), text)


def test_dropped_device_stops_the_run():
    text = substituted_inv_8()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X14 "))
    with pytest.raises(cells.SubstitutionError, match="X14"):
        cells.check_substitution(kit.read_cell("inv_8"), text)


def test_clean_substitution_passes():
    cells.check_substitution(kit.read_cell("inv_8"), substituted_inv_8())


def test_unknown_flavour_is_refused():
    text = cells.kit_subckt_text("inv_8").replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nokit ", 1)
    with pytest.raises(kit.KitError, match="nokit"):
        cells.substitute(text, CASES / "cards")


def test_missing_card_is_refused(tmp_path):
    with pytest.raises(cells.SubstitutionError, match="no card for nfet_01v8"):
        cells.netlists("inv_8", ["kitref", "kicard"], tmp_path)


def test_card_set_needs_the_kit_set():
    with pytest.raises(cells.CellError, match="needs kitref"):
        cells.characterise("inv_8", "typ25", ["kicard"], CASES / "cards")


@pytest.mark.slow
def test_truth_table_of_inv_8(tmp_path):
    corner = kit.corner("typ25")
    setting = cells.Setting(corner, liberty.corner_header(corner), Pool(1, tmp_path), 1)
    truth = cells.truth_table(cells.netlists("inv_8", ["kitref"])["kitref"], setting)
    assert truth.inputs == ("A",) and truth.outputs == ("Y",)
    assert cells.functions(truth) == {"Y": "(!A)"}
    arcs = cells.arcs_of(truth)
    assert [(a.key, a.sense) for a in arcs] == [("A->Y", "negative_unate")]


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
    netlist = cells.Netlist("kitref", cell, (CASES / "rc_buffer.spice").read_text(), "")
    corner = kit.corner("typ25")
    header = liberty.read_header(CASES / "header_skewed.lib")
    setting = cells.Setting(corner, header, Pool(1, tmp_path), 1)
    truth = cells.TruthTable(("A",), ("Y",), {(0,): {"Y": "0"}, (1,): {"Y": "1"}})
    arcs = {a.key: a for a in cells.arcs_of(truth)}
    assert arcs["A->Y"].sense == "positive_unate"
    points = [cells.Point("A->Y", 0, 0.1e-9, 0.5e-15), cells.Point("A->Y", 0, 0.8e-9, 40e-15)]
    measured = cells.run_points(setting, netlist, truth, arcs, dict.fromkeys(points, "grid"), {"Y": 1e4})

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
        charge = (c_in + c_out + point.load) * corner.vdd
        assert m.charge["rise"] == pytest.approx(charge, rel=5e-3)
        assert m.charge["fall"] == pytest.approx(charge, rel=5e-3)

    grids = {"A->Y": cells.Grid([0.1e-9, 0.8e-9], [0.5e-15, 40e-15])}
    caps = cells.input_capacitances(setting, measured, arcs, grids, ("A",))
    assert caps["A"] == pytest.approx((c_in + c_out + 0.5e-15,) * 2, rel=5e-3)


@pytest.mark.slow
def test_rc_buffer_max_capacitance_against_hand_calculation(tmp_path):
    resistance, c_out = 10e3, 10e-15
    ports = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    cell = kit.Cell("rc_buffer", ports, ())
    netlist = cells.Netlist("kitref", cell, (CASES / "rc_buffer.spice").read_text(), "")
    # a passive buffer's output is never faster than its input, so this header allows 3 ns
    header = liberty.read_header(CASES / "header_slow_limit.lib")
    setting = cells.Setting(kit.corner("typ25"), header, Pool(1, tmp_path), 1)
    truth = cells.TruthTable(("A",), ("Y",), {(0,): {"Y": "0"}, (1,): {"Y": "1"}})
    arcs = {a.key: a for a in cells.arcs_of(truth)}
    found = cells.search_max_capacitance(setting, netlist, truth, arcs)["Y"]

    slew = cells.SLEW_INDEX_S[-1]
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
