import pytest

from kicard import report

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
