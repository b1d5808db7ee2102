# ==============================================================================
# arrays.py  arrays of library cells for the implant continuity proof
# ==============================================================================

"""Arrays of library cells, built from placement lists.

A placement list is a TOML file whose stem names the array (tuvex_array_STEM):

    about = "what the array shows"
    rows = [                            # bottom row first
        [["tuvex__tap_1", 0.00, "N"], ["tuvex__inv_1", 1.44, "FN"]],
        [["tuvex__tap_1", 0.00, "FS"], ["tuvex__inv_1", 1.44, "S"]],
    ]

Each entry holds a cell, the x of its left edge in um and its DEF orientation:
N or FN in a row with VGND at the bottom, FS or S in a flipped row. Row k
lies at y = k row heights, and rows alternate so that neighbours share a rail.
A list is a filled block unless it says `filled = false` with a `reason`: each
row then needs a tap, but not one at both ends.

The GDS (build/arrays/) and the CDL (netlists/arrays/) are written from the
same list. The CDL is the instance list; its rails are VGND and VPWR, which
the sign-off configuration declares joined across rows.
"""

import argparse
import math
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tuvex import layers
from tuvex import rules as rule_table
from tuvex.layout.cells import CELLS
from tuvex.views import abstract

TAP = "tuvex__tap_1"
FILLS = ("tuvex__fill_1", "tuvex__fill_2", "tuvex__fill_4", "tuvex__fill_8")

# Cells whose drawn layers equal their mirror image; only their pins and
# labels move. A junction keys them unmirrored, whichever way they meet.
MIRROR_ALIKE = frozenset(FILLS)
PREFIX = "tuvex_array_"
ORIENTS = {"N": (False, False), "FN": (True, False), "FS": (False, True), "S": (True, True)}
RAIL_OF = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}
TAP_OFFSETS = range(-4, 5)
LIST_KEYS = {"about", "rows", "filled", "reason"}
NAME = re.compile(r"[A-Za-z0-9_]+")


class ArrayError(Exception):
    pass


@dataclass(frozen=True)
class Placed:
    cell: str
    x: int          # nm, left edge
    orient: str
    width: int      # nm

    @property
    def end(self):
        return self.x + self.width

    @property
    def mirrored(self):
        return ORIENTS[self.orient][0]

    @property
    def flipped(self):
        return ORIENTS[self.orient][1]

    def variant(self, mirror=False):
        """The cell and whether it is mirrored in x, as the other side sees it."""
        mirrored = self.mirrored != mirror and self.cell not in MIRROR_ALIKE
        return f"{self.cell}:{'FN' if mirrored else 'N'}"


@dataclass
class Array:
    name: str
    about: str
    rows: list
    filled: bool
    source: str

    @property
    def left(self):
        return min(row[0].x for row in self.rows)

    @property
    def right(self):
        return max(row[-1].end for row in self.rows)

    @property
    def width(self):
        return self.right - self.left

    @property
    def instances(self):
        return sum(len(row) for row in self.rows)


# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

def read_library(gds_dir, cells):
    """One layout holding the cells' GDS, and each cell's width in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise ArrayError(f"{path} does not exist; run make cells")
        layout.read(str(path))
    return layout, widths_of(layout, cells)


def draw_library(rules):
    """The library cells drawn in memory, and each cell's width in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in sorted(CELLS):
        CELLS[name](layout, rules)
    return layout, widths_of(layout, sorted(CELLS))


def widths_of(layout, cells):
    widths = {}
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            raise ArrayError(f"library layout has no cell {name}")
        try:
            widths[name] = abstract.cell_box(layout, cell).width()
        except abstract.AbstractError as error:
            raise ArrayError(str(error)) from None
    return widths


def read_pins(netlist_dir, cells):
    """Port order of each cell's .SUBCKT line in its CDL."""
    pins = {}
    for name in cells:
        try:
            ports = abstract.read_ports(Path(netlist_dir) / f"{name}.cdl", name)
        except abstract.AbstractError as error:
            raise ArrayError(str(error)) from None
        pins[name] = [port for port, _ in ports]
    return pins


# ------------------------------------------------------------------------------
# Placement lists
# ------------------------------------------------------------------------------

def read_list(path, widths, rules):
    """Read and check one placement list; every fault stops with a message."""
    path = Path(path)
    if not path.is_file():
        raise ArrayError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ArrayError(f"{path}: not valid TOML ({error})") from None
    unknown = set(data) - LIST_KEYS
    if unknown:
        raise ArrayError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    filled = data.get("filled", True)
    if not isinstance(filled, bool):
        raise ArrayError(f"{path}: filled must be true or false")
    if not filled and not str(data.get("reason", "")).strip():
        raise ArrayError(f"{path}: an array that is not a filled block needs a reason")
    if filled and "reason" in data:
        raise ArrayError(f"{path}: a reason is only for filled = false")
    rows = data.get("rows")
    if not isinstance(rows, list) or not rows:
        raise ArrayError(f"{path}: no rows")

    site = rules.template.site_width
    placed = []
    for r, row in enumerate(rows):
        if not isinstance(row, list) or not row:
            raise ArrayError(f"{path}: row {r} is empty or not a list")
        cells = []
        for k, entry in enumerate(row):
            where = f"{path}: row {r} entry {k}"
            if (not isinstance(entry, list) or len(entry) != 3 or not isinstance(entry[0], str)
                    or isinstance(entry[1], bool) or not isinstance(entry[1], (int, float))
                    or not isinstance(entry[2], str)):
                raise ArrayError(f"{where}: expected [cell, x in um, orientation], got {entry!r}")
            cell, x, orient = entry
            if cell not in widths:
                raise ArrayError(f"{where}: unknown cell {cell}")
            if orient not in ORIENTS:
                raise ArrayError(f"{where}: unknown orientation {orient} (N, FN, FS or S)")
            nm = x * 1000
            if not math.isfinite(nm) or not math.isclose(nm, round(nm), abs_tol=1e-6) \
                    or round(nm) % site:
                raise ArrayError(f"{where}: x = {x} um is off the {site / 1000} um site grid")
            cells.append(Placed(cell, round(nm), orient, widths[cell]))
        placed.append(cells)

    if not NAME.fullmatch(path.stem):
        raise ArrayError(f"{path}: the file's stem must be letters, digits and underscores")
    array = Array(PREFIX + path.stem, str(data.get("about", "")), placed, filled, str(path))
    check(array, rules)
    return array


def check(array, rules):
    where = array.source
    for r, row in enumerate(array.rows):
        flips = {cell.flipped for cell in row}
        if len(flips) > 1:
            raise ArrayError(f"{where}: row {r} mixes N/FN with FS/S")
        if r and row[0].flipped == array.rows[r - 1][0].flipped:
            raise ArrayError(f"{where}: rows {r - 1} and {r} have the same orientation, "
                             f"so VPWR would meet VGND")
        row.sort(key=lambda cell: cell.x)
        if r:
            below = array.rows[r - 1]
            if row[0].x > below[-1].end or row[-1].end < below[0].x:
                raise ArrayError(f"{where}: rows {r - 1} and {r} do not meet, so their rail "
                                 f"is in two pieces")
        for left, right in zip(row, row[1:]):
            if right.x < left.end:
                raise ArrayError(f"{where}: row {r}: {right.cell} at {right.x / 1000:.2f} um "
                                 f"overlaps {left.cell}, which ends at {left.end / 1000:.2f} um")
            if right.x > left.end:
                raise ArrayError(f"{where}: row {r}: gap from {left.end / 1000:.2f} to "
                                 f"{right.x / 1000:.2f} um")
        taps = [cell for cell in row if cell.cell == TAP]
        if array.filled:
            for end, cell in (("left", row[0]), ("right", row[-1])):
                if cell.cell != TAP:
                    raise ArrayError(f"{where}: row {r} has {cell.cell} at its {end} end, "
                                     f"not a tap")
        elif not taps:
            raise ArrayError(f"{where}: row {r} has no tap")
        _check_reach(where, r, row, taps, rules)


def _check_reach(where, r, row, taps, rules):
    """Every point of every cell lies closer than LU.2 and LU.3 to a tap of its row.

    Magic measures from the tap's contact, which sits in the middle of the
    tap cell, so the reach is taken from there and not from the cell's edge.
    """
    limit = min(rules.nm("LU.2"), rules.nm("LU.3"))
    for cell in row:
        if cell.cell == TAP:
            continue
        lefts = [tap.x + tap.width / 2 for tap in taps if tap.end <= cell.x]
        rights = [tap.x + tap.width / 2 for tap in taps if tap.x >= cell.end]
        left = max(lefts) if lefts else None
        right = min(rights) if rights else None
        if left is not None and right is not None:
            middle = min(max((left + right) / 2, cell.x), cell.end)
            worst = max(min(p - left, right - p) for p in (cell.x, middle, cell.end))
        elif left is not None:
            worst = cell.end - left
        else:
            worst = right - cell.x
        if worst >= limit:
            raise ArrayError(f"{where}: row {r}: {cell.cell} at {cell.x / 1000:.2f} um reaches "
                             f"{worst / 1000:.2f} um from a tap contact (LU.2, LU.3: under "
                             f"{limit / 1000:.1f} um)")


# ------------------------------------------------------------------------------
# Junctions
# ------------------------------------------------------------------------------

def rail_above(row):
    return "VGND" if row[0].flipped else "VPWR"


def corners(lower, upper):
    """Every x where a cell of either row starts or ends, with the cells in
    the four quarters around it: lower left, lower right, upper left, upper
    right (None where a quarter is empty)."""
    starts = ({cell.x: cell for cell in lower}, {cell.x: cell for cell in upper})
    ends = ({cell.end: cell for cell in lower}, {cell.end: cell for cell in upper})
    for x in sorted(set(ends[0]) | set(ends[1]) | set(starts[0]) | set(starts[1])):
        yield x, ends[0].get(x), starts[0].get(x), ends[1].get(x), starts[1].get(x)


def junctions(array, site):
    """Counts of side-by-side, catecorner and tap-over-tap junctions.

    A catecorner junction is keyed by its rail and by the lower and the upper
    cell as they meet lower left to upper right; one that meets the other way
    is keyed as its mirror image, which the rules judge alike.
    """
    side, corner, stacked = Counter(), Counter(), Counter()
    for row in array.rows:
        orient = "FS" if row[0].flipped else "N"
        for left, right in zip(row, row[1:]):
            side[(orient, left.variant(), right.variant())] += 1
    for lower, upper in zip(array.rows, array.rows[1:]):
        rail = rail_above(lower)
        for _, lower_left, lower_right, upper_left, upper_right in corners(lower, upper):
            if lower_left and upper_right:
                corner[(rail, lower_left.variant(), upper_right.variant())] += 1
            if upper_left and lower_right:
                corner[(rail, lower_right.variant(True), upper_left.variant(True))] += 1
        for a in (cell for cell in lower if cell.cell == TAP):
            for b in (cell for cell in upper if cell.cell == TAP):
                offset = b.x - a.x
                if offset % site == 0 and offset // site in TAP_OFFSETS:
                    stacked[(rail, offset // site)] += 1
    return side, corner, stacked


def tap_corners(array):
    """Corners where two taps meet diagonally, keyed by rail and by how many
    of the four quarters around the corner hold a tap (2, 3 or 4)."""
    found = Counter()
    for lower, upper in zip(array.rows, array.rows[1:]):
        rail = rail_above(lower)
        for _, *quarters in corners(lower, upper):
            taps = [cell is not None and cell.cell == TAP for cell in quarters]
            if (taps[0] and taps[3]) or (taps[1] and taps[2]):
                found[(rail, sum(taps))] += 1
    return found


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def transform(cell, y, height):
    if cell.orient == "N":
        return db.Trans(0, False, cell.x, y)
    if cell.orient == "FN":
        return db.Trans(2, True, cell.end, y)
    if cell.orient == "FS":
        return db.Trans(0, True, cell.x, y + height)
    return db.Trans(2, False, cell.end, y + height)


def build_layout(array, library, rules):
    """The array as a top cell over instances of the library cells."""
    t = rules.template
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(array.name)
    used = sorted({cell.cell for row in array.rows for cell in row})
    index = {}
    for name in used:
        target = layout.create_cell(name)
        target.copy_tree(library.cell(name))
        index[name] = target.cell_index()
    for r, row in enumerate(array.rows):
        y = r * t.height
        for cell in row:
            top.insert(db.CellInstArray(index[cell.cell], transform(cell, y, t.height)))

    # a labelled piece of both rails of every row in the top cell
    metal = layout.layer(*layers.MET1)
    pin = layout.layer(*layers.MET1_PIN)
    label = layout.layer(*layers.MET1_LABEL)
    for r, row in enumerate(array.rows):
        bottom = "VPWR" if row[0].flipped else "VGND"
        x = row[0].x
        for y, name in ((r * t.height, bottom), ((r + 1) * t.height, rail_above(row))):
            box = db.Box(x, y - t.met1_rail_half, x + t.site_width, y + t.met1_rail_half)
            top.shapes(metal).insert(box)
            top.shapes(pin).insert(box)
            top.shapes(label).insert(db.Text(name, db.Trans(x + t.site_width // 2, y)))
    return layout


def cdl(array, pins):
    """The array's instance list as a CDL subcircuit."""
    lines = [
        "* " + "=" * 78,
        f"* {array.name}.cdl  instance list of an implant continuity array",
        "* " + "=" * 78,
        "",
        f"* Written by python -m tuvex.proof.arrays from {array.source}; do not edit.",
        "* The rails of all rows are VGND and VPWR; the wells are tied to them by",
        "* the tap cells. Cell pins other than rails and wells stay unconnected.",
        "",
    ]
    for name in sorted({cell.cell for row in array.rows for cell in row}):
        lines.append(f".INCLUDE ../{name}.cdl")
    lines += ["", f".SUBCKT {array.name} VGND VPWR"]
    for r, row in enumerate(array.rows):
        for k, cell in enumerate(row):
            instance = f"Xr{r}c{k}"
            nets = [RAIL_OF.get(pin, f"{instance}_{pin}") for pin in pins[cell.cell]]
            lines.append(f"{instance} {' '.join(nets)} {cell.cell}")
    lines += [f".ENDS {array.name}", ""]
    return "\n".join(lines)


def summary(array, site):
    side, corner, stacked = junctions(array, site)
    lines = [f"{array.name}: {len(array.rows)} rows, {array.instances} instances, "
             f"width {array.width / 1000:.3f} um"]
    for orient in ("N", "FS"):
        count = {key: n for key, n in side.items() if key[0] == orient}
        if count:
            lines.append(f"  side by side in {orient} rows: {sum(count.values())} junctions, "
                         f"{len(count)} ordered pairs of cell and flip")
    for rail in ("VPWR", "VGND"):
        count = {key: n for key, n in corner.items() if key[0] == rail}
        if count:
            lines.append(f"  catecorner across {rail}: {sum(count.values())} junctions, "
                         f"{len(count)} ordered pairs of cell and flip")
    for (rail, offset), n in sorted(stacked.items()):
        lines.append(f"  tap over tap across {rail} at {offset} sites: {n}")
    for (rail, taps), n in sorted(tap_corners(array).items()):
        lines.append(f"  corners across {rail} where taps meet diagonally, "
                     f"{taps} of 4 quarters taps: {n}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.proof.arrays")
    parser.add_argument("lists", nargs="+", help="placement lists (tests/cases/arrays/*.toml)")
    parser.add_argument("--gds", default="build/gds", help="folder of the library's GDS")
    parser.add_argument("--netlists", default="netlists", help="folder of the library's CDL")
    parser.add_argument("--out", default="build/arrays", help="folder for the arrays' GDS")
    parser.add_argument("--cdl", default="netlists/arrays", help="folder for the arrays' CDL")
    parser.add_argument("--rules", help="rule table (default rules/sky130_hv.toml)")
    args = parser.parse_args(argv)

    try:
        rules = rule_table.load(args.rules)
        library, widths = read_library(args.gds, sorted(CELLS))
        pins = read_pins(args.netlists, sorted(CELLS))
        arrays = [read_list(path, widths, rules) for path in args.lists]
        names = Counter(array.name for array in arrays)
        twice = sorted(name for name, count in names.items() if count > 1)
        if twice:
            raise ArrayError(f"two lists name the array {', '.join(twice)}")
    except (ArrayError, rule_table.RuleError) as error:
        print(f"tuvex.proof.arrays: {error}", file=sys.stderr)
        return 1

    out, netlists = Path(args.out), Path(args.cdl)
    out.mkdir(parents=True, exist_ok=True)
    netlists.mkdir(parents=True, exist_ok=True)
    for array in arrays:
        build_layout(array, library, rules).write(str(out / f"{array.name}.gds"))
        (netlists / f"{array.name}.cdl").write_text(cdl(array, pins))
        print(summary(array, rules.template.site_width))
    return 0


if __name__ == "__main__":
    sys.exit(main())
