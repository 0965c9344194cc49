import math
import os
import re
import string
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kicard import deck as decks
from kicard import kit, measure, pool, sweep

CASES = Path(__file__).resolve().parent / "cases"


def test_plan_adds_cell_large_and_dits_geometries():
    plan = sweep.make_plan("nfet_01v8", sweep.parse_lw("0.15x1,0.5x1,3x3"), [27])
    assert plan.geometries[:3] == [(0.15, 0.42), (0.15, 0.52), (0.15, 0.65)]
    assert (10.0, 10.0) in plan.geometries and (0.45, 1.0) in plan.geometries
    assert {(0.15, 1.0), (0.5, 1.0), (3.0, 3.0)} <= set(plan.geometries)


def test_plan_holds_both_arrays_and_the_score_geometries():
    plan = sweep.make_plan("nfet_01v8", temps=[27])
    roles = sweep.roles_of("nfet_01v8", plan.geometries)
    assert roles[(0.15, 0.42)] == ("cells", "width")
    assert roles[(0.15, 0.55)] == ("width",)
    assert roles[(0.15, 0.47)] == roles[(0.15, 0.585)] == roles[(0.7, 5.0)] == ("score",)
    assert roles[(10.0, 5.0)] == roles[(0.15, 5.0)] == ("length",)
    assert roles[(10.0, 10.0)] == ("large",) and roles[(0.45, 1.0)] == ("dits",)
    assert plan.cells == [(0.15, 0.42), (0.15, 0.52), (0.15, 0.65)]
    assert len(plan.geometries) == 3 + 2 + 9 + 8 - 2 + 8 + 7 + 2


def test_score_geometry_that_a_stage_would_read_is_refused(monkeypatch):
    monkeypatch.setattr(sweep, "SCORE_WIDTHS_UM", (0.48, 0.55))
    with pytest.raises(sweep.PlanError, match="0.15x0.55 is also width"):
        sweep.make_plan("nfet_01v8", temps=[27])


def test_plan_refuses_a_size_with_no_kit_model():
    plan = sweep.make_plan("nfet_01v8_lvt", sweep.parse_lw("0.15x0.36"), [27])
    assert (0.15, 0.36) not in plan.geometries
    assert "could not find a valid modelname" in plan.refused[0][1]
    assert "nfet_01v8_lvt" in plan.refused[0][1] and "L = 0.15, W = 0.36 um" in plan.refused[0][1]


def test_plan_refuses_a_size_above_the_kit_models():
    plan = sweep.make_plan("pfet_01v8_hvt", sweep.parse_lw("25x1,0.15x2000"), [27])
    assert [g for g, _ in plan.refused] == [(25.0, 1.0), (0.15, 2000.0)]
    assert all("pfet_01v8_hvt" in why for _, why in plan.refused)


def test_unknown_flavour_and_garbled_geometry_fail():
    with pytest.raises(kit.KitError, match="nokit"):
        sweep.make_plan("nokit")
    with pytest.raises(sweep.PlanError, match="0.15by1"):
        sweep.parse_lw("0.15by1")


def test_grid_sizes():
    fit, check = sweep.GRIDS["fit"], sweep.GRIDS["check"]
    assert sweep.rows(fit["idvg_lin"]) == 404 and sweep.rows(check["idvg_lin"]) == 400
    assert sweep.rows(fit["idvd"]) == 455 and sweep.rows(check["idvd"]) == 360
    assert sweep.rows(fit["cgg"]) == 94 and check["cgg"].gate[0] == -0.475


def test_pmos_deck_applies_negative_voltages():
    text = sweep.analyses([sweep.GRIDS["fit"]["idvg_lin"]], -1.0, 1)
    assert "alter vd dc=-0.05" in text
    assert "dc vg 0.2 -1.8 -0.02 vb 0 1.8 0.6" in text


SECOND = """* second opinion
{models}
.option scale=1.0u
.temp 27
vd d 0 dc {vds} ac 1
vg g 0 0
x0 d g 0 0 {device} w={w} l={l}
.control
dc vg 0 1.2 0.0005
meas dc vth find v(g) when i(vd)={level}
op
alter vg dc=1.8
alter vd dc=1.8
ac lin 1 1k 1k
print real(i(vd))
.endc
.end
"""


def second_simulation(tmp_path, l_um, w_um, vds, level):
    deck = SECOND.format(models=kit.section_include(), vds=vds, device="sky130_fd_pr__nfet_01v8", w=w_um, l=l_um,
                         level=-level)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=15\n")
    (tmp_path / "second.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    vth = float(out.split("vth")[1].split("=")[1].split()[0])
    gds = abs(float(out.split("real(i(vd))")[1].split("=")[1].split()[0]))
    return vth, gds


@pytest.mark.slow
def test_threshold_shift_and_rout_agree_with_a_second_simulation(tmp_path):
    plan = sweep.make_plan("nfet_01v8", temps=[27])
    plan.geometries = [(0.45, 1.0)]
    result = sweep.run(plan, 1, tmp_path)
    assert result["runs"] == 2
    data = sweep.load_curves(tmp_path, "nfet_01v8", 27.0, "fit")
    figures, = sweep.kit_figures(data, plan.geometries)
    level = 100e-9 * 1.0 / 0.45
    vth_lin, _ = second_simulation(tmp_path, 0.45, 1.0, 0.05, level)
    vth_sat, gds = second_simulation(tmp_path, 0.45, 1.0, 1.8, level)
    assert figures["vth_lin_v"] == pytest.approx(vth_lin, abs=1e-3)
    assert figures["dits_mv"] == pytest.approx(1e3 * (vth_lin - vth_sat), abs=1.0)
    assert figures["dits_mv"] > 0
    assert figures["rout_kohm"] * 1e3 == pytest.approx(1 / gds, rel=0.02)


DITS_DECK = Path(__file__).resolve().parent / "cases" / "pfet_01v8_hvt_dits.sp"
RAIL = 1.8


def from_the_rail(path, rows):
    swept, current = np.loadtxt(path, unpack=True)
    assert swept.shape == (rows,), f"{path.name} holds {swept.size} rows, the deck sweeps {rows}"
    return RAIL - swept, np.abs(current)


def first_crossing(gate, current, level):
    above = np.flatnonzero(current >= level)
    assert above.size and above[0] > 0, f"|Id| does not rise through {level:.3g} A inside the sweep"
    k = above[0]
    share = (math.log(level) - math.log(current[k - 1])) / (math.log(current[k]) - math.log(current[k - 1]))
    return gate[k - 1] + share * (gate[k] - gate[k - 1])


@pytest.mark.slow
def test_pmos_figures_agree_with_a_hand_written_deck(tmp_path):
    plan = sweep.make_plan("pfet_01v8_hvt", temps=[27])
    assert plan.dits == (0.45, 1.0)
    plan.geometries = [plan.dits]
    result = sweep.run(plan, 2, tmp_path / "build")
    assert result["runs"] == 2
    data = sweep.load_curves(tmp_path / "build", "pfet_01v8_hvt", 27.0, "fit")
    figures, = sweep.kit_figures(data, plan.geometries)

    # second opinion
    deck = string.Template(DITS_DECK.read_text()).substitute(kit=kit.root())
    (tmp_path / "dits.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "dits.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"\berror\b|could not find|timestep too small|singular matrix|no such vector", log, re.I), log
    geometry = dict(re.findall(r"@m\.x1\.msky130_fd_pr__pfet_01v8_hvt\[([lw])\] = (\S+)", done.stdout))
    assert float(geometry["l"]) == pytest.approx(0.45e-6) and float(geometry["w"]) == pytest.approx(1e-6), log

    # own measurement: 100 nA W/L, and a line through |Vds| = 1.8 V +- 10 mV
    level = 100e-9 * 1.0 / 0.45
    vth_lin = first_crossing(*from_the_rail(tmp_path / "lin.dat", 1801), level)
    vth_sat = first_crossing(*from_the_rail(tmp_path / "sat.dat", 1801), level)
    drain, current = from_the_rail(tmp_path / "out.dat", 41)
    near = np.abs(drain - RAIL) <= 0.0105
    assert near.sum() == 21
    rout = 1.0 / np.polyfit(drain[near], current[near], 1)[0]

    assert vth_lin - vth_sat > 0 and figures["dits_mv"] > 0
    assert figures["vth_lin_v"] == pytest.approx(vth_lin, rel=0.02)
    assert figures["vth_sat_v"] == pytest.approx(vth_sat, rel=0.02)
    assert figures["dits_mv"] == pytest.approx(1e3 * (vth_lin - vth_sat), rel=0.02)
    assert figures["rout_kohm"] * 1e3 == pytest.approx(rout, rel=0.02)


def falling_output(slope_s):
    """One device whose transfer sweeps cross 100 nA W/L and whose output curve at 1.8 V ends with slope_s."""
    vgs = np.round(np.arange(-0.2, 1.81, 0.02), 6)
    vds = np.round(np.arange(0.0, 1.81, 0.02), 6)
    gates = np.array([0.6, 0.9, 1.2, 1.5, 1.8])
    transfer = 1e-7 * 10 ** ((vgs - 0.5) / 0.08)
    output = 1e-4 * np.tanh(vds / 0.3)[None, :] + slope_s * vds[None, :] * np.ones((gates.size, 1))
    return {"idvg_lin_vgs_v": vgs, "idvg_lin_vbs_v": np.array([0.0]), "idvg_lin_id_a": transfer[None, :, None],
            "idvg_sat_id_a": transfer[None, :, None] * 1.5, "idvd_vgs_v": gates, "idvd_vds_v": vds,
            "idvd_id_a": output[..., None]}


def test_card_with_negative_output_conductance_gets_no_rout():
    row, = sweep.kit_figures(falling_output(-1e-6), [(1.0, 1.0)], card=True)
    assert row["rout_kohm"] is None and "not positive" in row["rout_note"]
    row, = sweep.kit_figures(falling_output(1e-6), [(1.0, 1.0)], card=True)
    assert row["rout_kohm"] == pytest.approx(1e3, rel=0.01)


def test_kit_with_negative_output_conductance_stops():
    with pytest.raises(measure.MeasureError, match="not positive"):
        sweep.kit_figures(falling_output(-1e-6), [(1.0, 1.0)])


MID_GEOMETRIES = [(0.15, 0.42), (0.15, 0.65)]


@pytest.mark.parametrize("flavour, volts", [("nfet_01v8", "0.9"), ("pfet_01v8_hvt", "-0.9")])
def test_one_point_sweep_renders_and_parses(tmp_path, flavour, volts):
    chosen = kit.flavour(flavour)
    mid = sweep.GRIDS["fit"]["mid"]
    job = sweep.device_job(chosen, "* models", "* hashes", chosen.device, f"m{chosen.device}", MID_GEOMETRIES, 27.0,
                           [mid], "fit", False, "one point")
    step = "1" if chosen.sign > 0 else "-1"
    assert f"dc vd {volts} {volts} {step} vg {volts} {volts} {step}" in job.text
    assert "wrdata mid.dat i(vd0) i(vd1) i(vb0) i(vb1)" in job.text

    # as ngspice writes it: the swept drain voltage before every column, in the applied polarity
    row = [12e-6, 30e-6, -1e-12, -2e-12]
    (tmp_path / "mid.dat").write_text(" ".join(f"{volts} {chosen.sign * v:.6e}" for v in row) + "\n")
    output, = job.outputs
    table = pool.parse_table(tmp_path / "mid.dat", output, "one point")
    data = sweep.to_curves({"mid": table}, [mid], chosen, MID_GEOMETRIES)
    np.testing.assert_allclose(data["mid_id_a"], [[[12e-6, 30e-6]]])
    np.testing.assert_allclose(data["mid_ib_a"], [[[-1e-12, -2e-12]]])
    assert list(data["mid_vgs_v"]) == list(data["mid_vds_v"]) == [0.9] and list(data["mid_vbs_v"]) == [0.0]


def test_one_point_sweep_with_two_rows_fails(tmp_path):
    output = pool.Output("mid", sweep.rows(sweep.GRIDS["check"]["mid"]), 2)
    (tmp_path / "mid.dat").write_text("0.9 1e-05 0.9 -1e-12\n0.9 1e-05 0.9 -1e-12\n")
    with pytest.raises(pool.SimulationError, match="has 2 rows, the plan asked for 1"):
        pool.parse_table(tmp_path / "mid.dat", output, "one point")


def swept_at_room(tmp_path, flavour):
    """Kit curves at 27 C of the cell geometries from a sweep made in the test's own build folder."""
    build = tmp_path / "build"
    plan = sweep.make_plan(flavour, temps=[27])
    plan.geometries = plan.cells
    sweep.run(plan, 1, build)
    data = sweep.load_curves(build, flavour, 27.0, "fit")
    assert "mid_id_a" in data, f"the curves of {flavour} in {build} hold no mid curve; run kicard sweep again"
    return data


@pytest.mark.slow
@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
def test_mid_point_equals_the_output_sweep_at_the_same_bias(tmp_path, flavour):
    data = swept_at_room(tmp_path, flavour)
    gate = list(np.round(data["idvd_vgs_v"], 6)).index(0.9)
    drain = list(np.round(data["idvd_vds_v"], 6)).index(0.9)
    assert data["mid_id_a"].shape == (1, 1, data["l_um"].size)
    # the output sweep reaches 0.9 V by continuation and the mid point from zero, so they agree to ngspice's tolerance
    np.testing.assert_allclose(data["mid_id_a"][0, 0], data["idvd_id_a"][gate, drain], rtol=1e-4)
    # the bulk current there is about 1 pA, ngspice's default abstol, so it agrees only to a tenth of that
    np.testing.assert_allclose(data["mid_ib_a"][0, 0], data["idvd_ib_a"][gate, drain], rtol=0, atol=1e-13)
    assert np.all(data["mid_id_a"] > 0)


def capacitor_curves(tmp_path, flavour, device, geometries):
    """The cgg curve of a deck whose device is a plain capacitor, measured as the sweep measures a transistor."""
    chosen = kit.flavour(flavour)
    curve = sweep.GRIDS["check"]["cgg"]
    text = decks.render("device.sp", flavour=flavour, temp="27", grid="check", hashes="* no hashes",
                        models=(CASES / "gate_capacitors.spice").read_text(),
                        instances=sweep.instances(device, geometries),
                        analyses=sweep.analyses([curve], chosen.sign, len(geometries)), readback="")
    outputs = (pool.Output(curve.name, sweep.rows(curve), 2 * len(geometries)),)
    planned = {("", f"x{i}"): g for i, g in enumerate(geometries)}
    result, = pool.Pool(1, tmp_path).run([pool.Job(f"{device} capacitor", text, outputs, planned)])
    return sweep.to_curves(result, [curve], chosen, geometries)


def reads_back(measured, farads):
    return bool(np.all(np.abs(measured / farads - 1) <= 0.01))


@pytest.mark.slow
@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
def test_cgd_of_a_plain_capacitor_reads_back_its_value(tmp_path, flavour):
    geometries = [(1.0, 1.0), (1.0, 3.0)]
    farads = np.array([2e-15, 6e-15])
    drain = capacitor_curves(tmp_path / "drain", flavour, "gate_drain", geometries)
    assert reads_back(drain["cgg_cgd_f"], farads) and reads_back(drain["cgg_cgg_f"], farads)
    assert not reads_back(drain["cgg_cgd_f"], 2 * farads) and not reads_back(drain["cgg_cgd_f"], farads / 2)

    source = capacitor_curves(tmp_path / "source", flavour, "gate_source", geometries)
    assert reads_back(source["cgg_cgg_f"], farads)
    assert not reads_back(source["cgg_cgd_f"], farads)
    assert np.all(np.abs(source["cgg_cgd_f"]) <= 1e-3 * farads)
