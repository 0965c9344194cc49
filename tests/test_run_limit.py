import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kicard import card as cards
from kicard import fit, form, kit, sweep

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "oxide_run_limit.patch"
FLAVOUR = "nfet_01v8"


def large_device_curves(build):
    """Kit curves of the 10x10 device alone, made up, with a threshold near 0.5 V and the Cgg of a 4.15 nm oxide."""
    l_um, w_um = sweep.LARGE
    cox = 3.9 * cards.EPSILON_0 / 4.15e-9
    for temp in sweep.FIT_TEMPS + sweep.CHECK_TEMPS:
        for grid in sweep.grids_for(temp):
            data = {"l_um": np.array([l_um]), "w_um": np.array([w_um]), "polarity": np.array("nmos")}
            for name, curve in sweep.GRIDS[grid].items():
                gate, drain, body = (np.array(v) for v in (curve.gate, curve.drain, curve.body))
                data[f"{name}_vgs_v"], data[f"{name}_vds_v"], data[f"{name}_vbs_v"] = gate, drain, body
                if name == "cgg":
                    shape = (drain.size, gate.size, 1)
                    data["cgg_cgg_f"] = np.full(shape, cox * l_um * w_um * 1e-12)
                    data["cgg_cgd_f"] = np.full(shape, 0.1 * cox * l_um * w_um * 1e-12)
                    continue
                inner = drain if curve.kind == "idvd" else gate
                outer = gate if curve.kind == "idvd" else body
                swing = (inner[None, :] if curve.kind == "idvg" else outer[:, None]) - 0.5
                current = np.minimum(1e-7 * np.exp(swing / 0.04), 1e-4) * np.ones((outer.size, inner.size))
                data[f"{name}_id_a"] = current[..., None]
                data[f"{name}_ib_a"] = np.zeros_like(current)[..., None]
            path = sweep.curves_path(build, FLAVOUR, temp, grid)
            path.parent.mkdir(parents=True, exist_ok=True)
            np.savez_compressed(path, **data)


def project_copy(folder, patched, published):
    copy = folder / "copy"
    for name in ("kicard", "decks", "forms"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    if patched:
        subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True)
    if published:
        values = fit.Values("nmos", None, form.load(FLAVOUR).stage_groups()).values
        (copy / "cards").mkdir()
        (copy / "cards" / f"{FLAVOUR}.spice").write_text(cards.card_text(FLAVOUR, "nmos", values))
    return copy


def make_fit(copy, build):
    kicard = f"env PYTHONPATH={copy} {sys.executable} -m kicard.cli"
    return subprocess.run(["make", "-C", str(copy), "fit", f"FLAVOURS={FLAVOUR}", "FIT_LINE=--stages oxide",
                           f"BUILD={build}", f"KICARD={kicard}"], capture_output=True, text=True)


def test_the_patch_says_it_is_a_deliberate_test_bug():
    assert PATCH.read_text().startswith("deliberate test bug:")


@pytest.mark.slow
@pytest.mark.parametrize("patched, published, fails", [(True, True, True), (False, True, False),
                                                       (True, False, False)])
def test_a_published_refit_held_below_its_run_limit_fails_make(tmp_path, patched, published, fails):
    assert kit.flavour(FLAVOUR).polarity == "nmos"
    build = tmp_path / "build"
    large_device_curves(build)
    copy = project_copy(tmp_path, patched, published)
    done = make_fit(copy, build)
    text = done.stdout + done.stderr
    assert (done.returncode != 0) is fails, text
    if patched:
        assert "stage oxide: 2 runs" in text and "run limit, unconverged" in text
    if fails:
        assert "stopped unconverged in oxide" in text
        assert f"kicard fit --device {FLAVOUR} exited 3" in text
