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


def test_nothing_to_merge_is_said(tmp_path):
    said = []
    assert publish.merge_libraries(tmp_path, said.append) == []
    assert len(said) == 8
