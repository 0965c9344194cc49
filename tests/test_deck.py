import numpy as np
import pytest

from kicard import deck, pool

TEXT = """* test
x0 d g 0 b dev w=0.65 l=0.15
x1 d g 0 b dev w=10 l=10
.subckt cell a y
X0 y a 0 0 dev w=0.42 l=0.15
.ends
"""
PLAN = {("", "x0"): (0.15, 0.65), ("", "x1"): (10.0, 10.0), ("cell", "X0"): (0.15, 0.42)}


def test_geometry_as_planned_passes():
    deck.check_geometry(TEXT, PLAN, "test")


def test_swapped_w_and_l_stops_naming_the_device():
    swapped = TEXT.replace("w=0.65 l=0.15", "w=0.15 l=0.65")
    with pytest.raises(deck.GeometryError, match=r"x0 is rendered at L = 0.65, W = 0.15 um, planned at L = 0.15, W = 0.65"):
        deck.check_geometry(swapped, PLAN, "test")


def test_device_missing_or_unplanned_fails():
    with pytest.raises(deck.GeometryError, match="not in the deck"):
        deck.check_geometry(TEXT.replace("x1 d g 0 b dev w=10 l=10\n", ""), PLAN, "test")
    with pytest.raises(deck.GeometryError, match="not in the plan"):
        deck.check_geometry(TEXT + "x2 d g 0 b dev w=1 l=1\n", PLAN, "test")


def test_cache_key_changes_with_one_character_and_stale_result_is_not_used(tmp_path):
    job = pool.Job("a", "* deck\nr1 a 0 1k\n", (pool.Output("out", 2, 1),), cache=True)
    cache = pool.Cache(tmp_path)
    cache.store(job, {"out": np.ones((2, 1))})
    assert cache.load(job)["out"].shape == (2, 1)
    changed = pool.Job("a", "* deck\nr1 a 0 2k\n", job.outputs, cache=True)
    assert deck.key(changed.text) != deck.key(job.text)
    assert cache.load(changed) is None


def test_cached_result_of_another_shape_is_not_used(tmp_path):
    job = pool.Job("a", "* deck\n", (pool.Output("out", 2, 1),), cache=True)
    cache = pool.Cache(tmp_path)
    cache.store(job, {"out": np.ones((3, 1))})
    assert cache.load(job) is None


def test_damaged_cache_is_not_used(tmp_path):
    job = pool.Job("a", "* deck\n", (pool.Output("out", 2, 1),), cache=True)
    cache = pool.Cache(tmp_path)
    cache.store(job, {"out": np.ones((2, 1))})
    (tmp_path / "cache" / deck.key(job.text) / "arrays.npz").write_bytes(b"garbage")
    assert cache.load(job) is None


def test_template_needs_every_value():
    with pytest.raises(KeyError, match="flavour"):
        deck.render("device.sp", temp="27")
