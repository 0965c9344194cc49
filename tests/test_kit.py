import pytest

from kicard import kit


def test_unknown_flavour_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.flavour("nokit")


def test_unknown_cell_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.read_cell("nokit")


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="missing"):
        kit.model_library()


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sky130.lib.spice is missing"):
        kit.model_library()


def test_geometries_come_from_the_netlists():
    inv = kit.read_cell("inv_8")
    assert {(d.l_um, d.w_um) for d in inv.devices if d.model == "sky130_fd_pr__nfet_01v8"} == {(0.15, 0.65)}
    assert {(d.l_um, d.w_um) for d in inv.devices if d.model == "sky130_fd_pr__pfet_01v8_hvt"} == {(0.15, 1.0)}
    assert kit.cell_flavours() == ["nfet_01v8", "pfet_01v8_hvt"]
    assert (0.15, 0.42) in kit.cell_geometries("nfet_01v8")


def test_kit_decks_name_every_included_file():
    lines = kit.model_hash_lines().splitlines()
    assert lines[0].endswith("libs.tech/combined/sky130.lib.spice")
    assert any(line.endswith("continuous/models_fet.spice") for line in lines)
    assert all(len(line.split()[3]) == 64 for line in lines)


def test_spice_numbers():
    assert kit.spice_number("650000u") == pytest.approx(0.65)
    assert kit.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(kit.KitError):
        kit.spice_number("w0.65")
