import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kicard import kit, liberty, tables

CASES = Path(__file__).resolve().parent / "cases"


def test_header_reads_thresholds_units_and_derate():
    header = liberty.read_header(CASES / "header_typ.lib")
    assert header.pct("input_threshold_pct_rise") == 50.0
    assert header.pct("slew_lower_threshold_pct_rise") == 20.0
    assert header.pct("slew_upper_threshold_pct_fall") == 80.0
    assert header.slew_derate == 1.0
    assert header.time_scale == 1e-9
    assert header.cap_scale == 1e-12
    assert header.max_transition_s == pytest.approx(1.5e-9)
    assert header.ramp(0.6e-9, "rise") == pytest.approx(1.0e-9)


def test_skewed_header_sets_each_edge_apart():
    header = liberty.read_header(CASES / "header_skewed.lib")
    assert header.ramp(1e-9, "rise") == pytest.approx(1e-9 * 0.8 / 0.6)
    assert header.ramp(1e-9, "fall") == pytest.approx(1e-9 * 0.8 / 0.5)


@pytest.mark.parametrize("line, replacement", [
    ("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : twenty;"),
    ("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 20.0 30.0;"),
    ("slew_lower_threshold_pct_rise : 20.0;", ""),
    ("output_threshold_pct_fall : 50.0;", "output_threshold_pct_fall : 150.0;"),
    ("slew_derate_from_library : 1.0;", ""),
    ('time_unit : "1ns";', 'time_unit : "1fortnight";'),
    ("default_max_transition : 1.5;", ""),
])
def test_header_with_a_garbled_or_missing_line_fails(tmp_path, line, replacement):
    text = (CASES / "header_typ.lib").read_text()
    assert line in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(line, replacement, 1))
    with pytest.raises(liberty.HeaderError):
        liberty.read_header(path)


def test_header_read_twice_fails(tmp_path):
    text = (CASES / "header_typ.lib").read_text()
    path = tmp_path / "header.lib"
    path.write_text(text.replace("  delay_model", "  input_threshold_pct_rise : 40.0;\n  delay_model"))
    with pytest.raises(liberty.HeaderError, match="2 times"):
        liberty.read_header(path)


def test_shipped_header_of_each_corner_reads():
    for corner in kit.CORNERS.values():
        header = liberty.corner_header(corner)
        assert header.pct("output_threshold_pct_rise") == 50.0
        assert header.default_max_transition > 0


def view(name, delay_ps):
    slews = np.array([0.01, 0.1, 1.5]) * 1e-9
    loads = np.array([0.5, 20.0, 400.0]) * 1e-15
    values = np.outer(1 + slews * 1e9, 1 + loads * 1e14) * delay_ps * 1e-12
    table = tables.Table(slews, loads, values)
    group = liberty.TimingGroup("A", "negative_unate", {k: table for k in liberty.TABLE_NAMES})
    return liberty.CellView(name, 3.75, [liberty.InputPin("A", 2.1e-15, 2.3e-15)],
                            [liberty.OutputPin("Y", "(!A)", 400e-15, [group])])


def write(path, name, corner="typ25", cells=None):
    c = kit.corner(corner)
    header = liberty.read_header(CASES / "header_typ.lib")
    return liberty.write_library(path, liberty.library_name("kitref", c), c, header,
                                 cells or [view(name, 10.0)])


def test_written_library_states_units_conditions_and_picofarads(tmp_path):
    text = write(tmp_path / "a.lib", "cell_a").read_text()
    assert 'library ("kitref_sc_hd__typ25")' in text
    assert 'capacitive_load_unit (1, "pf");' in text
    assert "temperature : 25;" in text and "voltage : 1.8;" in text
    assert "rise_capacitance : 0.0021;" in text
    assert "max_capacitance : 0.4;" in text
    assert 'index_2 ("0.0005, 0.02, 0.4");' in text


def test_merge_joins_cells_and_shares_templates(tmp_path):
    a = write(tmp_path / "a.lib", "cell_a")
    b = write(tmp_path / "b.lib", "cell_b")
    merged = liberty.merge([str(b), str(a)])
    name, statements = liberty.parse_library(merged)
    assert name == "kitref_sc_hd__typ25"
    cells = [s.argument for s in statements if s.kind == "cell"]
    assert cells == ["cell_a", "cell_b"]
    assert sum(1 for s in statements if s.kind == "lu_table_template") == 1


def test_merge_refuses_a_repeated_cell(tmp_path):
    a = write(tmp_path / "a.lib", "cell_a")
    b = write(tmp_path / "b.lib", "cell_a")
    with pytest.raises(liberty.LibertyError, match="cell_a"):
        liberty.merge([str(a), str(b)])


def test_merge_refuses_another_corner(tmp_path):
    a = write(tmp_path / "a.lib", "cell_a")
    b = write(tmp_path / "b.lib", "cell_b", corner="hot100")
    with pytest.raises(liberty.LibertyError):
        liberty.merge([str(a), str(b)])


def test_merge_command_writes_the_library(tmp_path):
    a = write(tmp_path / "a.lib", "cell_a")
    b = write(tmp_path / "b.lib", "cell_b")
    out = tmp_path / "lib" / "kitref_sc_hd__typ25.lib"
    assert liberty.main(["merge", str(out), str(a), str(b)]) == 0
    assert 'cell ("cell_b")' in out.read_text()
    assert liberty.main(["merge", str(out), str(a), str(a)]) == 1


def test_opensta_and_yosys_read_a_merged_library(tmp_path):
    a = write(tmp_path / "a.lib", "cell_a")
    b = write(tmp_path / "b.lib", "cell_b")
    out = liberty.write_merged(tmp_path / "merged.lib", [a, b])
    assert shutil.which("sta"), "OpenSTA (sta) is not on the path"
    assert shutil.which("yosys"), "yosys is not on the path"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "cells 2" in log, log
    assert "warning" not in log.lower() and "error" not in log.lower(), log
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {out}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr


def write_with_limit(path, name, limit):
    text = (CASES / "header_typ.lib").read_text()
    assert "default_max_transition : 1.5;" in text
    header_path = path.with_suffix(".header")
    header_path.write_text(text.replace("default_max_transition : 1.5;", f"default_max_transition : {limit};"))
    c = kit.corner("typ25")
    return liberty.write_library(path, liberty.library_name("kitref", c), c, liberty.read_header(header_path),
                                 [view(name, 10.0)])


def header_statements(path):
    _, statements = liberty.parse_library(path.read_text())
    return [s.text for s in statements if s.kind not in ("cell", "lu_table_template")]


@pytest.mark.parametrize("order", ["typical first", "slow limit first"])
def test_merge_refuses_headers_apart_only_in_default_max_transition(tmp_path, order):
    a = write_with_limit(tmp_path / "a.lib", "cell_a", 1.5)
    b = write_with_limit(tmp_path / "b.lib", "cell_b", 3.0)
    first, second = header_statements(a), header_statements(b)
    assert len(first) == len(second)
    assert [(x, y) for x, y in zip(first, second) if x != y] == [
        ("default_max_transition : 1.5;", "default_max_transition : 3;")]
    paths = [a, b] if order == "typical first" else [b, a]
    with pytest.raises(liberty.LibertyError, match="default_max_transition"):
        liberty.merge([str(p) for p in paths])
    out = tmp_path / "lib" / "merged.lib"
    with pytest.raises(liberty.LibertyError, match="default_max_transition"):
        liberty.write_merged(out, paths)
    assert not out.exists() and not out.with_suffix(".partial").exists()
    assert liberty.main(["merge", str(out), *map(str, paths)]) == 1


def test_merge_of_headers_alike_in_default_max_transition_passes(tmp_path):
    a = write_with_limit(tmp_path / "a.lib", "cell_a", 3.0)
    b = write_with_limit(tmp_path / "b.lib", "cell_b", 3.0)
    assert "default_max_transition : 3;" in liberty.merge([str(a), str(b)])


def test_merge_refuses_a_header_that_the_first_library_lacks(tmp_path):
    bare = tmp_path / "bare.lib"
    bare.write_text('library ("kitref_sc_hd__typ25") {\n  cell ("cell_a") {\n    area : 1;\n  }\n}\n')
    full = write(tmp_path / "full.lib", "cell_b")
    with pytest.raises(liberty.LibertyError, match="header differs"):
        liberty.merge([str(bare), str(full)])
    with pytest.raises(liberty.LibertyError, match="header differs"):
        liberty.merge([str(full), str(bare)])


@pytest.mark.parametrize("text, message", [
    ('cell ("cell_a") { area : 1; }\n', "does not begin with a library group"),
    ('library ("kitref_sc_hd__typ25") {\n  cell ("cell_a") {\n    area : 1;\n  }\n', "not closed"),
    ('library ("kitref_sc_hd__typ25") {\n  time_unit : "1ns;\n}\n', "quoted string"),
    ('library ("kitref_sc_hd__typ25") {\n  time_unit : "1ns";\n}\ncell ("x") { }\n', "text follows"),
    ('library ("kitref_sc_hd__typ25") {\n  time_unit : "1ns"\n}\n', "no statement"),
])
def test_merge_refuses_a_garbled_library(tmp_path, text, message):
    good = write(tmp_path / "good.lib", "cell_a")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.merge([str(good), str(garbled)])


def test_merge_of_a_missing_library_fails(tmp_path):
    good = write(tmp_path / "good.lib", "cell_a")
    out = tmp_path / "merged.lib"
    with pytest.raises(OSError):
        liberty.write_merged(out, [good, tmp_path / "absent.lib"])
    assert liberty.main(["merge", str(out), str(good), str(tmp_path / "absent.lib")]) == 1
    assert not out.exists()
    with pytest.raises(liberty.LibertyError, match="at least one"):
        liberty.merge([])
