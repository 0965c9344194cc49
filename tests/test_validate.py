import numpy as np
import pytest

from kicard import kit, sweep, validate

GEOMETRIES = [(10.0, 10.0)]
VGS = np.round(np.arange(-0.19, 1.8, 0.02), 6)
VDS = np.round(np.arange(0.01, 1.8, 0.02), 6)


def square_law(vgs, vth=0.5, beta=2e-4, slope=0.08):
    sub = 1e-7 * 10 ** ((vgs - vth) / slope)
    strong = beta * np.clip(vgs - vth, 0, None) ** 2
    return sub + strong


def kit_arrays(body_share=0.0, vgs=VGS, sat_shift=0.0, gates=(0.75, 1.05, 1.35, 1.65)):
    """Polarity-normalised kit curves of one large device, with a bulk current as a share of the drain current."""
    data = {"l_um": np.array([10.0]), "w_um": np.array([10.0])}
    for curve, drain, shift in (("idvg_lin", 0.05, 0.0), ("idvg_sat", 1.8, sat_shift)):
        ids = np.stack([square_law(vgs, vth=0.5 + 0.1 * b - shift) for b in range(4)])[:, :, None]
        data[f"{curve}_id_a"] = ids
        data[f"{curve}_ib_a"] = -body_share * ids
        data[f"{curve}_vgs_v"] = vgs
        data[f"{curve}_vds_v"] = np.array([drain])
        data[f"{curve}_vbs_v"] = np.array([0.0, -0.6, -1.2, -1.8])
    gates = np.array(gates)
    data["idvd_id_a"] = np.stack([square_law(g) * np.tanh(VDS / 0.2) for g in gates])[:, :, None]
    data["idvd_ib_a"] = np.zeros_like(data["idvd_id_a"])
    data["idvd_vgs_v"], data["idvd_vds_v"], data["idvd_vbs_v"] = gates, VDS, np.array([0.0])
    data["cgg_cgg_f"] = np.full((2, 46, 1), 700e-15)
    data["cgg_cgd_f"] = np.full((2, 46, 1), 30e-15)
    data["cgg_vgs_v"], data["cgg_vds_v"] = np.round(np.arange(-0.475, 1.8, 0.05), 6), np.array([0.0, 1.8])
    data["mid_id_a"] = np.array([[[square_law(0.9) * np.tanh(0.9 / 0.2)]]])
    data["mid_ib_a"] = np.zeros((1, 1, 1))
    data["mid_vgs_v"], data["mid_vds_v"], data["mid_vbs_v"] = np.array([0.9]), np.array([0.9]), np.array([0.0])
    return data


def scaled(data, where, factor):
    out = {k: v.copy() if isinstance(v, np.ndarray) else v for k, v in data.items()}
    key, index = where
    out[key][index] *= factor
    return out


def point(data, curve, body, vgs):
    return (body, int(np.argmin(np.abs(data[f"{curve}_vgs_v"] - vgs))), 0)


@pytest.mark.parametrize("factor,met", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_id_mark_just_inside_and_past_the_bound(factor, met):
    kit_data = kit_arrays()
    card = scaled(kit_data, ("idvg_lin_id_a", point(kit_data, "idvg_lin", 0, 1.51)), factor)
    marks = validate.judge(kit_data, card, GEOMETRIES, 27.0)
    assert marks.id.passed is met
    assert marks.id.worst == pytest.approx(factor - 1, abs=1e-9)
    assert "|Vgs| = 1.51 V" in marks.id.where


@pytest.mark.parametrize("decades,met", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_decade_mark_just_inside_and_past_the_bound(decades, met):
    kit_data = kit_arrays()
    card = scaled(kit_data, ("idvg_sat_id_a", point(kit_data, "idvg_sat", 1, 0.45)), 10 ** decades)
    marks = validate.judge(kit_data, card, GEOMETRIES, 27.0)
    assert marks.decade.passed is met
    assert marks.decade.worst == pytest.approx(decades, abs=1e-9)


@pytest.mark.parametrize("factor,met", [(1.049, True), (1.051, False), (0.949, False)])
def test_cgg_mark(factor, met):
    kit_data = kit_arrays()
    card = scaled(kit_data, ("cgg_cgg_f", (1, 20, 0)), factor)
    assert validate.judge(kit_data, card, GEOMETRIES, 27.0).cgg.passed is met


@pytest.mark.parametrize("factor,met", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_cgd_mark_just_inside_and_past_the_bound(factor, met):
    kit_data = kit_arrays()
    card = scaled(kit_data, ("cgg_cgd_f", (1, 3, 0)), factor)
    marks = validate.judge(kit_data, card, GEOMETRIES, 27.0)
    assert marks.cgd.passed is met and marks.cgg.passed
    assert marks.cgd.worst == pytest.approx(factor - 1, abs=1e-9)
    assert marks.cgd.where.startswith("cgd at 27 C") and "|Vds| = 1.8 V" in marks.cgd.where
    assert marks.passed is met


@pytest.mark.parametrize("first, second", [(1.07, 0.91), (0.91, 1.07)])
def test_cgd_takes_the_worst_of_two_misses_in_both_orders(first, second):
    kit_data = kit_arrays()
    card = scaled(scaled(kit_data, ("cgg_cgd_f", (0, 2, 0)), first), ("cgg_cgd_f", (1, 40, 0)), second)
    assert validate.judge(kit_data, card, GEOMETRIES, 27.0).cgd.worst == pytest.approx(-0.09, abs=1e-9)


def test_curves_without_cgd_fail():
    kit_data = kit_arrays()
    card = {k: v for k, v in kit_data.items() if k != "cgg_cgd_f"}
    with pytest.raises(validate.measure.MeasureError, match="the card has no Cgd curve at 27 C"):
        validate.judge(kit_data, card, GEOMETRIES, 27.0)


def test_worst_of_two_misses_in_both_orders():
    kit_data = kit_arrays()
    for first, second in ((1.06, 0.92), (0.92, 1.06)):
        card = scaled(kit_data, ("idvg_lin_id_a", point(kit_data, "idvg_lin", 0, 1.2)), first)
        card = scaled(card, ("idvg_lin_id_a", point(kit_data, "idvg_lin", 2, 1.6)), second)
        assert validate.judge(kit_data, card, GEOMETRIES, 27.0).id.worst == pytest.approx(-0.08, abs=1e-9)


def test_points_near_threshold_are_not_judged():
    kit_data = kit_arrays()
    card = scaled(kit_data, ("idvg_lin_id_a", point(kit_data, "idvg_lin", 0, 0.55)), 2.0)
    assert validate.judge(kit_data, card, GEOMETRIES, 27.0).passed


@pytest.mark.parametrize("share,judged", [(0.09, True), (0.10, False)])
def test_gidl_share_decides_whether_a_point_is_judged(share, judged):
    kit_data = kit_arrays()
    where = point(kit_data, "idvg_lin", 0, 0.35)
    kit_data["idvg_lin_ib_a"][where] = -share * kit_data["idvg_lin_id_a"][where]
    card = scaled(kit_data, ("idvg_lin_id_a", where), 10 ** 0.2)
    marks = validate.judge(kit_data, card, GEOMETRIES, 27.0)
    assert marks.decade.passed is not judged
    assert bool(marks.gidl) is not judged


def test_card_missing_a_point_fails():
    kit_data = kit_arrays()
    card = dict(kit_data)
    card["idvg_lin_id_a"] = kit_data["idvg_lin_id_a"][:, :-1, :]
    with pytest.raises(validate.measure.MeasureError, match="card shape .* differs from kit"):
        validate.judge(kit_data, card, GEOMETRIES, 27.0)


def raw_result(flavour, data):
    """ngspice's columns for one flavour: applied polarity, drain then bulk currents, and the imaginary gate and
    drain currents of the AC analysis."""
    sign = flavour.sign
    out = {}
    for curve in sweep.GRIDS["check"].values():
        if curve.kind == "cgg":
            out[curve.name] = np.hstack([data["cgg_cgg_f"].reshape(-1, 1),
                                         -data["cgg_cgd_f"].reshape(-1, 1)]) * 2 * np.pi * 1e6
        else:
            ids = data[f"{curve.name}_id_a"].reshape(-1, 1)
            ibs = data[f"{curve.name}_ib_a"].reshape(-1, 1)
            out[curve.name] = sign * np.hstack([ids, ibs])
    return out


@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
def test_pmos_pair_fails_as_the_nmos_pair_does(flavour):
    chosen = kit.flavour(flavour)
    base = kit_arrays()
    card = scaled(base, ("idvg_lin_id_a", point(base, "idvg_lin", 0, 1.51)), 0.94)
    curves = sweep.GRIDS["check"].values()
    kit_curves = sweep.to_curves(raw_result(chosen, base), curves, chosen, GEOMETRIES)
    card_curves = sweep.to_curves(raw_result(chosen, card), curves, chosen, GEOMETRIES)
    marks = validate.judge(kit_curves, card_curves, GEOMETRIES, 27.0)
    assert not marks.id.passed
    assert marks.id.worst == pytest.approx(-0.06, abs=1e-9)
    assert "|Vgs| = 1.51 V" in marks.id.where
    np.testing.assert_allclose(kit_curves["cgg_cgd_f"], base["cgg_cgd_f"], rtol=1e-12)
    assert marks.decade.passed and marks.cgg.passed


def test_cgg_of_094_times_the_kit_is_worst_minus_006():
    kit_data = kit_arrays()
    card = scaled(kit_data, ("cgg_cgg_f", (0, 30, 0)), 0.94)
    marks = validate.judge(kit_data, card, GEOMETRIES, 27.0)
    assert marks.cgg.worst == pytest.approx(-0.06, abs=1e-12)
    assert not marks.cgg.passed


@pytest.mark.parametrize("curve", ["idvd", "cgg"])
def test_card_without_a_curve_fails(curve):
    kit_data = kit_arrays()
    card = {k: v for k, v in kit_data.items() if not k.startswith(curve)}
    with pytest.raises(validate.measure.MeasureError, match=f"the card has no {curve} curve"):
        validate.judge(kit_data, card, GEOMETRIES, 27.0)


def test_output_curve_twice_the_kit_fails_the_id_mark():
    kit_data = kit_arrays()
    card = dict(kit_data, idvd_id_a=2 * kit_data["idvd_id_a"])
    marks = validate.judge(kit_data, card, GEOMETRIES, 27.0)
    assert marks.id.worst == pytest.approx(1.0) and not marks.id.passed
    assert marks.id.where.startswith("idvd")


# a grid holding the threshold 0.5 V and points 99 and 101 mV above it
MARGIN_GRID = np.array(sorted(set(np.round(np.arange(-0.2, 1.8, 0.02), 6)) | {0.599, 0.601}))


@pytest.mark.parametrize("vgs,judged", [(0.601, True), (0.599, False)])
def test_id_margin_above_threshold(vgs, judged):
    kit_data = kit_arrays(vgs=MARGIN_GRID)
    assert validate.thresholds(kit_data, GEOMETRIES)["idvg_lin"][0, 0, 0] == pytest.approx(0.5, abs=1e-6)
    card = scaled(kit_data, ("idvg_lin_id_a", point(kit_data, "idvg_lin", 0, vgs)), 1.10)
    marks = validate.judge(kit_data, card, GEOMETRIES, 27.0)
    assert marks.id.passed is not judged
    assert marks.decade.passed


@pytest.mark.parametrize("vds,judged", [(1.79, True), (0.05, False)])
def test_output_points_take_the_threshold_of_their_drain_bias(vds, judged):
    """The saturation threshold is 0.1 V below the linear one, so at |Vgs| = 0.55 V only the high drain point is above."""
    kit_data = kit_arrays(sat_shift=0.1, gates=(0.55, 1.05, 1.35, 1.65))
    vth = validate.thresholds(kit_data, GEOMETRIES)
    assert vth["idvg_sat"][0, 0, 0] < vth["idvg_lin"][0, 0, 0] - 0.09
    where = (0, int(np.argmin(np.abs(kit_data["idvd_vds_v"] - vds))), 0)
    card = scaled(kit_data, ("idvd_id_a", where), 1.10)
    marks = validate.judge(kit_data, card, GEOMETRIES, 27.0)
    assert marks.id.passed is not judged
    if judged:
        assert marks.id.where.startswith("idvd") and "|Vgs| = 0.55 V" in marks.id.where


def two_geometries():
    first, second = kit_arrays(), kit_arrays()
    data = {k: np.concatenate([v, second[k]], axis=-1) if k.endswith(("_id_a", "_ib_a", "_cgg_f")) else v
            for k, v in first.items()}
    data["l_um"], data["w_um"] = np.array([10.0, 10.0]), np.array([10.0, 5.0])
    return data, [(10.0, 10.0), (10.0, 5.0)]


@pytest.mark.parametrize("missed", [0, 1])
def test_each_geometry_holds_only_its_own_error(missed):
    kit_data, geometries = two_geometries()
    body, gate, _ = point(kit_data, "idvg_lin", 0, 1.51)
    card = scaled(kit_data, ("idvg_lin_id_a", (body, gate, missed)), 1.08)
    found = validate.by_geometry({27.0: kit_data}, {27.0: card}, geometries)
    assert found[geometries[missed]][27.0].id.worst == pytest.approx(0.08, abs=1e-9)
    assert found[geometries[1 - missed]][27.0].id.worst == 0.0
    for index, (l_um, w_um) in enumerate(geometries):
        mark = found[(l_um, w_um)][27.0].id
        assert mark.points > 0 and f"W = {w_um:g} um" in mark.where


def test_card_without_a_temperature_fails_by_geometry():
    kit_data, geometries = two_geometries()
    with pytest.raises(Exception, match="no curves at 125 C"):
        validate.by_geometry({27.0: kit_data, 125.0: kit_data}, {27.0: kit_data}, geometries)


def threshold_moved(data, curve, body, volts):
    out = {k: v.copy() if isinstance(v, np.ndarray) else v for k, v in data.items()}
    out[f"{curve}_id_a"][body, :, 0] = square_law(VGS, vth=0.5 + 0.1 * body + volts)
    return out


# whole gate steps, so that the card's curve is the kit's moved by whole points and the log interpolation errs alike
@pytest.mark.parametrize("lin,sat", [(0.04, -0.02), (0.02, -0.04)])
def test_cause_takes_the_larger_threshold_difference_in_both_orders(lin, sat):
    card = threshold_moved(threshold_moved(kit_arrays(), "idvg_lin", 1, lin), "idvg_sat", 2, sat)
    cause = validate.causes(kit_arrays(), card, GEOMETRIES, 27.0)[(10.0, 10.0)]
    larger = lin if abs(lin) > abs(sat) else sat
    assert cause.threshold_v == pytest.approx(larger, abs=1e-6)
    assert cause.threshold_where == ("|Vds| = 0.05 V, |Vbs| = 0.6 V" if larger == lin else "|Vds| = 1.8 V, |Vbs| = 1.2 V")
    assert cause.drive == 0.0 and cause.temp == 27.0


def test_drive_error_is_taken_at_the_last_gate_point_with_no_body_bias():
    kit_data = kit_arrays()
    card = scaled(kit_data, ("idvg_sat_id_a", (0, -1, 0)), 1.06)
    assert validate.causes(kit_data, card, GEOMETRIES, 27.0)[(10.0, 10.0)].drive == pytest.approx(0.06)


def test_cause_without_a_transfer_curve_fails():
    card = {k: v for k, v in kit_arrays().items() if not k.startswith("idvg_sat")}
    with pytest.raises(Exception, match="the card has no idvg_sat curve"):
        validate.causes(kit_arrays(), card, GEOMETRIES, 27.0)


def test_card_that_never_reaches_the_level_says_so_and_gives_no_figure():
    card = scaled(kit_arrays(), ("idvg_lin_id_a", (3, slice(None), 0)), 0.0)
    cause = validate.causes(kit_arrays(), card, GEOMETRIES, 27.0)[(10.0, 10.0)]
    assert cause.threshold_v is None
    assert cause.threshold_where.startswith("card threshold not measured at |Vds| = 0.05 V, |Vbs| = 1.8 V: current never")


MID_TEMPS = (-40.0, 0.0, 27.0, 100.0, 125.0)
CELLS = [(0.15, 0.42), (0.15, 0.65)]


def mid_curves(microamps=(12.0, 20.0)):
    """Kit mid-supply points of two cell widths at every check-grid temperature, 1 uA more for each 10 C."""
    return {t: {"mid_id_a": np.array([[[1e-6 * (a + t / 10) for a in microamps]]])} for t in MID_TEMPS}


def mid_scaled(kits, changes):
    """changes maps (geometry index, temperature) to a factor on the kit's current."""
    cards = {t: {"mid_id_a": data["mid_id_a"].copy()} for t, data in kits.items()}
    for (index, temp), factor in changes.items():
        cards[temp]["mid_id_a"][0, 0, index] *= factor
    return cards


def test_mid_supply_card_three_percent_high_at_one_point():
    kits = mid_curves()
    found = validate.mid_supply(kits, mid_scaled(kits, {(1, 100.0): 1.03}), CELLS, MID_TEMPS)
    assert found.worst == pytest.approx(0.03, abs=1e-12)
    assert found.where == "L = 0.15, W = 0.65 um, 100 C"
    assert found.error[1, MID_TEMPS.index(100.0)] == pytest.approx(0.03, abs=1e-12)
    assert np.count_nonzero(found.error) == 1
    assert found.kit_a[0, MID_TEMPS.index(27.0)] == pytest.approx(14.7e-6)


@pytest.mark.parametrize("first, second", [(1.02, 0.97), (0.97, 1.02)])
def test_mid_supply_takes_the_worst_width_and_temperature_in_both_orders(first, second):
    kits = mid_curves()
    found = validate.mid_supply(kits, mid_scaled(kits, {(0, -40.0): first, (1, 125.0): second}), CELLS, MID_TEMPS)
    assert found.worst == pytest.approx(-0.03, abs=1e-12)
    assert found.where == ("L = 0.15, W = 0.42 um, -40 C" if first < 1 else "L = 0.15, W = 0.65 um, 125 C")


@pytest.mark.parametrize("who", ["kit", "card"])
def test_mid_supply_without_a_temperature_fails(who):
    kits, cards = mid_curves(), mid_curves()
    del (kits if who == "kit" else cards)[0.0]
    with pytest.raises(validate.measure.MeasureError, match=f"the {who} has no curves at 0 C"):
        validate.mid_supply(kits, cards, CELLS, MID_TEMPS)


def test_mid_supply_without_the_mid_curve_fails():
    kits, cards = mid_curves(), mid_curves()
    cards[100.0] = {"idvd_id_a": np.ones((1, 1, 2))}
    with pytest.raises(validate.measure.MeasureError, match="the card has no mid curve at 100 C"):
        validate.mid_supply(kits, cards, CELLS, MID_TEMPS)


def test_mid_supply_of_another_shape_or_a_zero_kit_current_fails():
    kits, cards = mid_curves(), mid_curves()
    kits[27.0]["mid_id_a"] = np.ones((1, 2, 2))
    with pytest.raises(validate.measure.MeasureError, match="shape"):
        validate.mid_supply(kits, cards, CELLS, MID_TEMPS)
    kits = mid_curves()
    kits[27.0]["mid_id_a"][0, 0, 0] = 0.0
    with pytest.raises(validate.measure.MeasureError, match="not finite"):
        validate.mid_supply(kits, cards, CELLS, MID_TEMPS)


def test_pmos_card_three_percent_stronger_is_plus_three_percent():
    chosen = kit.flavour("pfet_01v8_hvt")
    mid = sweep.GRIDS["check"]["mid"]
    kits, cards = {}, {}
    for temp in MID_TEMPS:
        # ngspice's columns in the applied polarity, where a pmos drain current is negative
        applied = np.array([[-12e-6, -20e-6, 1e-12, 1e-12]])
        stronger = applied * np.array([[1.0, 1.03 if temp == -40.0 else 1.0, 1.0, 1.0]])
        kits[temp] = sweep.to_curves({"mid": applied}, [mid], chosen, CELLS)
        cards[temp] = sweep.to_curves({"mid": stronger}, [mid], chosen, CELLS)
    found = validate.mid_supply(kits, cards, CELLS, MID_TEMPS)
    assert found.worst == pytest.approx(0.03, abs=1e-12) and found.where == "L = 0.15, W = 0.65 um, -40 C"
    assert found.kit_a[0, 0] == pytest.approx(12e-6)



def card_curves(tmp_path, flavour, geometry, text, grid):
    from kicard import fit, pool
    curves = fit.Curves(kit.flavour(flavour), [geometry], {}, {}, "cards alone")
    names = list(sweep.GRIDS[grid])
    return fit.evaluate(pool.Pool(1, tmp_path), curves, text, {27.0: (names, [0])}, grid)[27.0]


@pytest.mark.slow
def test_card_with_cgso_moved_into_cgdo_passes_the_cgg_mark_and_fails_the_cgd_mark(tmp_path):
    import re
    from kicard import card as cards
    values = cards.starting_values("nmos")
    tied = cards.card_text("nfet_01v8", "nmos", values)
    moved = re.sub(r"\bcgso=\S+", "cgso=0", re.sub(r"\bcgdo=\S+", f"cgdo={2 * values['cgso']:.10g}", tied))
    geometry = (0.15, 0.65)
    reference = card_curves(tmp_path / "tied", "nfet_01v8", geometry, tied, "check")
    candidate = card_curves(tmp_path / "moved", "nfet_01v8", geometry, moved, "check")
    marks = validate.judge(reference, candidate, [geometry], 27.0)
    assert marks.cgg.passed and abs(marks.cgg.worst) < 1e-3
    assert not marks.cgd.passed and marks.cgd.worst > 0.05


@pytest.mark.slow
def test_cgd_of_the_10x10_nfet_in_accumulation_is_its_overlap_and_fringe(tmp_path):
    from kicard import card as cards
    values = cards.starting_values("nmos")
    assert values["cgsl"] == 0.0 and values["wint"] == 0.0
    data = card_curves(tmp_path, "nfet_01v8", (10.0, 10.0), cards.card_text("nfet_01v8", "nmos", values), "fit")
    gate = list(data["cgg_vgs_v"]).index(-0.5)
    drain = list(data["cgg_vds_v"]).index(0.0)
    # the drain side carries CGSO through the tie, and CF adds the fringe of that side over the 10 um width
    hand = (values["cgso"] + values["cf"]) * 10e-6
    assert data["cgg_cgd_f"][drain, gate, 0] == pytest.approx(hand, rel=0.03)
