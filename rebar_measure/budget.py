"""Error budget of the channel in kelvin at the bolometer: python -m rebar_measure.budget"""

import argparse
import sys
from pathlib import Path

from . import budget_doc, budget_items
from .errors import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rebar_measure.budget",
        description="Print the channel's error budget in mK at the bolometer.")
    parser.add_argument("--gain", required=True, type=Path,
                        help="signoff run of the ac bench at every corner and both supply ends, with mismatch")
    parser.add_argument("--drift", required=True, type=Path,
                        help="signoff run of the ac bench at tt over temperature and supply")
    parser.add_argument("--offset", required=True, type=Path, help="signoff run of the offset bench")
    parser.add_argument("--linearity", required=True, type=Path, help="DC transfer record of make linearity")
    parser.add_argument("--noise", required=True, type=Path, action="append",
                        help="noise record of make noise-spectrum, once for each corner")
    parser.add_argument("--span-k", type=float,
                        help="signal span in K (default: the linear span at the cold end)")
    parser.add_argument("--markdown", type=Path, help="also write the budget as markdown to this file")
    parser.add_argument("--datasheet", type=Path, help="also replace the budget summary in this datasheet")
    options = parser.parse_args(argv)
    inputs = budget_items.Inputs(options.gain, options.drift, options.offset, options.linearity,
                                 options.noise, options.span_k)

    try:
        result = budget_items.budget(inputs)
        if options.markdown:
            options.markdown.write_text(budget_doc.markdown(result, inputs))
        if options.datasheet:
            budget_doc.replace_summary(options.datasheet, budget_doc.datasheet_summary(result, inputs))
    except (MeasureError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    for name, value in result.facts.items():
        print(f"{name} = {value:.6g}")
    for name, item in result.items.items():
        print(f"{name}_mk = {1e3 * item.kelvin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
