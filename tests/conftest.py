import shutil
import subprocess
from pathlib import Path

import pytest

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
