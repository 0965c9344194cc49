import math

import numpy as np
import pytest

from kicard import card as cards
from kicard import fit, flatband, form, kit, pool, sweep

VGS = np.array(sweep.GRIDS["fit"]["cgg"].gate)
VBS = np.array([0.0, -0.6, -1.2, -1.8])
BOUNDS = {"lk1": (-0.2, 0.2), "lk2": (-0.05, 0.05), "lvth0": (-0.2, 0.2)}


def capacitance(vgs, edge=-0.3, offset=0.0):
    """A C-V curve in fF with an accumulation edge at edge, a minimum and an inversion rise."""
    vgs = np.asarray(vgs, dtype=float)
    return offset + 1.0 + 2.0 / (1 + np.exp((vgs - edge) / 0.08)) + 3.0 / (1 + np.exp(-(vgs - edge - 0.9) / 0.06))


@pytest.mark.parametrize("moved", [-0.2, 0.15])
def test_gate_shift_reads_back_a_moved_curve(moved):
    found = flatband.gate_shift(VGS, capacitance(VGS, -0.3 + moved), capacitance(VGS, -0.3))
    assert found.volts == pytest.approx(moved, abs=0.01)
    assert found.points >= flatband.LEAST_POINTS


def test_a_constant_overlap_difference_does_not_pull_the_shift():
    plain = flatband.gate_shift(VGS, capacitance(VGS, -0.45), capacitance(VGS))
    lifted = flatband.gate_shift(VGS, capacitance(VGS, -0.45, offset=0.7), capacitance(VGS))
    assert lifted.volts == plain.volts


def test_a_short_or_garbled_branch_fails():
    with pytest.raises(flatband.FlatBandError, match="fewer than"):
        flatband.gate_shift(VGS, capacitance(VGS, -1.2), capacitance(VGS))
    broken = capacitance(VGS)
    broken[3] = np.nan
    with pytest.raises(flatband.FlatBandError, match="not a number"):
        flatband.gate_shift(VGS, broken, capacitance(VGS))
    with pytest.raises(flatband.FlatBandError, match="no matching curve"):
        flatband.gate_shift(VGS, capacitance(VGS)[:-1], capacitance(VGS))


def test_surface_potential_of_the_card_doping_by_hand():
    # Vtm0 = 25.864 mV at 300.15 K, ni = 1.45e10 cm-3 there, so phi = 0.025864 ln(1.7e17 / 1.45e10) + 0.4
    assert flatband.surface_potential(1.7e17) == pytest.approx(0.02586 * math.log(1.7e17 / 1.45e10) + 0.4, abs=5e-4)


def card_values(lint=1e-8, lpe0=5e-8, lpeb=0.0):
    return {"lint": lint, "lpe0": lpe0, "lpeb": lpeb}


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_start_against_a_hand_calculation(polarity):
    vth = np.tile(0.5 + 0.1 * (np.sqrt(0.82 - VBS) - math.sqrt(0.82)), (2, 1))
    found = flatband.start(card_values(), polarity, -0.3, VBS, vth, vth, 0.15, BOUNDS)

    # phi = 0.8210 V, Leff = 0.13 um, and sqrt(1 + 0.05 / 0.13) - 1 = 0.17670
    delta_k1 = 0.3 / math.sqrt(0.8210)
    assert found.delta_k1 == pytest.approx(delta_k1, rel=1e-3)
    assert found.terms["lk1"] == pytest.approx(delta_k1 * 0.13, rel=1e-3)
    sign = 1.0 if polarity == "nmos" else -1.0
    assert found.terms["lvth0"] == pytest.approx(-sign * delta_k1 * 0.17670 * math.sqrt(0.8210) * 0.13, rel=1e-3)
    assert found.clipped == ()


@pytest.mark.parametrize("wanted", [-0.08, 0.05])
def test_k2_change_lays_the_body_effect_on_the_kit(wanted):
    phi = flatband.surface_potential(1.7e17)
    card = np.array([[0.50, 0.55, 0.59, 0.62], [0.48, 0.52, 0.57, 0.60]])
    delta_k1 = 0.4
    kit_rows = card + delta_k1 * (np.sqrt(phi - VBS) - math.sqrt(phi)) + wanted * (-VBS)
    assert flatband.body_change(VBS, kit_rows, card, delta_k1, 1.0, phi) == pytest.approx(wanted, abs=1e-9)


def test_a_start_past_its_bound_is_held_and_named():
    vth = np.array([[0.5, 0.55, 0.6, 0.64]])
    found = flatband.start(card_values(), "nmos", -0.8, VBS, vth, vth, 0.15, dict(BOUNDS, lk1=(-0.05, 0.05)))
    assert found.terms["lk1"] == 0.05
    assert found.clipped == ("lk1",)


def test_a_body_sweep_without_zero_bias_or_with_a_gap_fails():
    vth = np.array([[0.5, 0.55, 0.6, 0.64]])
    with pytest.raises(flatband.FlatBandError, match="Vbs = 0"):
        flatband.body_change(VBS - 0.1, vth, vth, 0.1, 1.0, 0.82)
    broken = vth.copy()
    broken[0, 2] = np.nan
    with pytest.raises(flatband.FlatBandError, match="not a number"):
        flatband.body_change(VBS, broken, vth, 0.1, 1.0, 0.82)
    with pytest.raises(flatband.FlatBandError, match="do not match"):
        flatband.body_change(VBS, vth[:, :3], vth, 0.1, 1.0, 0.82)


def test_a_body_sweep_without_a_reverse_bias_fails():
    vth = np.array([[0.5, 0.5]])
    with pytest.raises(flatband.FlatBandError, match="no reverse bias"):
        flatband.body_change([0.0, 0.0], vth, vth, 0.1, 1.0, 0.82)
    with pytest.raises(flatband.FlatBandError, match="no reverse bias"):
        flatband.start(card_values(), "nmos", -0.3, [0.0, 0.0], vth, vth, 0.15, BOUNDS)


@pytest.mark.parametrize("shift, named", [
    (np.nan, "delta_k1, delta_k2, delta_vth0, lk1, lk2, lvth0"),
    (np.inf, "delta_k1, delta_k2, delta_vth0, lk2"),
    (-np.inf, "delta_k1, delta_k2, delta_vth0, lk2"),
], ids=["nan", "inf", "minus-inf"])
def test_a_start_that_is_not_finite_fails_naming_what_is_not(shift, named):
    # an infinite K1 change is held at the bounds of LK1 and LVTH0, and only LK2 of the terms stays NaN
    vth = np.array([[0.5, 0.55, 0.6, 0.64]])
    with np.errstate(invalid="ignore"), pytest.raises(flatband.FlatBandError) as caught:
        flatband.start(card_values(), "nmos", shift, VBS, vth, vth, 0.15, BOUNDS)
    assert str(caught.value).endswith(f"not finite in {named}")


def shaped(flavour, terms):
    return form.parse({"flavour": flavour, "group": [{"terms": terms, "admitted": "test"}]}, flavour, "test")


def test_only_a_form_with_all_three_terms_at_zero_takes_the_start():
    values = fit.Values("nmos", groups=shaped("nfet_01v8", ["LVTH0", "LK1", "LK2"]).stage_groups())
    assert fit.wants_flat_band(values)
    values.values["lk2"] = 1e-3
    assert not fit.wants_flat_band(values)
    for partial in (["LK1"], ["LVTH0", "LK1"], ["LK1", "LK2", "WVTH0"]):
        assert not fit.wants_flat_band(fit.Values("nmos", groups=shaped("nfet_01v8", partial).stage_groups()))


def cell_curves(edges):
    """Kit curves of three cell widths whose Cgg leaves accumulation at the given gate biases."""
    geometries = [(0.15, 0.42), (0.15, 0.52), (0.15, 0.65)]
    vgs = np.array(sweep.GRIDS["fit"]["idvg_lin"].gate)
    lin = 1e-7 * np.exp((vgs[None, :] - 0.5 - 0.2 * VBS[:, None]) / 0.04)
    squares = np.array([w / l for l, w in geometries])
    cgg = np.stack([np.stack([capacitance(VGS, e) * 1e-15 for e in edges], axis=-1)] * 2)
    data = {"l_um": np.array([g[0] for g in geometries]), "w_um": np.array([g[1] for g in geometries]),
            "idvg_lin_vgs_v": vgs, "idvg_lin_vbs_v": VBS, "idvg_lin_vds_v": np.array([0.05]),
            "idvg_lin_id_a": np.minimum(lin, 1e-4)[..., None] * squares, "cgg_vgs_v": VGS,
            "cgg_vds_v": np.array([0.0, 1.8]), "cgg_cgg_f": cgg, "cgg_cgd_f": 0.3 * cgg}
    return fit.Curves(kit.flavour("nfet_01v8"), geometries, {fit.ROOM: data}, {fit.ROOM: data}, "cells")


# the shifts of -0.3, -0.25 and +0.1 V have a median of -0.25 V and a mean of -0.15 V
@pytest.mark.parametrize("edges", [(-0.55, -0.5, -0.15), (-0.15, -0.55, -0.5)])
def test_flat_band_start_takes_the_median_shift_of_the_cell_widths(monkeypatch, edges):
    curves = cell_curves(edges)
    card_edges = [-0.25, -0.25, -0.25]

    def evaluate(runner, curves_, values, plan, grid):
        data = dict(curves.fit[fit.ROOM])
        moved = values["lk1"] != 0.0
        edges_now = edges if moved else card_edges
        cgg = np.stack([np.stack([capacitance(VGS, e) * 1e-15 for e in edges_now], axis=-1)] * 2)
        return {fit.ROOM: dict(data, cgg_cgg_f=cgg)}

    monkeypatch.setattr(fit, "evaluate", evaluate)
    values = fit.Values("nmos", groups=shaped("nfet_01v8", ["LVTH0", "LK1", "LK2"]).stage_groups())
    found = fit.flat_band_start(curves, values, runner=None)
    assert found["before_v"] == pytest.approx([e + 0.25 for e in edges], abs=0.01)
    assert found["shift_v"] == pytest.approx(-0.25, abs=0.01)
    assert found["after_v"] == pytest.approx([0.0, 0.0, 0.0], abs=0.01)
    assert values.values["lk1"] == found["terms"]["lk1"] > 0


def test_kit_curves_without_cgg_fail_the_start():
    curves = cell_curves((-0.5, -0.5, -0.5))
    del curves.fit[fit.ROOM]["cgg_cgg_f"]
    values = fit.Values("nmos", groups=shaped("nfet_01v8", ["LVTH0", "LK1", "LK2"]).stage_groups())
    with pytest.raises(fit.FitError, match="lack Cgg"):
        fit.flat_band_start(curves, values, runner=None)


@pytest.mark.slow
@pytest.mark.parametrize("flavour_name", ["nfet_01v8", "pfet_01v8_hvt"])
@pytest.mark.parametrize("requested", [-0.1, 0.1])
def test_the_start_moves_the_card_by_its_hand_values(tmp_path, flavour_name, requested):
    flavour = kit.flavour(flavour_name)
    geometry = (0.15, 0.42)
    curves = fit.Curves(flavour, [geometry], {}, {}, "card")
    groups = shaped(flavour_name, ["LVTH0", "LK1", "LK2"]).stage_groups()

    # pin LPE0 at 100 nm, inside its bounds, so that K1 adds sqrt(1 + 0.1 / 0.15) - 1 = 0.29 of its sqrt(phi)
    # term to the zero-bias threshold at this length. LVTH0 then has that to take back, where at LPE0 = 0 it would
    # be zero and its sign would go unchecked.
    values = fit.Values(flavour.polarity, {"lpe0": 1e-7}, groups)
    bounds = {p.name: (p.low, p.high) for p in groups["short"] if p.name in flatband.TERMS}
    # the kit is given the card's body effect, so LK2 only takes back what LK1 adds
    same = np.zeros((1, VBS.size))
    found = flatband.start(values.values, flavour.polarity, requested, VBS, same, same, geometry[0], bounds)
    assert found.clipped == ()
    assert all(found.terms[name] != 0.0 for name in flatband.TERMS)

    # card with the start
    started = fit.Values(flavour.polarity, dict(values.values), groups)
    started.write("short", found.terms)
    path = tmp_path / "started.lib"
    path.write_text(cards.card_text(flavour_name, flavour.polarity, started.values))
    text, written = cards.read_card(path)
    for name in flatband.TERMS:
        assert written[name] == pytest.approx(found.terms[name], rel=1e-9)

    runner = pool.Pool(1, tmp_path)
    plan = {fit.ROOM: (["cgg", "idvg_lin"], [0])}
    before = fit.evaluate(runner, curves, values.values, plan, "fit")[fit.ROOM]
    after = fit.evaluate(runner, curves, text, plan, "fit")[fit.ROOM]

    # hand values
    phi = found.phi
    lpeb_factor = math.sqrt(1 + values.values["lpeb"] / (1e-6 * found.leff_um))
    body = found.delta_k1 * lpeb_factor * (np.sqrt(phi - VBS) - math.sqrt(phi)) + found.delta_k2 * (-VBS)

    # the start lands one 2.5 mV step off the requested shift and within 0.6 mV of the hand thresholds. A swapped
    # sign of LK1 or LVTH0 moves the shift by 62 mV or more and the zero-bias threshold by 59 mV, and a swapped
    # sign of LK1 or LK2 moves the reverse-bias thresholds by 56 mV or more.
    shift = flatband.gate_shift(before["cgg_vgs_v"], after["cgg_cgg_f"][0, :, 0], before["cgg_cgg_f"][0, :, 0])
    assert shift.volts == pytest.approx(requested, abs=2 * flatband.STEP_V)
    moved = (fit.body_thresholds(after, [geometry]) - fit.body_thresholds(before, [geometry]))[0]
    assert moved[0] == pytest.approx(0.0, abs=0.001)
    assert moved[1:] == pytest.approx(body[1:], abs=0.001)


def test_a_card_that_never_reaches_the_threshold_level_stops_the_start(monkeypatch):
    curves = cell_curves((-0.5, -0.5, -0.5))

    def evaluate(runner, curves_, values, plan, grid):
        data = dict(curves.fit[fit.ROOM])
        return {fit.ROOM: dict(data, idvg_lin_id_a=1e-6 * data["idvg_lin_id_a"])}

    monkeypatch.setattr(fit, "evaluate", evaluate)
    values = fit.Values("nmos", groups=shaped("nfet_01v8", ["LVTH0", "LK1", "LK2"]).stage_groups())
    with pytest.raises(fit.FitError, match="flat-band start: current never reaches"):
        fit.flat_band_start(curves, values, runner=None)
    assert all(values.values[name] == 0.0 for name in flatband.TERMS)
