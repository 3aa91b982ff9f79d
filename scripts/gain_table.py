"""Type out doc/gain_table.rst from the gain_terms bench of a signoff sim run over both supply ends."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The venv does not install rebar_measure, so the package is taken from this checkout.
sys.path.insert(0, str(ROOT))
from rebar_measure import MeasureError  # noqa: E402
from rebar_measure.figures import read_log  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NEEDED = ["gmi_md", "gmi_m2", "r_db", "ratio_db", "ideal_db", "loss_db", "fol_db", "gain_db",
          "id_ua", "i2_ua", "inj_ua"]


def read_point(folder):
    log = folder / "run.log"
    try:
        return read_log(log, NEEDED)
    except MeasureError as error:
        raise SystemExit(str(error)) from None


def points(run):
    base = Path(run) / "spec" / "gain_terms"
    found = []
    for corner in CORNERS:
        folders = sorted(base.glob(f"{corner}_vdd_*"))
        if not folders:
            raise SystemExit(f"{base}: no gain_terms runs for {corner}")
        for folder in folders:
            vdd = float(folder.name.rsplit("_", 1)[1])
            found.append((corner, vdd, read_point(folder)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of `signoff sim ... gain_terms --at vdd=1.71,1.8,1.89 --out RUN`")
    parser.add_argument("--out", default=str(ROOT / "doc" / "gain_table.rst"))
    options = parser.parse_args()

    rows = points(options.run)
    header = ["Corner", "vdd (V)", "gm/I MD", "gm/I M2", "r (dB)", "ID/I2 (dB)", "gmD/g'm (dB)",
              "nodes (dB)", "follower (dB)", "gain (dB)", "I2 (uA)", "injector (uA)"]
    table = []
    for corner, vdd, v in rows:
        table.append([corner, f"{vdd:.2f}", f"{v['gmi_md']:.2f}", f"{v['gmi_m2']:.2f}", f"{v['r_db']:.2f}",
                      f"{v['ratio_db']:.2f}", f"{v['ideal_db']:.2f}", f"{v['loss_db']:.2f}",
                      f"{v['fol_db']:.2f}", f"{v['gain_db']:.3f}", f"{v['i2_ua']:.2f}", f"{v['inj_ua']:.2f}"])
    gains = [v["gain_db"] for _, _, v in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *table)]
    rule = "  ".join("=" * width for width in widths)
    lines = [
        "Gain terms",
        "==========",
        "",
        f"Typed out by scripts/gain_table.py from the gain_terms bench of `{options.run}`, on the",
        "schematic, since the bench reads device operating points (the sign-off run with the drawn",
        "blocks extracted gives the same gain within 0.01 dB). Each row splits the gain of side n",
        "into the terms of G = (gm/I of MD) / (gm/I of M2) x ID / I2. Here r is the ratio of the gm/I",
        "values, gmD/g'm is their product with ID/I2 and the composite's mirror ratio, the nodes term is",
        "what the folding and output nodes add to it or take from it (with the folding nodes boosted it",
        "is the level shift's share at the output), and the follower term is the two followers' gain.",
        "",
        f"The gain spans {min(gains):.3f} to {max(gains):.3f} dB over these {len(gains)} points, "
        f"{max(gains) - min(gains):.3f} dB peak to peak.",
        "",
        rule,
        "  ".join(cell.ljust(width) for cell, width in zip(header, widths)),
        rule,
    ]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in table]
    lines += [rule, ""]
    out = Path(options.out)
    out.write_text("\n".join(lines))
    print(f"wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
