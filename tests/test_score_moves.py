import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "score_moves.py"
spec = importlib.util.spec_from_file_location("score_moves", SCRIPT)
score_moves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(score_moves)


def report(tmp_path, name, worst_by_point):
    entries = {}
    for (set_name, l_um, w_um), worst in worst_by_point.items():
        marks = {"27": {"Id error": {"worst": worst, "points": 10}}, "-40": {"Id error": {"worst": 0.0, "points": 0}}}
        entries.setdefault(set_name, []).append({"l_um": l_um, "w_um": w_um, "marks": marks})
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"score": entries}))
    return path


POINTS = [("L array", 0.18, 5.0), ("W array", 0.15, 3.0), ("between", 0.15, 0.6)]


def test_a_point_past_ten_points_either_way_is_named(tmp_path, capsys):
    before = report(tmp_path, "before", dict(zip(POINTS, (0.40, -0.20, 0.30))))
    after = report(tmp_path, "after", dict(zip(POINTS, (0.299, -0.301, -0.39))))
    score_moves.main(before, after)
    lines = capsys.readouterr().out.splitlines()[2:]
    assert lines == ["| L array | 0.18 | 5 | +40.00% | +29.90% | -10.10 |",
                     "| W array | 0.15 | 3 | -20.00% | -30.10% | +10.10 |"]


def test_missing_score_or_other_geometries_fail(tmp_path):
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"score": None}))
    full = report(tmp_path, "full", dict(zip(POINTS, (0.1, 0.1, 0.1))))
    with pytest.raises(SystemExit, match="no scaling score"):
        score_moves.main(empty, full)
    fewer = report(tmp_path, "fewer", dict(zip(POINTS[:2], (0.1, 0.1))))
    with pytest.raises(SystemExit, match="other geometries"):
        score_moves.main(full, fewer)
