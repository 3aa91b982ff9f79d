import shutil
import subprocess
import sys
from itertools import groupby
from pathlib import Path

import pytest

from gds_trace import Trace, read_schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def row(pattern, fingers):
    return ["dummy"] + [name for name in pattern.split() for _ in range(fingers)] + ["dummy"]


# Each drawn block: its intended finger orders (rows from the bottom), the nets whose vias need
# cut arrays, and a planted wrong order that the trace must reject, with the array it names.
BLOCKS = {
    "rebar_gain_core": dict(
        expected={
            "input pair": [row("MDP MDN MDN MDP", 4), row("MDN MDP MDP MDN", 4)],
            "M3 and M4": [row("M3n M4n M3p M4p", 2), row("M4p M3p M4n M3n", 2)],
            "M5 and M1": [row("M5n M1n M5p M1p M1p M5p M1n M5n", 2)],
            "M2 and its replica": [row("M2n M2p M2r M2r M2p M2n", 1)],
            "R5 and R1": [row("R5n R1n R1p R5p", 1), row("R5p R1p R1n R5n", 1)],
            "R3 and R4": [row("R3n R4n R4p R3p", 1), row("R3p R4p R4n R3n", 1)],
        },
        array_nets={"tail", "foldn", "foldp", "vdd", "vss"},
        planted=("pair_rows_aabb.patch", "input pair"),
    ),
    "rebar_bolo_bias": dict(
        expected={
            "cascodes": [["dummy"] + row("M4 M6 M2 M6 M4", 6) + ["dummy"],
                         ["dummy"] + row("M6 M4 M2 M4 M6", 6) + ["dummy"]],
            "sources": [row("M3 M5 M1 M5 M3", 5), row("M5 M3 M1 M3 M5", 5)],
            "resistors": [row("R3 R1 R2 R3 R4 R2 R1 R4", 1), row("R4 R1 R2 R4 R3 R2 R1 R3", 1)],
        },
        array_nets={"vdd", "vss"},
        planted=("bolo_sources_aabb.patch", "sources"),
    ),
    "rebar_follower": dict(
        expected={
            "RT, RS and RB": [row("RT RT RT RT RS RB RB RS RT RT RT RT", 4)],
            "MT and MS": [row("MT MT MS MT MT MT MT MS MT MT", 1)],
            "MB": [row("MB", 2)],
            "MI and MF": [row("MI MF MF MI MI MF MF MI", 6)],
            "MPL and MO": [row("MO MPL MO MPL MO MO MPL MO MPL MO", 2)],
        },
        array_nets={"vdd", "vss", "tail", "st"},
        planted=("follower_pair_aabb.patch", "MI and MF"),
    ),
}


def script(cell):
    return ROOT / "layout" / f"{cell}.py"


def build(path, folder, cell):
    gds = folder / f"{cell}.gds"
    result = subprocess.run([sys.executable, str(path), "--gds", str(gds)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return gds


def short(labels):
    return " ".join(f"{name}x{len(list(run))}" for name, run in groupby(labels))


def order_errors(trace, expected):
    """Every traced row must belong to one intended array and show its finger order."""
    found = {name: [] for name in expected}
    errors = []
    for traced in trace.rows:
        devices = set(traced.labels) - {"dummy"}
        name = next((n for n, rows in expected.items() if devices == {x for r in rows for x in r} - {"dummy"}), None)
        if name is None:
            errors.append(f"row at y = {traced.bottom} nm belongs to no array: {short(traced.labels)}")
        else:
            found[name].append(traced.labels)
    for name, rows in expected.items():
        if found[name] != rows:
            drawn = " / ".join(short(labels) for labels in found[name]) or "nothing"
            errors.append(f"{name}: drawn {drawn}, intended " + " / ".join(short(labels) for labels in rows))
    return errors


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def block(request, tmp_path_factory):
    cell = request.param
    gds = build(script(cell), tmp_path_factory.mktemp(cell), cell)
    return cell, BLOCKS[cell], Trace(gds, ROOT / "circuit" / f"{cell}.spice")


def test_finger_orders(block):
    _, spec, trace = block
    errors = order_errors(trace, spec["expected"])
    assert not errors, "\n".join(errors)


def test_every_matched_unit_has_the_same_cover(block):
    _, _, trace = block
    uneven = []
    for traced in trace.rows:
        cover = trace.cover(traced)
        for metal in trace.metals:
            shares = {device: value[metal] for device, value in cover.items()}
            if max(shares.values()) - min(shares.values()) > 1e-4:
                text = ", ".join(f"{device} {100 * share:.1f} %" for device, share in shares.items())
                uneven.append(f"{metal} over the row at y = {traced.bottom} nm: {text}")
    assert not uneven, "\n".join(uneven)


def test_every_via_has_two_cuts(block):
    _, _, trace = block
    single = [f"{via.layer} on {via.net} at {via.where}" for via in trace.vias if via.cuts < 2]
    assert not single, "single-cut vias:\n" + "\n".join(single)


def test_wide_nets_have_cut_arrays(block):
    _, spec, trace = block
    nets = spec["array_nets"]
    thin = [f"{via.layer} on {via.net} at {via.where}: {via.cuts} cuts" for via in trace.vias
            if via.layer in ("via", "via2") and via.net in nets and via.cuts < 4]
    assert not thin, "\n".join(thin)
    assert nets <= {via.net for via in trace.vias if via.layer == "via2"}


@pytest.mark.parametrize("cell", sorted(BLOCKS))
def test_planted_wrong_order_is_rejected(cell, tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    case, array = BLOCKS[cell]["planted"]
    (tmp_path / "layout").mkdir()
    for source in (ROOT / "layout").glob("*.py"):
        shutil.copyfile(source, tmp_path / "layout" / source.name)
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(CASES / case)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    trace = Trace(build(tmp_path / "layout" / f"{cell}.py", tmp_path, cell), ROOT / "circuit" / f"{cell}.spice")
    errors = order_errors(trace, BLOCKS[cell]["expected"])
    assert [error for error in errors if error.startswith(array)], errors
    assert all(error.startswith(array) for error in errors), errors


def has_mim(cell):
    return any(kind == "cap" for _, kind, _ in read_schematic(ROOT / "circuit" / f"{cell}.spice")[1])


@pytest.mark.parametrize("block", [cell for cell in sorted(BLOCKS) if has_mim(cell)], indirect=True)
def test_mim_lies_over_no_device(block):
    cell, _, trace = block
    assert trace.caps, f"{cell}: no MIM traced"
    clashes = trace.mim_clashes()
    assert not clashes, "\n".join(clashes)
