# ==============================================================================
# __main__.py  draw library cells into GDS
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from tuvex import rules as rule_table
from tuvex.layout.cells import CELLS


def draw(name, rules):
    layout = db.Layout()
    layout.dbu = 0.001
    CELLS[name](layout, rules)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.layout")
    parser.add_argument("--rules", help="rule table (default rules/sky130_hv.toml)")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        print(f"tuvex.layout: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        rules = rule_table.load(args.rules)
        layouts = {name: draw(name, rules) for name in args.cells or CELLS}
    except (rule_table.RuleError, ValueError) as error:
        print(f"tuvex.layout: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, layout in layouts.items():
        layout.write(str(out / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
