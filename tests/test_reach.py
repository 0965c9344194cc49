import json
import re
from types import SimpleNamespace

import numpy as np
import pytest

from kicard import kit, measure, reach, sweep

TEMPS = sweep.FIT_TEMPS + sweep.CHECK_TEMPS
WIDTHS = (0.42, 0.52, 0.65)
DRAINS = (0.05, 1.8)
SWING_V = 0.08


def separable(widths=WIDTHS, temps=TEMPS, seed=7):
    rng = np.random.default_rng(seed)
    width_body = rng.uniform(0.40, 0.60, (len(widths), 1, len(sweep.BODY), 1))
    drain_body_temp = rng.uniform(-0.08, 0.08, (1, len(DRAINS), len(sweep.BODY), len(temps)))
    return width_body + drain_body_temp


def thresholds(vth, unit_v=2.5e-3, widths=WIDTHS, temps=TEMPS):
    unit = np.broadcast_to(unit_v, vth.shape).copy() if np.ndim(unit_v) == 0 else unit_v
    return reach.Thresholds(tuple(widths), DRAINS, sweep.BODY, tuple(temps), vth, unit)


def pattern(amplitude_v=3e-3):
    hot = max(TEMPS)
    share = np.array([(t + reach.KELVIN) / reach.TNOM_K - 1 for t in TEMPS]) / ((hot + reach.KELVIN) / reach.TNOM_K - 1)
    sign = np.array([1.0, -1.0])
    return amplitude_v * sign[:, None, None, None] * share[None, None, None, :]


def width_by_temperature():
    return separable(widths=(0.42, 0.65)) + pattern()


# two widths of opposite sign differ by 6 mV at 125 C and by -6 * 67/98 mV at -40 C, and a card
# without the term splits the change between them over four residuals
SHARE_COLD = (-40.0 - 27.0) / (125.0 - 27.0)
SPREAD_MV = 2 * 3.0 * (1.0 - SHARE_COLD)
UNBINNED_MV = SPREAD_MV / 4


def test_separable_set_reaches_zero_in_every_form():
    found = reach.reach(thresholds(separable()), 0.15)
    assert list(found.bounds) == list(reach.FORMS)
    for bound in found.bounds.values():
        assert bound.mv.worst == pytest.approx(0.0, abs=1e-9)
        assert bound.multiple.worst == pytest.approx(0.0, abs=1e-9)


def test_width_by_temperature_pattern_needs_the_wkt_terms():
    found = reach.reach(thresholds(width_by_temperature(), widths=(0.42, 0.65)), 0.15)
    bounds = found.bounds
    assert UNBINNED_MV == pytest.approx(6 * 165 / 98 / 4)
    assert UNBINNED_MV == pytest.approx(2.52551, abs=1e-5)
    assert bounds["unbinned"].mv.worst == pytest.approx(UNBINNED_MV, abs=1e-7)
    assert bounds["width_by_drain"].mv.worst == pytest.approx(UNBINNED_MV, abs=1e-7)
    assert bounds["width_by_temperature"].mv.worst == pytest.approx(0.0, abs=1e-9)
    assert bounds["both"].mv.worst == pytest.approx(0.0, abs=1e-9)
    assert bounds["unbinned"].mv.at.temp_c in (-40.0, 125.0)
    assert abs(bounds["unbinned"].mv.error_mv) == pytest.approx(UNBINNED_MV, abs=1e-7)


def test_missing_temperature_fails():
    temps = tuple(t for t in TEMPS if t != 100.0)
    with pytest.raises(reach.ReachError, match="no thresholds at 100 C"):
        reach.reach(thresholds(separable(temps=temps), temps=temps), 0.15)


def test_nan_threshold_fails():
    vth = separable()
    vth[1, 0, 2, 3] = np.nan
    where = re.escape("W = 0.52 um, |Vds| = 0.05 V, |Vbs| = 1.2 V, 0 C is not a number")
    with pytest.raises(reach.ReachError, match=where):
        reach.reach(thresholds(vth), 0.15)


def test_garbled_shape_fails():
    vth = separable()[:, :, :, :4]
    with pytest.raises(reach.ReachError, match="do not match"):
        reach.reach(reach.Thresholds(WIDTHS, DRAINS, sweep.BODY, TEMPS, vth, np.full(vth.shape, 2.5e-3)), 0.15)
    with pytest.raises(reach.ReachError, match="do not match"):
        reach.reach(thresholds(separable(), unit_v=np.full((3, 2, 4, 4), 2.5e-3)), 0.15)


def test_failed_solve_fails(monkeypatch):
    monkeypatch.setattr(reach, "linprog", lambda *args, **kwargs: SimpleNamespace(status=2, message="infeasible"))
    with pytest.raises(reach.ReachError, match="did not solve: infeasible"):
        reach.reach(thresholds(separable()), 0.15)


def test_equal_units_give_the_mv_bound_over_the_unit():
    found = reach.reach(thresholds(width_by_temperature(), unit_v=2.5e-3, widths=(0.42, 0.65)), 0.15)
    for bound in found.bounds.values():
        assert bound.multiple.worst == pytest.approx(bound.mv.worst / 2.5, rel=1e-9, abs=1e-12)
    assert found.bounds["unbinned"].multiple.worst == pytest.approx(UNBINNED_MV / 2.5, rel=1e-9)
    assert found.unit_range_mv == pytest.approx((2.5, 2.5))


@pytest.mark.parametrize("small", [0, len(sweep.BODY) - 1])
def test_worst_multiple_lands_on_the_smaller_unit(small):
    vth = width_by_temperature()
    unit = np.full(vth.shape, 3e-3)
    unit[:, :, small, :] = 2e-3
    found = reach.reach(thresholds(vth, unit_v=unit, widths=(0.42, 0.65)), 0.15)
    worst = found.bounds["unbinned"].multiple
    assert worst.worst == pytest.approx(UNBINNED_MV / 2.0, rel=1e-9)
    assert worst.at.vbs_v == sweep.BODY[small]
    assert worst.unit_mv == pytest.approx(2.0)
    assert abs(worst.error_mv) == pytest.approx(UNBINNED_MV, rel=1e-9)


def test_worst_point_sets_the_bound_when_slack_points_touch_it():
    weaker = np.array([1.0, 1 / 3, 1 / 3, 1 / 3])[None, None, :, None]
    vth = separable(widths=(0.42, 0.65)) + pattern() * weaker
    found = reach.reach(thresholds(vth, widths=(0.42, 0.65)), 0.15)
    for form in ("unbinned", "width_by_drain"):
        assert found.bounds[form].mv.worst == pytest.approx(UNBINNED_MV, abs=1e-7)
        assert found.bounds[form].mv.at.vbs_v == 0.0
        assert found.bounds[form].mv.at.temp_c in (-40.0, 125.0)


def test_unit_shift_on_a_straight_current():
    vgs = np.array(sweep.GRIDS["check"]["idvg_lin"].gate)
    current = 1e-4 * (vgs + 0.3)
    # at |Vgs| = 0.4 + 0.1 V: Id = 1e-4 * 0.8 A, gm = 1e-4 S
    assert reach.unit_shift(vgs, current, 0.4) == pytest.approx(0.05 * 0.8, rel=1e-12)
    with pytest.raises(reach.ReachError, match="outside"):
        reach.unit_shift(vgs, current, 1.75)


# curves on disc

def small_plan(temps=TEMPS):
    flavour = kit.flavour("nfet_01v8")
    geometries = [(0.15, w) for w in WIDTHS] + [sweep.LARGE, (0.45, 1.0)]
    return sweep.Plan(flavour, geometries, list(temps))


def write_curves(build, plan, vth, temps=TEMPS):
    """Exponential currents that cross 100 nA W/L exactly at vth[width, drain, body, temp]."""
    grid = sweep.GRIDS["check"]
    cells = plan.cells
    for t, temp in enumerate(temps):
        data = {"l_um": np.array([g[0] for g in plan.geometries]), "w_um": np.array([g[1] for g in plan.geometries]),
                "polarity": np.array(plan.flavour.polarity)}
        for d, name in enumerate(reach.CURVES):
            curve = grid[name]
            vgs = np.array(curve.gate)
            ids = np.empty((len(curve.body), vgs.size, len(plan.geometries)))
            for b in range(len(curve.body)):
                for g, (l_um, w_um) in enumerate(plan.geometries):
                    at = vth[cells.index((l_um, w_um)), d, b, t] if (l_um, w_um) in cells else 0.4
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
    assert read.widths_um == WIDTHS and read.drains_v == DRAINS and read.bodies_v == sweep.BODY
    assert np.allclose(read.vth_v, vth, atol=1e-12)
    assert np.all(read.unit_v > 0)
    found = reach.measure_reach(plan, tmp_path)
    assert found.bounds["unbinned"].mv.worst == pytest.approx(0.0, abs=1e-9)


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
    lines, entry = sweep._reach_report(plan, tmp_path)
    assert entry["measured"] and list(entry["forms"]) == list(reach.FORMS)
    assert set(entry["forms"]["both"]) == {"terms", "mv", "multiple"}
    assert set(entry["forms"]["both"]["mv"]) == {"worst", "w_um", "vds_v", "vbs_v", "temp_c", "error_mv", "unit_mv"}
    assert entry["forms"]["width_by_temperature"]["terms"] == ["WKT1", "WKT2"]
    assert json.loads(json.dumps(entry)) == entry
    assert "| both | WETA0, WETAB, WKT1, WKT2 | 0.00 |" in "\n".join(lines)

    narrowed = small_plan(temps=sweep.FIT_TEMPS)
    lines, entry = sweep._reach_report(narrowed, tmp_path)
    assert entry == {"measured": False, "reason": "the sweep holds no curves at 0, 100 C"}
