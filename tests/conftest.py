import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_deck(tmp_path):
    """Run one deck from tests/cases in tmp_path and return that folder."""

    def run(name):
        # a missing ngspice must fail the test, never skip it
        assert shutil.which("ngspice"), "ngspice is not on PATH"
        result = subprocess.run(
            ["ngspice", "-b", str(CASES / name)],
            cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run


@pytest.fixture
def run_post():
    """Run a post script as signoff does, from the root with SIGNOFF_DIR set.

    Returns the exit status, stdout, stderr and the printed figures.
    """

    def run(module, folder, *arguments):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        result = subprocess.run(
            [sys.executable, "-m", f"rebar_measure.{module}", *arguments],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        lines = [line.split(" = ") for line in result.stdout.splitlines()]
        return SimpleNamespace(
            returncode=result.returncode, stdout=result.stdout, stderr=result.stderr,
            figures={name: float(value) for name, value in lines})

    return run


@pytest.fixture
def staged(tmp_path):
    """Copy a file into a folder of its own under the name a post script reads."""

    def stage(source, name):
        folder = tmp_path / f"staged_{Path(source).stem}"
        folder.mkdir()
        shutil.copyfile(source, folder / name)
        return folder

    return stage


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The channel model compiled once for the session."""
    # a missing compiler or simulator must fail the test, never skip it
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "rebar.va"), "-o", str(folder / "rebar.osdi")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rebar.osdi"
