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


@pytest.mark.parametrize("edges", [(-0.55, -0.45, -0.35), (-0.35, -0.55, -0.45)])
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
    assert found["shift_v"] == pytest.approx(-0.2, abs=0.01)
    assert sorted(found["before_v"]) == pytest.approx([-0.3, -0.2, -0.1], abs=0.01)
    assert found["after_v"] == pytest.approx([0.0, 0.0, 0.0], abs=0.01)
    assert values.values["lk1"] == found["terms"]["lk1"] > 0


def test_kit_curves_without_cgg_fail_the_start():
    curves = cell_curves((-0.5, -0.5, -0.5))
    del curves.fit[fit.ROOM]["cgg_cgg_f"]
    values = fit.Values("nmos", groups=shaped("nfet_01v8", ["LVTH0", "LK1", "LK2"]).stage_groups())
    with pytest.raises(fit.FitError, match="lack Cgg"):
        fit.flat_band_start(curves, values, runner=None)


@pytest.mark.slow
def test_k1_moves_the_card_flat_band_by_its_hand_value(tmp_path):
    # a second simulation: raising K1 by 0.2 with the zero-bias threshold held must move the flat band of the
    # 0.15x0.42 nfet by -0.2 sqrt(phi), about -0.18 V, and leave the zero-bias threshold where it was
    flavour = kit.flavour("nfet_01v8")
    geometry = (0.15, 0.42)
    curves = fit.Curves(flavour, [geometry], {}, {}, "card")
    values = cards.starting_values("nmos")
    found = flatband.start(values, "nmos", -0.2 * math.sqrt(flatband.surface_potential(1.7e17)), VBS,
                           np.zeros((1, 4)), np.zeros((1, 4)), geometry[0], {n: (-1.0, 1.0) for n in flatband.TERMS})
    raised = dict(values, k1=values["k1"] + found.delta_k1, vth0=values["vth0"] + found.delta_vth0)
    assert found.delta_k1 == pytest.approx(0.2, rel=1e-6)

    runner = pool.Pool(1, tmp_path)
    plan = {fit.ROOM: (["cgg", "idvg_lin"], [0])}
    before = fit.evaluate(runner, curves, values, plan, "fit")[fit.ROOM]
    after = fit.evaluate(runner, curves, raised, plan, "fit")[fit.ROOM]
    shift = flatband.gate_shift(before["cgg_vgs_v"], after["cgg_cgg_f"][0, :, 0], before["cgg_cgg_f"][0, :, 0])
    hand = -0.2 * math.sqrt(flatband.surface_potential(1.7e17))
    assert shift.volts == pytest.approx(hand, rel=0.25)
    held = fit.body_thresholds(after, [geometry]) - fit.body_thresholds(before, [geometry])
    assert abs(held[0, 0]) < 0.005
