import re
import subprocess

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


CELL_FLAVOURS = ("nfet_01v8", "pfet_01v8_hvt")

SMALL_LIBRARY = """\
.lib tt
.include fet.spice
.endl tt
"""

SMALL_FET = """\
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
+
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8 d g s b nsmall_model l = {l} w = {w} nf = {nf}
.model nsmall_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6
+ wmax = 1.01E-3 version = 4.5
.model nsmall_model.2 nmos
+ level = 54 lmin = 2E-6 lmax = 3E-6 wmin = 1E-6
+ wmax = 1.01E-3 version = 4.5
.ends sky130_fd_pr__nfet_01v8
"""


def small_library(folder, fet=SMALL_FET):
    (folder / "fet.spice").write_text(fet)
    library = folder / "small.lib.spice"
    library.write_text(SMALL_LIBRARY)
    return library


def test_cell_sizes_have_kit_models():
    for name in CELL_FLAVOURS:
        for l_um, w_um in kit.cell_geometries(name):
            assert kit.has_model(name, l_um, w_um), (name, l_um, w_um)
        assert kit.has_model(name, 10, 10)


def test_kit_bins_cover_the_same_range_for_both_flavours():
    for name in CELL_FLAVOURS:
        bins = kit.model_bins(name)
        assert len(bins) == 48
        assert min(b[0] for b in bins) == 0.15
        assert max(b[1] for b in bins) == 20.2
        assert min(b[2] for b in bins) == 0.42
        assert max(b[3] for b in bins) == 1010.0


def test_sizes_outside_the_kit_bins_have_no_model():
    for name in CELL_FLAVOURS:
        assert not kit.has_model(name, 0.14, 1.0)
        assert not kit.has_model(name, 1.0, 0.41)
        assert not kit.has_model(name, 20.3, 5.0)
        assert not kit.has_model(name, 1.0, 1020.0)


def test_kit_bin_edges_are_closed_within_a_nanometre():
    for name in CELL_FLAVOURS:
        assert kit.has_model(name, 0.15, 0.42)
        assert kit.has_model(name, 20.2, 1010.0)
        assert kit.has_model(name, 20.2005, 5.0)
        assert not kit.has_model(name, 20.202, 5.0)
        assert not kit.has_model(name, 0.148, 5.0)


def test_small_library_bins_are_read_in_um(tmp_path):
    library = small_library(tmp_path)
    assert kit.model_bins("nfet_01v8", library) == ((1.0, 2.0, 1.0, 1010.0), (2.0, 3.0, 1.0, 1010.0))


EDGE_SIZES = {2.0: True, 3.0: True, 3.0005: True, 3.002: False, 0.9995: True, 0.998: False}


def test_small_library_edges(tmp_path):
    library = small_library(tmp_path)
    for l_um, expected in EDGE_SIZES.items():
        assert kit.has_model("nfet_01v8", l_um, 2.0, library) is expected, l_um


@pytest.mark.slow
def test_ngspice_picks_a_bin_where_kicard_says(tmp_path):
    library = small_library(tmp_path)
    for l_um, expected in EDGE_SIZES.items():
        deck = tmp_path / "probe.sp"
        deck.write_text(f"""bin probe
.option scale=1.0u
.lib {library} tt
x1 d g 0 0 sky130_fd_pr__nfet_01v8 l={l_um} w=2
vd d 0 0.1
vg g 0 0.9
.op
.end
""")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
        found = done.returncode == 0 and "could not find a valid modelname" not in done.stdout + done.stderr
        assert found is expected, l_um


def test_garbled_bin_fails(tmp_path):
    library = small_library(tmp_path, SMALL_FET.replace("lmax = 3E-6", "lmax = {lmax_top}"))
    with pytest.raises(kit.KitError, match="nfet_01v8") as failure:
        kit.model_bins("nfet_01v8", library)
    assert "fet.spice" in str(failure.value) and "lmax" in str(failure.value)


def test_missing_bound_fails(tmp_path):
    library = small_library(tmp_path, SMALL_FET.replace("lmin = 2E-6 ", ""))
    with pytest.raises(kit.KitError, match="nsmall_model.2 .*nfet_01v8 .*fet.spice has no lmin"):
        kit.has_model("nfet_01v8", 1.0, 1.0, library)


def test_missing_subckt_fails(tmp_path):
    library = small_library(tmp_path, SMALL_FET.replace("sky130_fd_pr__nfet_01v8 d g s b mult", "nokit d g s b mult"))
    with pytest.raises(kit.KitError, match="nfet_01v8 .*small.lib.spice"):
        kit.model_bins("nfet_01v8", library)


def test_missing_model_line_fails(tmp_path):
    fet = "\n".join(line for line in SMALL_FET.splitlines() if not line.startswith("M"))
    library = small_library(tmp_path, fet)
    with pytest.raises(kit.KitError, match="nfet_01v8 .*fet.spice has no model line"):
        kit.model_bins("nfet_01v8", library)


def test_missing_bins_fail(tmp_path):
    library = small_library(tmp_path, SMALL_FET.replace("nsmall_model l =", "nokit l ="))
    with pytest.raises(kit.KitError, match="nfet_01v8 has no bins of model nokit in .*fet.spice"):
        kit.model_bins("nfet_01v8", library)


def test_unknown_flavour_has_no_bins(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_bins("nokit")
    with pytest.raises(kit.KitError, match="missing"):
        kit.has_model("nfet_01v8", 1.0, 1.0, tmp_path / "nokit.lib.spice")


def test_model_part_ends_with_the_fet_models_and_keeps_the_parameters():
    lines = kit.model_include().splitlines()
    assert lines[0].startswith("* section tt of ") and lines[0].endswith(" up to its FET models")
    assert ".param corner_factor=1" in lines
    assert lines[-1].endswith("/continuous/models_fet.spice")
    assert not any("models_bjt" in line or "corners/" in line for line in lines)
    hashed = [line.split()[-1] for line in kit.model_hash_lines().splitlines()]
    assert hashed[0].endswith("combined/sky130.lib.spice") and hashed[-1].endswith("continuous/models_fet.spice")


def fake_library(tmp_path, body):
    path = tmp_path / "fake.lib.spice"
    path.write_text(f"* fake\n.lib tt\n{body}\n.endl tt\n")
    return path


def test_section_without_fet_models_or_with_a_strange_line_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="includes no models_fet.spice"):
        kit._model_part(fake_library(tmp_path, ".param a=1\n.include models_bjt.spice"), "tt")
    with pytest.raises(kit.KitError, match="holds '.option scale=1u'"):
        kit._model_part(fake_library(tmp_path, ".option scale=1u\n.include models_fet.spice"), "tt")
    with pytest.raises(kit.KitError, match="holds '.param late=1'"):
        kit._model_part(fake_library(tmp_path, ".include a.spice\n.param late=1\n.include models_fet.spice"), "tt")
    with pytest.raises(kit.KitError, match="section 'ff' is missing"):
        kit._model_part(fake_library(tmp_path, ".include models_fet.spice"), "ff")


def test_model_part_stops_after_the_fet_models(tmp_path):
    body = ".param a=1\n.include models_global.spice\n.include models_fet.spice\n.include models_bjt.spice"
    kept, files = kit._model_part(fake_library(tmp_path, body), "tt")
    assert kept[0] == ".param a=1" and [f.name for f in files] == ["models_global.spice", "models_fet.spice"]


@pytest.mark.slow
def test_model_part_gives_the_currents_of_the_whole_section(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=15\n")
    devices = [(f, l_um, w_um) for f in kit.FLAVOURS.values() for l_um, w_um in ((0.15, 0.42), (0.5, 3.0), (8.0, 7.0))]
    lines = [".option scale=1.0u", "vg g 0 1.1", "vb b 0 -0.6", "vgp gp 0 -1.1", "vbp bp 0 0.6"]
    for index, (f, l_um, w_um) in enumerate(devices):
        gate, body, drain = ("g", "b", 0.9) if f.polarity == "nmos" else ("gp", "bp", -0.9)
        lines += [f"vd{index} d{index} 0 {drain}", f"x{index} d{index} {gate} 0 {body} {f.device} l={l_um} w={w_um}"]
    sensors = " ".join(f"i(vd{index})" for index in range(len(devices)))
    body = "\n".join(lines) + f"\n.control\nop\nprint {sensors}\n.endc\n.end\n"
    printed = {}
    for name, models in (("whole", kit.section_include()), ("part", kit.model_include())):
        (tmp_path / f"{name}.sp").write_text(f"* {name}\n{models}\n{body}")
        out = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
        printed[name] = [line for line in out.splitlines() if line.startswith("i(vd")]
    assert len(printed["whole"]) == len(devices)
    assert printed["part"] == printed["whole"]


def test_rest_of_the_section_defines_nothing_that_the_flavours_read():
    library = kit.model_library().resolve()
    part = kit._model_files(library, "tt")
    rest = [path for path in kit._section_files(library, "tt") if path not in part]
    assert rest, "the section holds nothing past its FET models"
    subckts, _ = kit._library_blocks(library, "tt", library.stat().st_mtime_ns)
    read, own = set(), set()
    for flavour in kit.FLAVOURS.values():
        path, body = subckts[flavour.device.lower()]
        assert path in part
        for line in body:
            read |= set(re.findall(r"[a-z_][a-z0-9_.]*", line.lower()))
            if line.lower().startswith(".param"):
                own |= set(re.findall(r"([a-z_][a-z0-9_]*)\s*=", line.lower()))
    # a subcircuit's own parameters, such as l and w, shadow any global of that name
    read -= own
    # the part's own top-level parameters, which the flavours read, and what they read in turn
    for path in part:
        inside = False
        for line in kit.logical_lines(path.read_text(errors="replace")):
            words = line.lower().split()
            inside = (inside or words[0] == ".subckt") and words[0] != ".ends"
            if words[0] == ".param" and not inside:
                read |= set(re.findall(r"[a-z_][a-z0-9_.]*", line.lower()))
    defined = set()
    for path in rest:
        inside = False
        for line in kit.logical_lines(path.read_text(errors="replace")):
            words = line.lower().split()
            if words[0] == ".subckt":
                inside = True
                defined.add(words[1])
            elif words[0] == ".ends":
                inside = False
            elif words[0] == ".model":
                defined.add(words[1])
            elif words[0] == ".param" and not inside:
                defined |= set(re.findall(r"([a-z_][a-z0-9_]*)\s*=", line.lower()))
    assert sorted(defined & read) == []


COUNTED_FET = SMALL_FET.replace("+ wmax = 1.01E-3 version = 4.5\n.model nsmall_model.2",
                                 "+ wmax = 1.01E-3 version = 4.5 vth0 = 0.4 k1=0.5\n+ u0 = 0.03\n.model nsmall_model.2")


def test_bins_of_the_geometries_with_their_parameter_counts(tmp_path):
    library = small_library(tmp_path, COUNTED_FET)
    found = kit.bin_parameters("nfet_01v8", [(1.5, 2.0), (1.2, 5.0), (2.5, 2.0)], library)
    assert found == {"nsmall_model.1": 3, "nsmall_model.2": 0}
    with pytest.raises(kit.KitError, match="no bin of nfet_01v8 holds L = 4, W = 2 um"):
        kit.bin_parameters("nfet_01v8", [(4.0, 2.0)], library)


def test_the_kit_shares_one_bin_between_two_nfet_cell_widths():
    found = kit.bin_parameters("nfet_01v8", kit.cell_geometries("nfet_01v8"))
    assert len(found) == 2 and all(count > 200 for count in found.values())
