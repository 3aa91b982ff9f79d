import shutil
import subprocess
import sys
from itertools import groupby
from pathlib import Path

import pytest

from gds_trace import Trace

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "rebar_gain_core.py"
SCHEMATIC = ROOT / "circuit" / "rebar_gain_core.spice"
ARRAY_NETS = {"tail", "foldn", "foldp", "vdd", "vss"}


def row(pattern, fingers):
    return ["dummy"] + [name for name in pattern.split() for _ in range(fingers)] + ["dummy"]


# intended finger orders, rows from the bottom
EXPECTED = {
    "input pair": [row("MDP MDN MDN MDP", 4), row("MDN MDP MDP MDN", 4)],
    "M3 and M4": [row("M3n M4n M3p M4p", 2), row("M4p M3p M4n M3n", 2)],
    "M5 and M1": [row("M5n M1n M5p M1p M1p M5p M1n M5n", 2)],
    "M2 and its replica": [row("M2n M2p M2r M2r M2p M2n", 1)],
    "R5 and R1": [row("R5n R1n R1p R5p", 1), row("R5p R1p R1n R5n", 1)],
    "R3 and R4": [row("R3n R4n R4p R3p", 1), row("R3p R4p R4n R3n", 1)],
}


def build(script, folder):
    gds = folder / "rebar_gain_core.gds"
    result = subprocess.run([sys.executable, str(script), "--gds", str(gds)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return gds


def short(labels):
    return " ".join(f"{name}x{len(list(run))}" for name, run in groupby(labels))


def order_errors(trace):
    """Every traced row must belong to one intended array and show its finger order."""
    found = {name: [] for name in EXPECTED}
    errors = []
    for traced in trace.rows:
        devices = set(traced.labels) - {"dummy"}
        name = next((n for n, rows in EXPECTED.items() if devices == {x for r in rows for x in r} - {"dummy"}), None)
        if name is None:
            errors.append(f"row at y = {traced.bottom} nm belongs to no array: {short(traced.labels)}")
        else:
            found[name].append(traced.labels)
    for name, rows in EXPECTED.items():
        if found[name] != rows:
            drawn = " / ".join(short(labels) for labels in found[name]) or "nothing"
            errors.append(f"{name}: drawn {drawn}, intended " + " / ".join(short(labels) for labels in rows))
    return errors


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    return Trace(build(SCRIPT, tmp_path_factory.mktemp("layout")), SCHEMATIC)


def test_finger_orders(trace):
    errors = order_errors(trace)
    assert not errors, "\n".join(errors)


def test_every_matched_unit_has_the_same_cover(trace):
    uneven = []
    for traced in trace.rows:
        cover = trace.cover(traced)
        for metal in ("li", "m1", "m2", "m3"):
            shares = {device: value[metal] for device, value in cover.items()}
            if max(shares.values()) - min(shares.values()) > 1e-4:
                text = ", ".join(f"{device} {100 * share:.1f} %" for device, share in shares.items())
                uneven.append(f"{metal} over the row at y = {traced.bottom} nm: {text}")
    assert not uneven, "\n".join(uneven)


def test_every_via_has_two_cuts(trace):
    single = [f"{via.layer} on {via.net} at {via.where}" for via in trace.vias if via.cuts < 2]
    assert not single, "single-cut vias:\n" + "\n".join(single)


def test_tail_folding_nodes_and_supplies_have_cut_arrays(trace):
    thin = [f"{via.layer} on {via.net} at {via.where}: {via.cuts} cuts" for via in trace.vias
            if via.layer in ("via", "via2") and via.net in ARRAY_NETS and via.cuts < 4]
    assert not thin, "\n".join(thin)
    assert ARRAY_NETS <= {via.net for via in trace.vias if via.layer == "via2"}


def test_pair_rows_drawn_aabb_are_rejected(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    (tmp_path / "layout").mkdir()
    shutil.copyfile(SCRIPT, tmp_path / "layout" / SCRIPT.name)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(CASES / "pair_rows_aabb.patch")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    errors = order_errors(Trace(build(tmp_path / "layout" / SCRIPT.name, tmp_path), SCHEMATIC))
    assert [error for error in errors if error.startswith("input pair")], errors
    assert all(error.startswith("input pair") for error in errors), errors
