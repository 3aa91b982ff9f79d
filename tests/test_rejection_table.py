import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("rejection_table", ROOT / "scripts" / "rejection_table.py")
rejection_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rejection_table)


def make_run(tmp_path, skip=None, garble=None):
    run = tmp_path / "run"
    for corner in rejection_table.CORNERS:
        for sample in range(1, rejection_table.SAMPLES + 1):
            for bench, figures in (("cmrr", ["cmrr_1k_db", "cmrr_100k_db"]),
                                   ("psrr", ["psrr_diff_1k_db", "psrr_diff_100k_db", "psrr_outp_1k_db",
                                             "psrr_outp_100k_db", "psrr_outn_1k_db", "psrr_outn_100k_db"])):
                if (bench, corner, sample) == skip:
                    continue
                folder = run / "spec" / bench / f"{corner}_sample_{sample}"
                folder.mkdir(parents=True)
                # sample 7 is the worst differential one, and the single-ended figures average 20
                lines = [f"{name} = {60 if sample == 7 else 90 + sample}" if "out" not in name
                         else f"{name} = {19 if sample % 2 else 21}" for name in figures]
                if (bench, corner, sample) == garble:
                    lines[0] = lines[0].split(" = ")[0] + " = oops"
                (folder / "run.log").write_text("\n".join(lines) + "\n")
    return run


def test_worst_sample_and_mean(tmp_path):
    lines = rejection_table.table(make_run(tmp_path))
    assert len(lines) == 2 + len(rejection_table.CORNERS)
    assert lines[2] == "| tt | 60 | 60 | 60 | 60 | 20.0 | 20.0 | 20.0 | 20.0 |"


def test_missing_sample_fails(tmp_path):
    with pytest.raises(rejection_table.TableError, match="no such file"):
        rejection_table.table(make_run(tmp_path, skip=("psrr", "ff_hot", 30)))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(rejection_table.TableError, match="not a number"):
        rejection_table.table(make_run(tmp_path, garble=("cmrr", "ss_cold", 3)))
