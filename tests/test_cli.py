import pytest

from kicard import cli, flow, measure, sweep


def raises_measure_error(*args, **kwargs):
    raise measure.MeasureError("output conductance at 1.8 V is not positive (-1e-06 S)")


def test_sweep_line_with_negative_temperatures_parses(tmp_path, monkeypatch):
    seen = {}

    def run(plan, workers, build):
        seen["plan"] = plan
        return {}

    monkeypatch.setattr(sweep, "run", run)
    monkeypatch.setattr(sweep, "report", lambda plan, build, summary: "")
    line = ["sweep", "--device", "nfet_01v8_lvt", "--lw", "0.15x1,0.5x1,3x3", "--temps", "-40,27,125"]
    assert cli.main(line + ["--build", str(tmp_path)]) == 0
    assert seen["plan"].temps == [-40.0, 27.0, 125.0]
    assert {(0.15, 1.0), (0.5, 1.0), (3.0, 3.0)} <= set(seen["plan"].geometries)


def test_garbled_temperatures_are_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["sweep", "--device", "nfet_01v8", "--temps", "-40,hot"])
    assert stop.value.code == 2
    assert "not a list of temperatures" in capsys.readouterr().err


@pytest.mark.parametrize("command, target", [
    (["sweep", "--device", "nfet_01v8"], (sweep, "run")),
    (["fit", "--device", "nfet_01v8", "--stages", "vth"], (flow, "run_fit")),
    (["marks", "--device", "nfet_01v8", "--card", "cards/nfet_01v8.spice"], (flow, "run_marks")),
])
def test_measure_error_exits_2(command, target, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(*target, raises_measure_error)
    monkeypatch.setattr(cli, "_swept", lambda *args: None)
    assert cli.main(command + ["--build", str(tmp_path)]) == 2
    assert "not positive" in capsys.readouterr().err


def test_unexpected_error_exits_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "run", lambda *args: {}["decks"])
    assert cli.main(["sweep", "--device", "nfet_01v8", "--build", str(tmp_path)]) == 2
    assert "KeyError" in capsys.readouterr().err
