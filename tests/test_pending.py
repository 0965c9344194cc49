import json

import pytest

from kicard import pending


def listing(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def summaries(build, flavour, fit_met, marks_met=None):
    folder = build / "reports" / flavour
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.json").write_text(json.dumps({"marks_met": fit_met}))
    if marks_met is not None:
        (folder / "marks.json").write_text(json.dumps({"marks_met": marks_met}))


def test_rows_are_read_with_their_reasons(tmp_path):
    rows = pending.read(listing(tmp_path, "# list\n\ncard:nfet_01v8  misses by 7%\nscope:cell:fa_1  not built yet\n"))
    assert rows == [("card:nfet_01v8", "misses by 7%"), ("scope:cell:fa_1", "not built yet")]


def test_row_without_reason_or_with_a_garbled_key_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="gives no reason"):
        pending.read(listing(tmp_path, "card:nfet_01v8\n"))
    with pytest.raises(pending.PendingError, match="not a key"):
        pending.read(listing(tmp_path, "nfet_01v8 misses\n"))
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "none")


@pytest.mark.parametrize("key", ["kicard_ci:reference", "kicard_ci:arcs:inv_8", "scope:gate:pass_marks",
                                 "scope:gate:kit_median"])
def test_an_accuracy_gate_on_the_list_fails(tmp_path, key):
    rows = [(key, "held open"), ("card:nfet_01v8", "x"), ("card:pfet_01v8_hvt", "x")]
    assert any("accuracy gate" in p for p in pending.problems(rows, tmp_path))


def test_missing_card_needs_its_row(tmp_path):
    found = pending.problems([("card:nfet_01v8", "misses")], tmp_path)
    assert found == ["card:pfet_01v8_hvt: no card is published and no row says why"]


def test_published_card_must_leave_the_list_and_meet_its_marks(tmp_path):
    cards = tmp_path / "cards"
    cards.mkdir()
    (cards / "nfet_01v8.spice").write_text("* card\n")
    rows = [("card:nfet_01v8", "misses"), ("card:pfet_01v8_hvt", "misses")]
    assert "card:nfet_01v8: the card is published, so its row must go" in pending.problems(rows, cards)
    build = tmp_path / "build"
    summaries(build, "nfet_01v8", fit_met=True, marks_met=False)
    summaries(build, "pfet_01v8_hvt", fit_met=False)
    found = pending.problems(rows[1:], cards, build=build)
    assert found == ["card:nfet_01v8: the committed card misses its pass marks or was not judged"]
    summaries(build, "nfet_01v8", fit_met=False, marks_met=True)
    found = pending.problems(rows[1:], cards, build=build)
    assert found == ["card:nfet_01v8: the refit card misses the pass marks that the committed one meets"]
    summaries(build, "nfet_01v8", fit_met=True, marks_met=True)
    assert pending.problems(rows[1:], cards, build=build) == []


def test_refit_that_wrote_nothing_fails(tmp_path):
    rows = [("card:nfet_01v8", "misses"), ("card:pfet_01v8_hvt", "misses")]
    found = pending.problems(rows, tmp_path, build=tmp_path / "build")
    assert "nfet_01v8: the refit wrote no summary" in found[0]


def test_card_library_is_empty_while_a_needed_card_is_missing(tmp_path):
    assert pending.library_empty(["inv_8"], tmp_path)
    (tmp_path / "nfet_01v8.spice").write_text("* card\n")
    assert pending.library_empty(["inv_8"], tmp_path)
    (tmp_path / "pfet_01v8_hvt.spice").write_text("* card\n")
    assert not pending.library_empty(["inv_8"], tmp_path)
