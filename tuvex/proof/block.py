# ==============================================================================
# block.py  structural instances and cell counts of the routed block
# ==============================================================================

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\(", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}
COMPONENT = re.compile(r"^-\s+(\S+)\s+([A-Za-z_][\w$]*)(?:\s|$)")


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def source_instances(path):
    """Instance name -> cell of the block's structural Verilog."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    text = re.sub(r"//.*", "", path.read_text())
    found = {}
    for cell, name in INSTANCE.findall(text):
        if cell in KEYWORDS:
            continue
        if name in found:
            raise BlockError(f"{path}: instance {name} is declared twice")
        found[name] = cell
    if not found:
        raise BlockError(f"{path}: no instance found")
    return found


def def_components(path):
    """Die size in um and instance name -> cell of a placed DEF."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    text = path.read_text()

    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    for what, match in (("UNITS", units), ("DIEAREA", die), ("COMPONENTS", section)):
        if not match:
            raise BlockError(f"{path}: no {what} section")

    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(value) for value in die.groups())
    size = ((x1 - x0) / scale, (y1 - y0) / scale)

    # a component may run over several lines; each starts with '-'
    found = {}
    for record in re.split(r"\n\s*(?=- )", "\n" + section.group(2)):
        record = record.strip()
        if not record:
            continue
        match = COMPONENT.match(record)
        if not match:
            raise BlockError(f"{path}: unparsed component line {record.splitlines()[0]!r}")
        found[match.group(1)] = match.group(2)
    declared = int(section.group(1))
    if len(found) != declared:
        raise BlockError(f"{path}: COMPONENTS declares {declared} but lists {len(found)}")
    return size, found


# ------------------------------------------------------------------------------
# Check and report
# ------------------------------------------------------------------------------

def lost(source, placed):
    """Structural instances that the flow removed or gave another cell."""
    problems = []
    for name, cell in sorted(source.items()):
        if name not in placed:
            problems.append(f"{name} ({cell}) is missing")
        elif placed[name] != cell:
            problems.append(f"{name} is {placed[name]}, not {cell}")
    return problems


def report(size, placed):
    counts = Counter(placed.values())
    lines = [f"die {size[0]:.3f} x {size[1]:.3f} um, {len(placed)} instances"]
    lines += [f"  {cell:<20} {counts[cell]:>5}" for cell in sorted(counts)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.proof.block")
    parser.add_argument("--verilog", required=True, help="the block's structural Verilog")
    parser.add_argument("--def", dest="def_path", required=True, help="the flow's placed or routed DEF")
    args = parser.parse_args(argv)
    try:
        source = source_instances(args.verilog)
        size, placed = def_components(args.def_path)
    except BlockError as error:
        print(f"tuvex.proof.block: {error}", file=sys.stderr)
        return 1

    for line in report(size, placed):
        print(line)
    problems = lost(source, placed)
    for problem in problems:
        print(f"tuvex.proof.block: structural instance {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"block: all {len(source)} structural instances kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
