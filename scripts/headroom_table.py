"""Type out doc/headroom.rst from the op bench's logs of a signoff run."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BLOCK_NAMES = {
    "bias": "rebar_bias",
    "bolo": "rebar_bolo_bias",
    "core": "rebar_gain_core",
    "gbias": "rebar_gain_bias",
    "folp": "rebar_follower (outp)",
    "foln": "rebar_follower (outn)",
}


def read_log(path):
    devices, nodes = {}, {}
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "op":
            try:
                vgs, vds, vdsat, vth, current, gm = (float(word) for word in words[2:])
            except ValueError:
                raise SystemExit(f"{path}: cannot read {line!r}") from None
            devices[words[1]] = dict(vgs=vgs, vds=vds, vdsat=vdsat, vth=vth, id=current, gm=gm)
        elif len(words) == 3 and words[0] == "node":
            nodes[words[1]] = float(words[2])
    if not devices:
        raise SystemExit(f"{path}: no operating point lines")
    return devices, nodes


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return lines


def margin(device):
    return abs(device["vds"]) - abs(device["vdsat"])


def gm_over_id(device):
    return abs(device["gm"] / device["id"]) if device["id"] else float("nan")


def table(runs, corners):
    names = list(runs[corners[0]][0])
    header = ["Device", "Block"]
    for corner in corners:
        header += [f"ID {corner} (uA)", f"Vds-Vdsat {corner} (mV)"]
    header.append(f"gm/ID {corners[0]} (1/V)")
    rows = []
    for name in names:
        block, device = name.split("_", 1)
        row = [device.upper(), BLOCK_NAMES.get(block, block)]
        for corner in corners:
            point = runs[corner][0][name]
            row += [f"{1e6 * abs(point['id']):.2f}", f"{1000 * margin(point):.0f}"]
        row.append(f"{gm_over_id(runs[corners[0]][0][name]):.1f}")
        rows.append(row)
    return rst_table(header, rows)


def nodes_table(runs, corners):
    """Input common mode, tail and folding node at each corner, which set MD's room."""
    wanted = [("vin_cm", "Input common mode (mV)"), ("xgain.tail", "Tail (mV)"),
              ("xgain.foldn", "Folding node (mV)")]
    header = ["Corner"] + [label for _, label in wanted]
    rows = []
    for corner in corners:
        nodes = runs[corner][1]
        missing = [name for name, _ in wanted if name not in nodes]
        if missing:
            raise SystemExit(f"{corner}: no node line for {', '.join(missing)}")
        rows.append([corner] + [f"{1000 * nodes[name]:.0f}" for name, _ in wanted])
    return rst_table(header, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder, e.g. build/signoff/rebar")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "headroom.rst"))
    options = parser.parse_args()

    corners = options.corners.split(",")
    runs = {corner: read_log(Path(options.run) / "spec" / "op" / corner / "run.log") for corner in corners}
    worst = {corner: min(runs[corner][0].items(), key=lambda item: margin(item[1])) for corner in corners}

    lines = [
        "Operating-point headroom",
        "========================",
        "",
        f"Typed out by scripts/headroom_table.py from the op bench of `{options.run}` (schematic,",
        "estimated wire loads). Vds-Vdsat is the drain-source voltage less the saturation voltage",
        "that the BSIM4 model reports, both as magnitudes.",
        "",
    ]
    for corner in corners:
        name, point = worst[corner]
        lines.append(f"The least margin at {corner} is {1000 * margin(point):.0f} mV ({name}).")
    lines.append("")
    lines += nodes_table(runs, corners)
    lines.append("")
    lines += table(runs, corners)
    lines.append("")
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
