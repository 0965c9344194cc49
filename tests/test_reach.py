import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from kicard import kit, measure, reach, sweep

TEMPS = sweep.FIT_TEMPS + sweep.CHECK_TEMPS
CELLS = ((0.15, 0.42), (0.15, 0.52), (0.15, 0.65))
JUDGED = CELLS + ((0.45, 1.0), sweep.LARGE)
SETS = {"cell_length": CELLS, "judged": JUDGED}
DRAINS = (0.05, 1.8)
SWING_V = 0.08
STRETCH = reach.stretch_of(TEMPS)
# the stretch runs from -67/300.15 at -40 C to 98/300.15 at 125 C
SPAN = 165 / 300.15


def separable(geometries=JUDGED, temps=TEMPS, seed=7, kt1l_v_um=2e-3):
    """Static, drain-by-length and temperature parts with a KT1L term, which every programme reaches."""
    rng = np.random.default_rng(seed)
    nb = len(sweep.BODY)
    lengths = sorted({l_um for l_um, _ in geometries})
    static = rng.uniform(0.40, 0.60, (len(geometries), 1, nb, 1))
    slope = rng.uniform(-0.05, 0.0, (len(lengths), nb))
    drain = np.array([slope[lengths.index(l_um)] for l_um, _ in geometries])[:, None, :, None]
    drain = drain * np.array(DRAINS)[None, :, None, None]
    temperature = rng.uniform(-0.08, 0.08, (1, 1, nb, len(temps)))
    stretch = reach.stretch_of(temps)[None, None, None, :]
    length = kt1l_v_um * stretch / np.array([l_um for l_um, _ in geometries])[:, None, None, None]
    return static + drain + temperature + length


def thresholds(vth, unit_v=2.5e-3, geometries=JUDGED, temps=TEMPS):
    unit = np.broadcast_to(unit_v, vth.shape).copy() if np.ndim(unit_v) == 0 else unit_v
    return reach.Thresholds(tuple(geometries), DRAINS, sweep.BODY, tuple(temps), vth, unit)


def pattern(amplitude_v=3e-3):
    share = STRETCH / STRETCH.max()
    sign = np.array([1.0, -1.0])
    return amplitude_v * sign[:, None, None, None] * share[None, None, None, :]


TWO = ((0.15, 0.42), (0.15, 0.65))


def width_by_temperature():
    return separable(geometries=TWO) + pattern()


# two widths of opposite sign differ by 6 mV at 125 C and by -6 * 67/98 mV at -40 C, and a card
# without the term splits the change between them over four residuals
SHARE_COLD = (-40.0 - 27.0) / (125.0 - 27.0)
SPREAD_MV = 2 * 3.0 * (1.0 - SHARE_COLD)
UNBINNED_MV = SPREAD_MV / 4


def test_separable_set_reaches_zero_in_every_programme_form_and_set():
    found = reach.reach(thresholds(separable()), SETS, committed=("PKT1", "LKT2", "PETA0", "LVTH0", "WU0"))
    assert list(found.spans) == list(SETS)
    for span in found.spans.values():
        assert list(span.bounds) == list(reach.FORMS) + [reach.COMMITTED]
        for by_programme in span.bounds.values():
            assert list(by_programme) == list(reach.PROGRAMMES)
            for bound in by_programme.values():
                assert bound.mv.worst == pytest.approx(0.0, abs=1e-9)
                assert bound.multiple.worst == pytest.approx(0.0, abs=1e-9)


# today's matrices: a part in width and body bias with one in drain, body bias and temperature, and the
# parts of the programme with drain apart from temperature, both at one length

def todays_with(t, terms):
    nw, nd, nb, nt = t.shape
    w, d, b, s = (axis.ravel() for axis in np.indices(t.shape))
    rows = np.arange(w.size)
    width_body = np.zeros((w.size, nw * nb))
    width_body[rows, w * nb + b] = 1.0
    drain_body_temp = np.zeros((w.size, nd * nb * nt))
    drain_body_temp[rows, (d * nb + b) * nt + s] = 1.0
    return np.hstack([width_body, drain_body_temp, todays_width_terms(t, terms)])


def todays_apart(t, terms):
    nw, nd, nb, nt = t.shape
    w, d, b, s = (axis.ravel() for axis in np.indices(t.shape))
    rows = np.arange(w.size)

    def part(index, size):
        block = np.zeros((w.size, size))
        block[rows, index] = 1.0
        return block

    return np.hstack([part(w * nb + b, nw * nb), part(d * nb + b, nd * nb), part(b * nt + s, nb * nt),
                      todays_width_terms(t, terms)])


def todays_width_terms(t, terms):
    w, d, b, s = (axis.ravel() for axis in np.indices(t.shape))
    inverse_w = 1.0 / np.array([width for _, width in t.geometries])[w]
    vds, vbs = np.array(t.drains_v)[d], np.array(t.bodies_v)[b]
    stretch = reach.stretch_of(np.array(t.temps_c)[s])
    found = {"WETA0": vds * inverse_w, "WETAB": vbs * vds * inverse_w, "WKT1": stretch * inverse_w,
             "WKT2": vbs * stretch * inverse_w}
    return np.column_stack([found[name] for name in terms]) if terms else np.zeros((w.size, 0))


def todays_cases():
    rng = np.random.default_rng(11)
    rough = separable(geometries=CELLS) + rng.normal(0.0, 2e-3, (3, 2, 4, 5))
    weaker = np.array([1.0, 1 / 3, 1 / 3, 1 / 3])[None, None, :, None]
    return [(CELLS, rough, rng.uniform(2e-3, 5e-3, rough.shape)),
            (TWO, width_by_temperature(), np.full((2, 2, 4, 5), 2.5e-3)),
            (TWO, separable(geometries=TWO) + pattern() * weaker, rng.uniform(2e-3, 5e-3, (2, 2, 4, 5)))]


@pytest.mark.parametrize("case", range(3))
@pytest.mark.parametrize("programme, today", [("with", todays_with), ("apart", todays_apart)])
def test_new_matrices_give_todays_figures_at_one_length(case, programme, today):
    geometries, vth, unit_v = todays_cases()[case]
    t = thresholds(vth, unit_v, geometries)
    figures = []
    for terms in reach.FORMS.values():
        for scale in (np.ones(vth.size), 1e3 * unit_v.ravel()):
            new, _, _ = reach.solve(t, reach.columns(t, programme, terms), scale, "new")
            old, _, _ = reach.solve(t, today(t, terms), scale, "today")
            assert new == pytest.approx(old, rel=1e-7, abs=1e-9)
            figures.append(old)
    assert max(figures) > 0.5


def test_width_by_temperature_pattern_needs_the_wkt_terms_in_both_programmes():
    found = reach.reach(thresholds(width_by_temperature(), geometries=TWO), {"cell_length": TWO},
                        committed=("WKT1", "WKT2"))
    bounds = found.spans["cell_length"].bounds
    assert UNBINNED_MV == pytest.approx(6 * 165 / 98 / 4)
    assert UNBINNED_MV == pytest.approx(2.52551, abs=1e-5)
    for programme in reach.PROGRAMMES:
        assert bounds["unbinned"][programme].mv.worst == pytest.approx(UNBINNED_MV, abs=1e-7)
        assert bounds["width_by_drain"][programme].mv.worst == pytest.approx(UNBINNED_MV, abs=1e-7)
        for form in ("width_by_temperature", "plan", "committed"):
            assert bounds[form][programme].mv.worst == pytest.approx(0.0, abs=1e-9)
        assert bounds["unbinned"][programme].mv.at.temp_c in (-40.0, 125.0)
        assert abs(bounds["unbinned"][programme].mv.error_mv) == pytest.approx(UNBINNED_MV, abs=1e-7)


# the drain shift grows by 10 mV per volt over the stretch; apart from temperature, a card splits its change
# between the two drain biases and the two end temperatures over four residuals
DRAIN_SLOPE_V = 1e-2
DRAIN_MV = 1e3 * DRAIN_SLOPE_V * (1.8 - 0.05) * SPAN / 4


def test_drain_shift_that_changes_with_temperature_is_missed_apart():
    assert DRAIN_MV == pytest.approx(2.40505, abs=1e-5)
    vth = separable() + DRAIN_SLOPE_V * np.array(DRAINS)[None, :, None, None] * STRETCH[None, None, None, :]
    found = reach.reach(thresholds(vth), SETS, committed=("PKT1", "PETA0", "LKT2"))
    for span in found.spans.values():
        for form, bounds in span.bounds.items():
            assert bounds["with"].mv.worst == pytest.approx(0.0, abs=1e-9), form
            apart = bounds["apart"].mv
            assert apart.worst == pytest.approx(DRAIN_MV, rel=1e-7), form
            assert abs(apart.error_mv) == pytest.approx(DRAIN_MV, rel=1e-7)
            assert apart.at.temp_c in (-40.0, 125.0)
            assert bounds["apart"].multiple.worst == pytest.approx(DRAIN_MV / 2.5, rel=1e-7)


# a temperature coefficient of a/L: a card without KT1L fits the cell length and the 10x10 device with one
# coefficient, which leaves a quarter of the contrast in stretch and 1/L; with the drain part free in temperature,
# each length's drain part takes 0.1 of the 1.85 V between its two residuals
KT1L_V_UM = 1e-3
LENGTH_MV = 1e3 * KT1L_V_UM * SPAN * (1 / 0.15 - 1 / 10) / 4


def test_length_coefficient_needs_the_kt1l_column_over_the_judged_geometries():
    assert LENGTH_MV == pytest.approx(0.90247, abs=1e-5)
    lengths = np.array([l_um for l_um, _ in JUDGED])
    vth = separable(kt1l_v_um=0.0) + KT1L_V_UM * STRETCH[None, None, None, :] / lengths[:, None, None, None]
    t = thresholds(vth)
    found = reach.reach(t, SETS)
    for span in found.spans.values():
        for bounds in span.bounds.values():
            for bound in bounds.values():
                assert bound.mv.worst == pytest.approx(0.0, abs=1e-9)

    judged = t.subset(JUDGED)
    apart = reach.bound(judged, "apart", length_term=False)
    assert apart.mv.worst == pytest.approx(LENGTH_MV, rel=1e-7)
    assert apart.mv.at.l_um in (0.15, 10.0) and apart.mv.at.temp_c in (-40.0, 125.0)
    with_temperature = reach.bound(judged, "with", length_term=False)
    assert with_temperature.mv.worst == pytest.approx(LENGTH_MV * 1.75 / 1.85, rel=1e-7)
    assert reach.bound(t.subset(CELLS), "apart", length_term=False).mv.worst == pytest.approx(0.0, abs=1e-9)


def test_size_terms_are_sorted_and_an_unknown_one_fails():
    terms = reach.classify(["pkt1", "LETA0", "LETAB", "WVTH0", "PK2", "LDVT0", "LU0", "LUTE", "WKT1"])
    assert terms.columns == ("PKT1", "WKT1")
    assert terms.absorbed == ("LETA0", "LETAB", "WVTH0", "PK2", "LDVT0")
    assert terms.outside == ("LU0", "LUTE")
    with pytest.raises(reach.ReachError, match="WNOKIT is no size term"):
        reach.reach(thresholds(separable()), SETS, committed=("WKT1", "WNOKIT"))
    with pytest.raises(reach.ReachError, match="WDSUB couples width to drain bias"):
        reach.classify(["WDSUB"])
    with pytest.raises(reach.ReachError, match="VTH0 is no size term"):
        reach.classify(["VTH0"])
    with pytest.raises(reach.ReachError, match="WKT1 stand in the form more than once"):
        reach.classify(["WKT1", "wkt1"])


def test_committed_row_carries_only_the_terms_with_a_column():
    found = reach.reach(thresholds(width_by_temperature(), geometries=TWO), {"cell_length": TWO},
                        committed=("LVTH0", "WKT1", "LU0"))
    entry = found.as_json()
    assert entry["committed"] == {"given": ["LVTH0", "WKT1", "LU0"], "columns": ["WKT1"], "absorbed": ["LVTH0"],
                                  "not_acting": ["LU0"]}
    assert entry["sets"]["cell_length"]["forms"]["committed"]["terms"] == ["WKT1"]
    text = " ".join(reach.committed_lines(entry))
    assert "WKT1 has a column" in text and "LVTH0 is absorbed" in text and "LU0 does not act" in text
    assert "| committed | WKT1 |" in "\n".join(reach.tables(entry))


def test_missing_temperature_fails():
    temps = tuple(t for t in TEMPS if t != 100.0)
    with pytest.raises(reach.ReachError, match="no thresholds at 100 C"):
        reach.reach(thresholds(separable(temps=temps), temps=temps), SETS)


def test_missing_geometry_fails():
    with pytest.raises(reach.ReachError, match=re.escape("no thresholds at L = 0.45 um, W = 1 um, L = 10 um")):
        reach.reach(thresholds(separable(geometries=CELLS), geometries=CELLS), SETS)


def test_nan_threshold_fails():
    vth = separable()
    vth[4, 0, 2, 3] = np.nan
    where = re.escape("L = 10 um, W = 10 um, |Vds| = 0.05 V, |Vbs| = 1.2 V, 0 C is not a number")
    with pytest.raises(reach.ReachError, match=where):
        reach.reach(thresholds(vth), SETS)


def test_garbled_shape_fails():
    vth = separable()[:, :, :, :4]
    with pytest.raises(reach.ReachError, match="do not match"):
        reach.reach(reach.Thresholds(JUDGED, DRAINS, sweep.BODY, TEMPS, vth, np.full(vth.shape, 2.5e-3)), SETS)
    with pytest.raises(reach.ReachError, match="do not match"):
        reach.reach(thresholds(separable(), unit_v=np.full((5, 2, 4, 4), 2.5e-3)), SETS)


def test_failed_solve_fails(monkeypatch):
    monkeypatch.setattr(reach, "linprog", lambda *args, **kwargs: SimpleNamespace(status=2, message="infeasible"))
    with pytest.raises(reach.ReachError, match="did not solve: infeasible"):
        reach.reach(thresholds(separable()), SETS)


def test_equal_units_give_the_mv_bound_over_the_unit():
    found = reach.reach(thresholds(width_by_temperature(), unit_v=2.5e-3, geometries=TWO), {"cell_length": TWO})
    span = found.spans["cell_length"]
    for bounds in span.bounds.values():
        for bound in bounds.values():
            assert bound.multiple.worst == pytest.approx(bound.mv.worst / 2.5, rel=1e-9, abs=1e-12)
    assert span.bounds["unbinned"]["apart"].multiple.worst == pytest.approx(UNBINNED_MV / 2.5, rel=1e-9)
    assert span.unit_range_mv == pytest.approx((2.5, 2.5))


@pytest.mark.parametrize("small", [0, len(sweep.BODY) - 1])
def test_worst_multiple_lands_on_the_smaller_unit(small):
    vth = width_by_temperature()
    unit = np.full(vth.shape, 3e-3)
    unit[:, :, small, :] = 2e-3
    found = reach.reach(thresholds(vth, unit_v=unit, geometries=TWO), {"cell_length": TWO})
    for programme in reach.PROGRAMMES:
        worst = found.spans["cell_length"].bounds["unbinned"][programme].multiple
        assert worst.worst == pytest.approx(UNBINNED_MV / 2.0, rel=1e-9)
        assert worst.at.vbs_v == sweep.BODY[small]
        assert worst.unit_mv == pytest.approx(2.0)
        assert abs(worst.error_mv) == pytest.approx(UNBINNED_MV, rel=1e-9)


def test_worst_point_sets_the_bound_when_slack_points_touch_it():
    weaker = np.array([1.0, 1 / 3, 1 / 3, 1 / 3])[None, None, :, None]
    vth = separable(geometries=TWO) + pattern() * weaker
    found = reach.reach(thresholds(vth, geometries=TWO), {"cell_length": TWO})
    for form in ("unbinned", "width_by_drain"):
        for bound in found.spans["cell_length"].bounds[form].values():
            assert bound.mv.worst == pytest.approx(UNBINNED_MV, abs=1e-7)
            assert bound.mv.at.vbs_v == 0.0
            assert bound.mv.at.temp_c in (-40.0, 125.0)


def test_unit_shift_on_a_straight_current():
    vgs = np.array(sweep.GRIDS["check"]["idvg_lin"].gate)
    current = 1e-4 * (vgs + 0.3)
    # at |Vgs| = 0.4 + 0.1 V: Id = 1e-4 * 0.8 A, gm = 1e-4 S
    assert reach.unit_shift(vgs, current, 0.4) == pytest.approx(0.05 * 0.8, rel=1e-12)
    with pytest.raises(reach.ReachError, match="outside"):
        reach.unit_shift(vgs, current, 1.75)


# a card against the kit

@pytest.mark.parametrize("first, second", [((0, 0, 0, 0), (4, 1, 3, 4)), ((4, 1, 3, 4), (0, 0, 0, 0))])
def test_card_worst_picks_the_larger_error_in_mv_and_in_multiples(first, second):
    kit_vth = thresholds(separable(), unit_v=2.5e-3)
    unit = kit_vth.unit_v.copy()
    unit[second] = 1e-3
    kit_vth = thresholds(kit_vth.vth_v, unit_v=unit)
    card_vth = kit_vth.vth_v.copy()
    card_vth[first] += 3e-3
    card_vth[second] -= 2e-3
    worst = reach.card_worst(kit_vth, thresholds(card_vth, unit_v=np.nan))
    assert worst["mv"][0] == pytest.approx(3.0, rel=1e-9)
    assert worst["mv"][1] == kit_vth.point(np.ravel_multi_index(first, kit_vth.shape)).short()
    # 2 mV over a 1 mV unit beats 3 mV over 2.5 mV
    assert worst["multiple"][0] == pytest.approx(-2.0, rel=1e-9)
    assert worst["multiple"][1] == kit_vth.point(np.ravel_multi_index(second, kit_vth.shape)).short()
    assert worst["geometries"] == JUDGED


def test_card_worst_needs_matching_finite_thresholds():
    kit_vth = thresholds(separable())
    with pytest.raises(reach.ReachError, match="do not match"):
        reach.card_worst(kit_vth, kit_vth.subset(CELLS))
    card_vth = kit_vth.vth_v.copy()
    card_vth[1, 1, 0, 2] = np.nan
    with pytest.raises(reach.ReachError, match=re.escape("L = 0.15 um, W = 0.52 um, |Vds| = 1.8 V")):
        reach.card_worst(kit_vth, thresholds(card_vth))


# curves on disc

def small_plan(temps=TEMPS, geometries=JUDGED):
    flavour = kit.flavour("nfet_01v8")
    return sweep.Plan(flavour, list(geometries), list(temps))


def write_curves(build, plan, vth, temps=TEMPS):
    """Exponential currents that cross 100 nA W/L exactly at vth[geometry, drain, body, temp] over JUDGED."""
    grid = sweep.GRIDS["check"]
    for t, temp in enumerate(temps):
        data = {"l_um": np.array([g[0] for g in plan.geometries]), "w_um": np.array([g[1] for g in plan.geometries]),
                "polarity": np.array(plan.flavour.polarity)}
        for d, name in enumerate(reach.CURVES):
            curve = grid[name]
            vgs = np.array(curve.gate)
            ids = np.empty((len(curve.body), vgs.size, len(plan.geometries)))
            for b in range(len(curve.body)):
                for g, (l_um, w_um) in enumerate(plan.geometries):
                    at = vth[JUDGED.index((l_um, w_um)), d, b, t]
                    ids[b, :, g] = measure.cc_level(w_um, l_um) * 10 ** ((vgs - at) / SWING_V)
            data.update({f"{name}_id_a": ids, f"{name}_vgs_v": vgs, f"{name}_vds_v": np.array(curve.drain),
                         f"{name}_vbs_v": np.array(curve.body)})
        path = sweep.curves_path(build, plan.flavour.name, temp, "check")
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez(path, **data)


def test_thresholds_read_back_from_curves(tmp_path):
    plan = small_plan()
    vth = separable()
    write_curves(tmp_path, plan, vth)
    read = reach.kit_thresholds(plan, tmp_path)
    assert read.geometries == JUDGED and read.drains_v == DRAINS and read.bodies_v == sweep.BODY
    assert np.allclose(read.vth_v, vth, atol=1e-12)
    assert np.all(read.unit_v > 0)
    found = reach.measure_reach(plan, tmp_path)
    assert found.spans["judged"].thresholds.geometries == JUDGED
    assert found.spans["cell_length"].thresholds.geometries == CELLS
    assert found.spans["judged"].bounds["unbinned"]["apart"].mv.worst == pytest.approx(0.0, abs=1e-9)


def test_curves_without_the_10x10_device_fail(tmp_path):
    plan = small_plan(geometries=JUDGED[:-1])
    write_curves(tmp_path, plan, separable())
    with pytest.raises(reach.ReachError, match="hold no L = 10, W = 10 um device"):
        reach.kit_thresholds(plan, tmp_path)


def test_missing_curve_file_or_key_fails(tmp_path):
    plan = small_plan()
    write_curves(tmp_path, plan, separable())
    path = sweep.curves_path(tmp_path, "nfet_01v8", 100.0, "check")
    with np.load(path) as data:
        kept = {k: data[k] for k in data.files if k != "idvg_sat_id_a"}
    np.savez(path, **kept)
    with pytest.raises(reach.ReachError, match="100 C lack idvg_sat_id_a"):
        reach.kit_thresholds(plan, tmp_path)
    path.unlink()
    with pytest.raises(reach.ReachError, match="no kit curves of nfet_01v8 at 100 C"):
        reach.kit_thresholds(plan, tmp_path)


def test_sweep_report_entry(tmp_path):
    plan = small_plan()
    write_curves(tmp_path, plan, separable())
    lines, entry = sweep._reach_report(plan, tmp_path, committed=("PKT1", "LU0"))
    assert entry["measured"] and list(entry["sets"]) == ["cell_length", "judged"]
    assert entry["sets"]["judged"]["geometries"] == [list(g) for g in JUDGED]
    forms = entry["sets"]["judged"]["forms"]
    assert list(forms) == list(reach.FORMS) + ["committed"]
    assert set(forms["plan"]) == {"terms", "with", "apart"}
    assert set(forms["plan"]["apart"]["mv"]) == {"worst", "l_um", "w_um", "vds_v", "vbs_v", "temp_c", "error_mv",
                                                 "unit_mv"}
    assert forms["committed"]["terms"] == ["PKT1"]
    assert json.loads(json.dumps(entry)) == entry
    text = "\n".join(lines)
    assert "### Over the cell length" in text and "### Over the judged geometries" in text
    assert "| plan | WETA0, WETAB, WKT1, WKT2 | 0.00 at " in text
    assert "LU0 does not act on the threshold" in text

    narrowed = small_plan(temps=sweep.FIT_TEMPS)
    lines, entry = sweep._reach_report(narrowed, tmp_path)
    assert entry == {"measured": False, "reason": "the sweep holds no curves at 0, 100 C"}
