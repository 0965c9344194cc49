import argparse

from kicard import publish


def arguments(tmp_path, **views):
    values = {"liberty": False, "specify": False, "sdf": False, "plots": False, "build": str(tmp_path)}
    values.update(views)
    return argparse.Namespace(**values)


def test_views_not_built_are_refused(tmp_path, capsys):
    assert publish.main(arguments(tmp_path, sdf=True)) == 2
    assert "scope:format:sdf" in capsys.readouterr().err
    assert publish.main(arguments(tmp_path)) == 2


def test_nothing_to_merge_fails_with_the_reason(tmp_path, capsys):
    said = []
    assert publish.merge_libraries(tmp_path, said.append) == []
    assert len(said) == 8
    assert publish.main(arguments(tmp_path, liberty=True)) == 2
    assert "no cell library" in capsys.readouterr().err


def cell_library(build, corner, model_set, cell):
    folder = build / "lib" / corner / model_set
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.lib").write_text(f"library (x) {{ cell ({cell}) {{ }} }}\n")


def test_a_corner_lacking_nand2_1_is_withheld_with_its_row(tmp_path):
    for cell in ("inv_8", "buf_1"):
        cell_library(tmp_path, "typ25", "kicard", cell)
    said = []
    assert publish.merge_libraries(tmp_path, said.append) == []
    withheld = [line for line in said if "withheld" in line]
    assert withheld == ["kicard at typ25: withheld, since the library would lack nand2_1, without which ABC cannot "
                        "map onto it; its row is kicard:liberty:typ25/present"]
    assert not (tmp_path / "lib" / "typ25" / "kicard_sc_hd__typ25.lib").exists()


def test_a_corner_lacking_both_names_both(tmp_path):
    cell_library(tmp_path, "hot125", "kitref", "inv_8")
    said = []
    publish.merge_libraries(tmp_path, said.append)
    assert any("would lack nand2_1 and buf_1" in line and "kitref:liberty:hot125/present" in line for line in said)
