import math

from rebar_measure.errors import MeasureError
from rebar_measure.post import run


def test_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run("test", lambda folder: {"gain_db": 26.05, "f3db_mhz": 3.5}) == 0
    assert capsys.readouterr().out == "gain_db = 26.05\nf3db_mhz = 3.5\n"


def test_a_figure_that_is_not_finite_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run("test", lambda folder: {"gain_db": 26.05, "f3db_mhz": math.nan}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "f3db_mhz" in captured.err


def test_a_measure_error_prints_nothing(tmp_path, monkeypatch, capsys):
    def fail(folder):
        raise MeasureError("no data")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run("test", fail) == 1
    assert capsys.readouterr().out == ""
