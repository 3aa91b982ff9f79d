import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BOLOMETER_LINE = re.compile(r"^R(act|blind)\w*\s", re.IGNORECASE)
DECKS = sorted((ROOT / "bench").glob("*.sp")) + sorted((ROOT / "bench" / "model").glob("*.sp"))


def bolometer_lines(deck):
    return [line for line in deck.read_text().splitlines() if BOLOMETER_LINE.match(line)]


def test_every_bench_bolometer_follows_the_die():
    found = 0
    for deck in DECKS:
        lines = bolometer_lines(deck)
        found += len(lines)
        for line in lines:
            assert "rebar_bolometer" in line.split(), f"{deck.name}: {line}"
        if lines:
            assert re.search(r"^\.include\s+\S*bolometer\.inc\s*$", deck.read_text(), re.MULTILINE), deck.name
    assert found >= 20


def test_op_bench_generator_uses_the_bolometer_model():
    text = (ROOT / "scripts" / "gen_op_bench.py").read_text()
    assert ".include bolometer.inc" in text
    assert "Ract bolo_act 0 10k rebar_bolometer" in text and "Rblind bolo_blind 0 10k rebar_bolometer" in text


def test_bolometer_model_gives_the_specified_resistance(tmp_path):
    # 20 uA into the model bolometer at each end of the range, against 10 kohm exp(-0.02 (T - 27))
    deck = tmp_path / "bolometer.sp"
    deck.write_text(
        "bolometer at three temperatures\n"
        f".include {ROOT / 'bench' / 'bolometer.inc'}\n"
        "I1 0 pin 20u\nR1 pin 0 10k rebar_bolometer\n"
        ".control\nset num_threads=1\n"
        "foreach t -20 27 85\nset temp = $t\nop\nprint v(pin)\nend\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60).stdout
    volts = [float(value) for value in re.findall(r"v\(pin\)\s*=\s*([-+\d.eE]+)", log)]
    assert volts == pytest.approx([0.5120, 0.2000, 0.06270], rel=2e-3)
