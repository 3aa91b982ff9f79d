import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def post(folder, *arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "rebar_measure.thd_post", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(text):
    lines = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in lines}


def test_prints_figures(run_deck):
    result = post(run_deck("thd_diff.cir"))

    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["thd_db", "hd2_db", "hd3_db", "out_vpp"]
    assert printed["thd_db"] == pytest.approx(-39.586, abs=0.1)
    assert printed["hd2_db"] == pytest.approx(-40.0, abs=0.1)
    assert printed["hd3_db"] == pytest.approx(-50.0, abs=0.1)
    assert printed["out_vpp"] == pytest.approx(0.4, rel=1e-3)


def test_options(run_deck):
    result = post(run_deck("thd_diff.cir"), "--fundamental", "10e3", "--periods", "2")

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hd2_db"] == pytest.approx(-40.0, abs=0.1)


def test_no_signoff_dir():
    result = post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_missing_raw(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0
    assert "thd.raw" in result.stderr


def test_bad_raw(tmp_path):
    (tmp_path / "thd.raw").write_text("not a raw file\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_wrong_traces(run_deck):
    folder = run_deck("rc_sine.cir")
    (folder / "rc_tran.raw").rename(folder / "thd.raw")
    result = post(folder)
    assert result.returncode != 0
    assert "v(outp)" in result.stderr
