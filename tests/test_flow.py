import json

import numpy as np
import pytest

from kicard import fit, flow, kit, reach, sweep

CELL = (0.15, 0.42)
REACHED = (CELL, (0.45, 1.0), sweep.LARGE)


def device(vgs, shift, slope, size=CELL):
    """Id rises by a decade each slope volts through 100 nA W/L at 0.5 V + shift, and runs on straight 50 mV above."""
    vth = 0.5 + shift
    level = 1e-7 * size[1] / size[0]
    knee = vth + 0.05
    at_knee = level * 10 ** (0.05 / slope)
    return np.where(vgs <= knee, level * 10 ** ((vgs - vth) / slope),
                    at_knee * (1 + np.log(10) / slope * (vgs - knee)))


def curves_and_card(shifts, slopes):
    """Kit and card curves of the cell, the 3 Lmin and the 10x10 device; shifts move the card's threshold by
    (geometry, temperature, curve)."""
    grid = sweep.GRIDS["check"]
    vgs = np.array(grid["idvg_lin"].gate)
    body = np.array(grid["idvg_lin"].body)
    kit_curves, card_curves = {}, {}
    for temp in reach.temperatures():
        for who, out in (("kit", kit_curves), ("card", card_curves)):
            data = {"l_um": np.array([g[0] for g in REACHED]), "w_um": np.array([g[1] for g in REACHED])}
            for curve, vds in (("idvg_lin", 0.05), ("idvg_sat", 1.8)):
                rows = []
                for size in REACHED:
                    shift = shifts.get((size, temp, curve), 0.0) if who == "card" else 0.0
                    rows.append(device(vgs, shift, slopes.get(temp, 0.08), size))
                ids = np.broadcast_to(np.stack(rows, axis=-1), (body.size, vgs.size, len(REACHED))).copy()
                data.update({f"{curve}_vgs_v": vgs, f"{curve}_vbs_v": body, f"{curve}_vds_v": np.array([vds]),
                             f"{curve}_id_a": ids})
            out[temp] = data
    curves = fit.Curves(kit.flavour("nfet_01v8"), list(REACHED), {}, kit_curves, "hand")
    return curves, card_curves


def unit_mv(slope):
    # on the straight part Id / gm at Vth + 0.1 V is slope / ln 10 + 0.05 V, so the unit shift is 0.05 times that,
    # 4.24 mV at 80 mV and 5.97 mV at 160 mV per decade
    return 1e3 * 0.05 * (slope / np.log(10) + 0.05)


@pytest.mark.parametrize("hot, cold", [(125.0, -40.0), (-40.0, 125.0)])
def test_reached_thresholds_pick_the_worst_in_mv_and_in_multiples(hot, cold):
    shifts = {(CELL, hot, "idvg_sat"): 0.0028, (CELL, cold, "idvg_lin"): -0.003,
              (sweep.LARGE, hot, "idvg_lin"): 0.004}
    curves, card = curves_and_card(shifts, {hot: 0.08, cold: 0.16})
    worst = flow.reached_thresholds(curves, card)
    cells = worst["cell_length"]
    assert cells["geometries"] == (CELL,)
    assert cells["mv"][0] == pytest.approx(-3.0, abs=1e-6)
    assert cells["mv"][1] == f"0.15x0.42, 0.05 V, 0 V, {cold:g} C"
    assert cells["multiple"][0] == pytest.approx(2.8 / unit_mv(0.08), rel=1e-6)
    assert cells["multiple"][1] == f"0.15x0.42, 1.8 V, 0 V, {hot:g} C"
    judged = worst["judged"]
    assert judged["geometries"] == REACHED
    assert judged["mv"][0] == pytest.approx(4.0, abs=1e-6)
    assert judged["multiple"][0] == pytest.approx(4.0 / unit_mv(0.08), rel=1e-6)
    assert judged["multiple"][1] == f"10x10, 0.05 V, 0 V, {hot:g} C"


def sweep_reach(tmp_path, entry):
    folder = tmp_path / "reports" / "nfet_01v8"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.json").write_text(json.dumps({"reach": entry}))


def test_reach_section_needs_a_measured_reach(tmp_path):
    worst = {"mv": (1.0, "here"), "multiple": (0.5, "here")}
    with pytest.raises(fit.FitError, match="missing"):
        flow.reach_section(tmp_path, "nfet_01v8", worst)
    sweep_reach(tmp_path, {"measured": False, "reason": "no cell width"})
    with pytest.raises(fit.FitError, match="no cell width"):
        flow.reach_section(tmp_path, "nfet_01v8", worst)
    sweep_reach(tmp_path, {"measured": True, "length_um": 0.15, "forms": {}})
    with pytest.raises(fit.FitError, match="lacks 'sets'; run kicard sweep again"):
        flow.reach_section(tmp_path, "nfet_01v8", worst)


def test_reach_section_adds_the_card_to_both_tables(tmp_path):
    shifts = {(CELL, 27.0, "idvg_lin"): -0.003, (sweep.LARGE, 125.0, "idvg_sat"): 0.004}
    curves, card = curves_and_card(shifts, {})
    worst = flow.reached_thresholds(curves, card)
    rng = np.random.default_rng(3)
    vth = rng.uniform(0.4, 0.6, (len(REACHED), 2, len(sweep.BODY), len(reach.temperatures())))
    found = reach.reach(reach.Thresholds(REACHED, (0.05, 1.8), sweep.BODY, reach.temperatures(), vth,
                                         np.full(vth.shape, 4e-3)),
                        {"cell_length": (CELL,), "judged": REACHED})
    sweep_reach(tmp_path, found.as_json())
    text = "\n".join(flow.reach_section(tmp_path, "nfet_01v8", worst))
    mine = "-3.00 at 0.15x0.42, 0.05 V, 0 V, 27 C | -0.708 at 0.15x0.42, 0.05 V, 0 V, 27 C"
    assert f"| this card | its own | {mine} | {mine} |" in text
    mine = "+4.00 at 10x10, 1.8 V, 0 V, 125 C | +0.944 at 10x10, 1.8 V, 0 V, 125 C"
    assert f"| this card | its own | {mine} | {mine} |" in text

    entry = found.as_json()
    entry["sets"]["judged"]["geometries"] = entry["sets"]["judged"]["geometries"][:2]
    sweep_reach(tmp_path, entry)
    with pytest.raises(fit.FitError, match="the card was judged on"):
        flow.reach_section(tmp_path, "nfet_01v8", worst)


def mid_curves_and_card(factor):
    kits, cards = {}, {}
    for temp in reach.temperatures():
        kits[temp] = {"l_um": np.array([CELL[0], 10.0]), "w_um": np.array([CELL[1], 10.0]),
                      "mid_id_a": np.array([[[12e-6, 800e-6]]])}
        cards[temp] = dict(kits[temp], mid_id_a=kits[temp]["mid_id_a"] * np.array([factor.get(temp, 1.0), 2.0]))
    curves = fit.Curves(kit.flavour("nfet_01v8"), [CELL, sweep.LARGE], {}, kits, "hand")
    return curves, cards


def test_mid_supply_reads_the_cell_geometries_at_every_temperature():
    curves, card = mid_curves_and_card({100.0: 0.985})
    found = flow.mid_supply(curves, card)
    assert found.geometries == [CELL] and found.temps == (-40.0, 0.0, 27.0, 100.0, 125.0)
    assert found.worst == pytest.approx(-0.015) and found.where == "L = 0.15, W = 0.42 um, 100 C"
    written = json.loads(json.dumps(flow.mid_json(found)))
    assert written["rows"][0]["kit_ua"]["27"] == pytest.approx(12.0)
    assert written["rows"][0]["error"]["100"] == pytest.approx(-0.015)


def test_mid_supply_without_a_card_temperature_fails():
    curves, card = mid_curves_and_card({})
    del card[0.0]
    with pytest.raises(Exception, match="the card has no curves at 0 C"):
        flow.mid_supply(curves, card)


def test_the_stage_table_gives_runs_jacobians_rounds_and_the_last_fall():
    figure = {"text": "met", "value": 0.0, "bound": 1.0, "passed": True}
    results = {"oxide": fit.StageResult({"toxe": 4.1e-9}, 8, True, 1e-18, figure, jacobians=3, fall=0.0042,
                                        stop="cost tolerance", rounds=2),
               "vth": fit.StageResult({"vth0": 0.5}, 150, False, 2.0, figure, jacobians=30, fall=0.031,
                                      stop="run limit", rounds=4)}
    text = "\n".join(flow.stage_table(results, ["oxide", "vth"]))
    assert f"| oxide | TOXE = 4.1e-09 | 8 | {fit.run_limit('oxide')} | 3 | 2 | 0.420% | cost tolerance | 1 |" in text
    assert f"| vth | VTH0 = 0.5 | 150 | {fit.run_limit('vth')} | 30 | 4 | 3.100% | run limit, unconverged | 1 |" in text
