import json

import numpy as np
import pytest

from kicard import fit, flow, kit, reach, sweep

CELL = (0.15, 0.42)


def device(vgs, shift, slope):
    """Id rises by a decade each slope volts through 100 nA W/L at 0.5 V + shift, and runs on straight 50 mV above."""
    vth = 0.5 + shift
    level = 1e-7 * CELL[1] / CELL[0]
    knee = vth + 0.05
    at_knee = level * 10 ** (0.05 / slope)
    return np.where(vgs <= knee, level * 10 ** ((vgs - vth) / slope),
                    at_knee * (1 + np.log(10) / slope * (vgs - knee)))


def curves_and_card(shifts, slopes):
    grid = sweep.GRIDS["check"]
    vgs = np.array(grid["idvg_lin"].gate)
    body = np.array(grid["idvg_lin"].body)
    kit_curves, card_curves = {}, {}
    for temp in reach.temperatures():
        for who, out in (("kit", kit_curves), ("card", card_curves)):
            data = {"l_um": np.array([CELL[0]]), "w_um": np.array([CELL[1]])}
            for curve, vds in (("idvg_lin", 0.05), ("idvg_sat", 1.8)):
                shift = shifts.get((temp, curve), 0.0) if who == "card" else 0.0
                row = device(vgs, shift, slopes.get(temp, 0.08))
                data.update({f"{curve}_vgs_v": vgs, f"{curve}_vbs_v": body, f"{curve}_vds_v": np.array([vds]),
                             f"{curve}_id_a": np.broadcast_to(row, (body.size, vgs.size))[..., None].copy()})
            out[temp] = data
    curves = fit.Curves(kit.flavour("nfet_01v8"), [CELL], {}, kit_curves, "hand")
    return curves, card_curves


@pytest.mark.parametrize("hot, cold", [(125.0, -40.0), (-40.0, 125.0)])
def test_reached_thresholds_pick_the_worst_in_mv_and_in_multiples(hot, cold):
    # on the straight part Id / gm at Vth + 0.1 V is slope / ln 10 + 0.05 V, so the unit shift is 0.05 times that,
    # 4.24 mV at 80 mV and 5.97 mV at 160 mV per decade
    shifts = {(hot, "idvg_sat"): 0.0028, (cold, "idvg_lin"): -0.003}
    curves, card = curves_and_card(shifts, {hot: 0.08, cold: 0.16})
    worst = flow.reached_thresholds(curves, card)
    assert worst["mv"][0] == pytest.approx(-3.0, abs=1e-6)
    assert f"{cold:g} C" in worst["mv"][1] and "|Vds| = 0.05 V" in worst["mv"][1]
    assert worst["multiple"][0] == pytest.approx(0.0028 / (0.05 * (0.08 / np.log(10) + 0.05)), rel=1e-6)
    assert f"{hot:g} C" in worst["multiple"][1] and "|Vds| = 1.8 V" in worst["multiple"][1]


def test_reach_section_needs_a_measured_reach(tmp_path):
    worst = {"mv": (1.0, "here"), "multiple": (0.5, "here")}
    with pytest.raises(fit.FitError, match="missing"):
        flow.reach_section(tmp_path, "nfet_01v8", worst)
    folder = tmp_path / "reports" / "nfet_01v8"
    folder.mkdir(parents=True)
    (folder / "sweep.json").write_text(json.dumps({"reach": {"measured": False, "reason": "no cell width"}}))
    with pytest.raises(fit.FitError, match="no cell width"):
        flow.reach_section(tmp_path, "nfet_01v8", worst)
