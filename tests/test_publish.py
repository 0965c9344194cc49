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
