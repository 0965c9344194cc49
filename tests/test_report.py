import numpy as np
import pytest

from kicard import report, validate

TOXE = 4.148e-9


def written(tmp_path, kit_text, card_text):
    path = tmp_path / "fit.md"
    path.write_text(f"# fit\n\n{kit_text}\n\n{card_text}\n")
    return path


def test_hand_calculation_of_the_10x10_device():
    assert report.hand_cgg(TOXE) == pytest.approx(832.5e-15, rel=1e-3)


def test_kit_oxide_is_read_from_the_kit():
    assert report.kit_toxe() == pytest.approx(TOXE)


def test_written_cgg_reads_back_within_the_ratio(tmp_path):
    path = written(tmp_path, report.cgg_line("kit", 787.7e-15), report.cgg_line("card", 790.2e-15))
    ratios = report.check_cgg(path, TOXE)
    assert ratios["kit"] == pytest.approx(0.946, abs=1e-3)


@pytest.mark.parametrize("farads", [832.5e-15 * 0.849, 832.5e-15 * 1.001, 2 * 787.7e-15, 787.7e-15 / 2])
def test_cgg_just_past_the_ratio_or_off_by_two_fails(tmp_path, farads):
    path = written(tmp_path, report.cgg_line("kit", 787.7e-15), report.cgg_line("card", farads))
    with pytest.raises(report.ReadbackError, match="card"):
        report.check_cgg(path, TOXE)


def test_value_in_pf_while_in_ff_fails(tmp_path):
    line = report.cgg_line("card", 787.7e-15).replace("fF", "pF")
    path = written(tmp_path, report.cgg_line("kit", 787.7e-15), line)
    with pytest.raises(report.ReadbackError, match="card"):
        report.check_cgg(path, TOXE)


def test_missing_or_garbled_cgg_fails(tmp_path):
    with pytest.raises(report.ReadbackError, match="missing"):
        report.check_cgg(tmp_path / "none.md", TOXE)
    with pytest.raises(report.ReadbackError, match="states no Cgg"):
        report.check_cgg(written(tmp_path, "Cgg of the kit is large", ""), TOXE)
    line = report.cgg_line("card", 787.7e-15).replace("fF", "ohm")
    with pytest.raises(report.ReadbackError, match="no capacitance unit"):
        report.check_cgg(written(tmp_path, report.cgg_line("kit", 787.7e-15), line), TOXE)


@pytest.mark.parametrize("who", ["kit", "card"])
def test_report_without_one_cgg_line_fails(tmp_path, who):
    other = "card" if who == "kit" else "kit"
    path = written(tmp_path, report.cgg_line(other, 787.7e-15), "")
    with pytest.raises(report.ReadbackError, match=f"states no Cgg of the {who}"):
        report.check_cgg(path, TOXE)


def geometry_marks(decades, cggs):
    by_temp = {}
    for temp, decade, cgg in zip((-40.0, 125.0), decades, cggs):
        marks = validate.Marks()
        marks.id.worst, marks.id.points = 0.01 * (temp > 0), 10
        marks.decade.worst, marks.decade.points = decade or 0.0, 10 if decade is not None else 0
        marks.cgg.worst, marks.cgg.points = cgg, 10
        marks.cgd.worst, marks.cgd.points = -cgg, 10
        by_temp[temp] = marks
    return {(0.15, 0.42): by_temp}


@pytest.mark.parametrize("decades,cggs", [((0.02, -0.07), (0.03, -0.01)), ((-0.07, 0.02), (-0.01, 0.03))])
def test_geometry_table_takes_the_greatest_error_over_temperatures(decades, cggs):
    row = report.geometry_section(geometry_marks(decades, cggs))[-1]
    assert row == "| 0.15 | 0.42 | +0.00% | +1.00% | -0.070 decade | +3.00% | -3.00% |"


def test_geometry_with_no_subthreshold_point_says_so():
    row = report.geometry_section(geometry_marks((None, None), (0.0, 0.0)))[-1]
    assert "| no points |" in row


def one_geometry(id_worst, where):
    marks = validate.Marks()
    marks.id.worst, marks.id.points, marks.id.where = id_worst, 10, where
    marks.cgg.worst, marks.cgg.points = 0.01, 10
    marks.cgd.worst, marks.cgd.points = -0.02, 10
    return {27.0: marks}


@pytest.mark.parametrize("first,second", [(0.12, -0.3), (-0.3, 0.12)])
def test_score_takes_the_worst_geometry_of_each_set_in_both_orders(first, second):
    score = {"L array": {(0.15, 5.0): one_geometry(first, "at a"), (0.5, 5.0): one_geometry(second, "at b")}}
    row = [line for line in report.score_section(score) if line.startswith("| L array")][0]
    where = "at a" if abs(first) > abs(second) else "at b"
    assert row == f"| L array | 2 | -30.00% | {where} | no points | +1.00% | -2.00% |"


def test_score_set_with_no_point_says_so():
    empty = {27.0: validate.Marks()}
    row = [line for line in report.score_section({"between": {(0.15, 0.47): empty}}) if line.startswith("| between")][0]
    assert row == "| between | 1 | no points | no point above threshold | no points | no points | no points |"


def test_geometry_table_gives_the_threshold_and_drive_columns():
    cause = validate.Cause(0.0071, "|Vds| = 0.05 V, |Vbs| = 0.6 V", -0.0625, 27.0)
    lines = report.geometry_section(geometry_marks((0.02, -0.07), (0.03, -0.01)), {(0.15, 0.42): cause})
    assert lines[4].endswith("| Cgg | Cgd | threshold at 27 C | Id at full drive, 27 C |")
    assert lines[-1].endswith("| +7.1 mV at |Vds| = 0.05 V, |Vbs| = 0.6 V | -6.25% |")


def mid_found(changes):
    temps = (-40.0, 0.0, 27.0, 100.0, 125.0)
    kits = {t: {"mid_id_a": np.array([[[12.9586e-6, 20.9145e-6]]])} for t in temps}
    cards = {t: {"mid_id_a": kits[t]["mid_id_a"] * np.array([1.0, changes.get(t, 1.0)])} for t in temps}
    return validate.mid_supply(kits, cards, [(0.15, 0.42), (0.15, 0.65)], temps)


def test_mid_supply_table_gives_the_kit_in_microamps_and_the_card_error():
    lines = report.mid_supply_section(mid_found({0.0: 1.03}), 27.0)
    assert lines[0] == "## Mid-supply current"
    assert lines[4] == ("| L (um) | W (um) | kit at 27 C (uA) | card at -40 C | card at 0 C | card at 27 C | "
                        "card at 100 C | card at 125 C |")
    assert lines[6] == "| 0.15 | 0.42 | 12.959 | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% |"
    assert lines[7] == "| 0.15 | 0.65 | 20.915 | +0.00% | +3.00% | +0.00% | +0.00% | +0.00% |"
    assert lines[-1] == "The worst card error is +3.00% at L = 0.15, W = 0.65 um, 0 C."


def test_mid_supply_table_without_the_room_column_fails():
    with pytest.raises(ValueError, match="no 25 C column"):
        report.mid_supply_section(mid_found({}), 25.0)
