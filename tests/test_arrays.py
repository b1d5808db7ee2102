# ==============================================================================
# test_arrays.py  array builder and the placement lists of the implant proof
# ==============================================================================

import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from tuvex import layers, rules
from tuvex.proof import array_lists, arrays
from tuvex.layout.__main__ import main as layout_main
from tuvex.layout.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "arrays"
RULES = rules.load()
SITE = RULES.template.site_width


@pytest.fixture(scope="module")
def library():
    return arrays.draw_library(RULES)


@pytest.fixture(scope="module")
def widths(library):
    return library[1]


def pins():
    return arrays.read_pins(ROOT / "netlists", sorted(CELLS))


# ------------------------------------------------------------------------------
# Bad placement lists stop the build
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("overlap", "overlaps tuvex__tap_1, which ends at 1.44 um"),
    ("gap", "gap from 2.88 to 3.36 um"),
    ("unknown", "unknown cell nokit__inv_1"),
    ("offsite", "x = 0.24 um is off the 0.48 um site grid"),
    ("same_orientation", "rows 0 and 1 have the same orientation"),
    ("mixed_row", "row 0 mixes N/FN with FS/S"),
    ("open_end", "row 0 has tuvex__inv_1 at its right end, not a tap"),
    ("far_from_tap", "reaches 15.12 um from a tap contact"),
    ("apart", "rows 0 and 1 do not meet"),
    ("two words", "letters, digits and underscores"),
    ("no_reason", "needs a reason"),
    ("no_tap", "row 0 has no tap"),
    ("entry_shape", "expected [cell, x in um, orientation]"),
    ("orientation", "unknown orientation R90"),
    ("no_rows", "no rows"),
    ("garbled", "not valid TOML"),
])
def test_bad_list_stops_with_a_message(widths, case, message):
    with pytest.raises(arrays.ArrayError, match=message.replace("[", r"\[").replace(".", r"\.")):
        arrays.read_list(CASES / "bad" / f"{case}.toml", widths, RULES)


def test_missing_list_stops(widths, tmp_path):
    with pytest.raises(arrays.ArrayError, match="does not exist"):
        arrays.read_list(tmp_path / "none.toml", widths, RULES)


def test_missing_gds_stops(tmp_path):
    with pytest.raises(arrays.ArrayError, match="run make cells"):
        arrays.read_library(tmp_path, ["tuvex__inv_1"])


def test_cdl_without_its_subcircuit_stops(tmp_path):
    (tmp_path / "tuvex__inv_1.cdl").write_text(".SUBCKT tuvex__inv_2 A Y\n.ENDS\n")
    with pytest.raises(arrays.ArrayError, match="no .SUBCKT tuvex__inv_1"):
        arrays.read_pins(tmp_path, ["tuvex__inv_1"])


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert layout_main(["--out", str(out)]) == 0
    return out


def run(gds, tmp_path, *lists):
    return arrays.main([*map(str, lists), "--gds", str(gds), "--out", str(tmp_path / "gds"),
                        "--cdl", str(tmp_path / "cdl")])


def test_command_line_fails_on_a_bad_list(gds, tmp_path, capsys):
    assert run(gds, tmp_path, CASES / "good" / "three_rows.toml", CASES / "bad" / "gap.toml") == 1
    assert "gap from 2.88 to 3.36 um" in capsys.readouterr().err
    assert not (tmp_path / "cdl").exists() and not (tmp_path / "gds").exists()


def test_command_line_refuses_two_lists_of_one_name(gds, tmp_path, capsys):
    other = tmp_path / "lists"
    other.mkdir()
    (other / "three_rows.toml").write_text((CASES / "good" / "three_rows.toml").read_text())
    assert run(gds, tmp_path, CASES / "good" / "three_rows.toml", other / "three_rows.toml") == 1
    assert "two lists name the array tuvex_array_three_rows" in capsys.readouterr().err


def test_command_line_writes_both_views(gds, tmp_path, capsys):
    assert run(gds, tmp_path, CASES / "good" / "three_rows.toml") == 0
    assert "11 instances, width 5.760 um" in capsys.readouterr().out
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "tuvex_array_three_rows.gds"))
    assert layout.top_cell().name == "tuvex_array_three_rows"
    assert (tmp_path / "cdl" / "tuvex_array_three_rows.cdl").read_text().count("\nX") == 11


# ------------------------------------------------------------------------------
# Tap reach: the worst point of a cell, between unequal taps in both orders
# ------------------------------------------------------------------------------

def test_cells_just_inside_the_reach_pass(widths):
    array = arrays.read_list(CASES / "good" / "near_tap.toml", widths, RULES)
    assert array.instances == 5


def row_of(widths, sites_left, sites_right):
    """tap, cells, tap, cells, tap: stretches of unequal length in sites."""
    entries, x = [], 0

    def put(cell):
        nonlocal x
        entries.append(arrays.Placed(cell, x, "N", widths[cell]))
        x += widths[cell]

    put(arrays.TAP)
    for _ in range(sites_left // 3):
        put("tuvex__inv_1")
    put(arrays.TAP)
    for _ in range(sites_right // 3):
        put("tuvex__inv_1")
    put(arrays.TAP)
    return arrays.Array("tuvex_array_unit", "", [entries], True, "unit")


@pytest.mark.parametrize("left, right", [(60, 3), (3, 60)])
def test_the_longer_stretch_fails_in_either_order(widths, left, right):
    with pytest.raises(arrays.ArrayError, match="15.12 um"):
        arrays.check(row_of(widths, left, right), RULES)


@pytest.mark.parametrize("left, right", [(57, 3), (3, 57)])
def test_the_shorter_stretches_pass_in_either_order(widths, left, right):
    arrays.check(row_of(widths, left, right), RULES)


def test_an_open_row_end_counts_from_one_tap(widths, tmp_path):
    case = tmp_path / "open.toml"
    text = 'filled = false\nreason = "unit"\nrows = [\n    [{row}],\n]\n'
    row = '["tuvex__tap_1", 0.0, "N"], ["tuvex__dff_tg_1", 1.44, "N"]'
    case.write_text(text.format(row=row))
    arrays.read_list(case, widths, RULES)        # 13.68 um from the contact
    case.write_text(text.format(row=row + ', ["tuvex__inv_1", 14.4, "N"]'))
    with pytest.raises(arrays.ArrayError, match="15.12 um"):
        arrays.read_list(case, widths, RULES)


# ------------------------------------------------------------------------------
# A three-row list: width, instances and views
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def three(widths):
    return arrays.read_list(CASES / "good" / "three_rows.toml", widths, RULES)


def test_three_rows_give_width_and_instance_count(three):
    assert three.name == "tuvex_array_three_rows"
    assert three.instances == 11
    assert three.width == 5760
    assert [len(row) for row in three.rows] == [4, 4, 3]


def test_three_rows_layout(library, three):
    layout = arrays.build_layout(three, library[0], RULES)
    top = layout.cell(three.name)
    assert top.child_instances() == 11
    boundary = layout.layer(*layers.BOUNDARY)
    box = top.bbox_per_layer(boundary)
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 5760, 3 * RULES.template.height)
    # every instance sits on its own place, whatever its orientation
    places = set()
    for instance in top.each_inst():
        cell = instance.cell
        places.add((cell.name, instance.bbox_per_layer(boundary).left,
                    instance.bbox_per_layer(boundary).bottom))
    expected = {(cell.cell, cell.x, r * RULES.template.height)
                for r, row in enumerate(three.rows) for cell in row}
    assert places == expected


def test_orientation_transforms():
    # FN mirrors in x about the cell's own box; FS flips about the rail; S does both
    place = arrays.Placed
    assert arrays.transform(place("tuvex__tie_1", 2880, "FN", 1440), 0, 4070) \
        == db.Trans(2, True, 4320, 0)
    assert arrays.transform(place("tuvex__inv_1", 0, "FS", 1440), 4070, 4070) \
        == db.Trans(0, True, 0, 8140)
    assert arrays.transform(place("tuvex__inv_1", 0, "S", 1440), 4070, 4070) \
        == db.Trans(2, False, 1440, 8140)


def test_three_rows_rails_are_labelled(library, three):
    layout = arrays.build_layout(three, library[0], RULES)
    label = layout.layer(*layers.MET1_LABEL)
    texts = sorted((shape.text.y, shape.text.x, shape.text.string)
                   for shape in layout.cell(three.name).shapes(label).each())
    h, half = RULES.template.height, SITE // 2
    # both rails of every row, at the row's first site
    assert texts == [(0, half, "VGND"), (h, half, "VPWR"), (h, half, "VPWR"),
                     (2 * h, half, "VGND"), (2 * h, 1440 + half, "VGND"),
                     (3 * h, 1440 + half, "VPWR")]


def test_three_rows_cdl(three):
    text = arrays.cdl(three, pins())
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == 11
    assert ".SUBCKT tuvex_array_three_rows VGND VPWR" in text
    assert "Xr0c1 Xr0c1_A VGND VGND VPWR VPWR Xr0c1_Y tuvex__inv_1" in instances
    assert "Xr2c0 VGND VPWR tuvex__tap_1" in instances
    assert ".INCLUDE ../tuvex__tie_1.cdl" in text
    assert ".INCLUDE ../tuvex__dff_tg_1.cdl" not in text


# ------------------------------------------------------------------------------
# Junction counts
# ------------------------------------------------------------------------------

def test_catecorner_junctions_in_both_directions(widths):
    p = arrays.Placed
    # lower row: tap then inverter; upper row: inverter over the tap, then tie
    lower = [p(arrays.TAP, 0, "N", 1440), p("tuvex__inv_1", 1440, "N", 1440)]
    upper = [p("tuvex__inv_1", 0, "FS", 1440), p("tuvex__tie_1", 1440, "FS", 1440)]
    side, corner, stacked = arrays.junctions(
        arrays.Array("a", "", [lower, upper], True, "unit"), SITE)
    # tap lower left to tie upper right; inverter upper left to inverter lower
    # right, which is keyed as its mirror image
    assert corner == {("VPWR", "tuvex__tap_1:N", "tuvex__tie_1:N"): 1,
                      ("VPWR", "tuvex__inv_1:FN", "tuvex__inv_1:FN"): 1}
    assert not stacked


def test_tap_over_tap_offsets(widths):
    p = arrays.Placed
    lower = [p(arrays.TAP, 0, "FS", 1440)]
    upper = [p(arrays.TAP, 2 * SITE, "N", 1440)]
    _, _, stacked = arrays.junctions(arrays.Array("a", "", [lower, upper], False, "unit"), SITE)
    assert stacked == {("VGND", 2): 1}
    _, _, stacked = arrays.junctions(arrays.Array("a", "", [upper, lower], False, "unit"), SITE)
    assert stacked == {("VPWR", -2): 1}


# ------------------------------------------------------------------------------
# The proof's lists, their netlists and the sign-off widths
# ------------------------------------------------------------------------------

ISOLATED = [f"isolated_{part}" for part in range(array_lists.STAIRCASES)]
RUN = 2 * min(RULES.nm("LU.2"), RULES.nm("LU.3")) / SITE


def too_long(widths, left, right, between=0):
    """Whether two variants, and between sites of fill, outreach two taps."""
    sites = (widths[left[0]] + widths[right[0]] + widths[arrays.TAP]) // SITE + between
    return sites >= RUN


def apart(widths, between=0):
    """Ordered pairs of variants that no row with its own taps can abut."""
    return {(variant_key(a), variant_key(b))
            for a in array_lists.VARIANTS for b in array_lists.VARIANTS
            if too_long(widths, a, b, between)}


def proof_lists():
    return sorted(CASES.glob("*.toml"))


def test_generated_lists_are_current(tmp_path):
    assert array_lists.main(["--out", str(tmp_path)]) == 0
    for path in tmp_path.glob("*.toml"):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


def test_every_proof_list_but_pair_is_generated(tmp_path):
    assert array_lists.main(["--out", str(tmp_path)]) == 0
    generated = {path.name for path in tmp_path.glob("*.toml")}
    assert generated | {"pair.toml"} == {path.name for path in proof_lists()}
    assert "isolated.toml" not in generated


def test_committed_netlists_are_current(widths):
    for path in proof_lists():
        array = arrays.read_list(path.relative_to(ROOT), widths, RULES)
        committed = ROOT / "netlists" / "arrays" / f"{array.name}.cdl"
        assert committed.read_text() == arrays.cdl(array, pins()), committed.name


def test_every_committed_netlist_has_a_list():
    names = {f"{arrays.PREFIX}{path.stem}.cdl" for path in proof_lists()}
    assert {path.name for path in (ROOT / "netlists" / "arrays").iterdir()} == names


def test_signoff_widths_follow_the_lists(widths):
    config = tomllib.loads((ROOT / "signoff" / "arrays.toml").read_text())
    rows = {row["figure"]: row for row in config["spec"]}
    names = []
    for path in proof_lists():
        array = arrays.read_list(path, widths, RULES)
        names.append(array.name)
        row = rows[f"{array.name}.width_um"]
        expected = (array.width + 2 * RULES.template.nwell_side) / 1000
        assert row["min"] == row["max"] == pytest.approx(expected, abs=1e-9), path.name
    assert sorted(config["library"]["cells"]) == sorted(names)


def test_proof_covers_every_pair_and_offset(widths):
    found = {}
    for path in proof_lists():
        array = arrays.read_list(path, widths, RULES)
        found[path.stem] = arrays.junctions(array, SITE)
    variants = len(array_lists.VARIANTS)
    lost = len(apart(widths))
    side, corner, _ = found["abutted"]
    for orient in ("N", "FS"):
        assert len({key for key in side if key[0] == orient}) == variants ** 2 - lost
    side, corner, _ = found["catecorner"]
    for rail in ("VPWR", "VGND"):
        assert len({key for key in corner if key[0] == rail}) == variants ** 2 - lost
    for k in array_lists.OFFSETS:
        _, _, stacked = found[f"tapstub_{k}" if k >= 0 else f"tapstub_minus_{-k}"]
        assert stacked[("VPWR", k)] and stacked[("VGND", k)]
    for rail in ("VPWR", "VGND"):
        pairs = [key for stem in ISOLATED for key in found[stem][1] if key[0] == rail]
        assert len(pairs) == len(set(pairs)) == len(array_lists.STAIRCASE_VARIANTS) ** 2
    side, corner, stacked = found["pair"]
    assert corner == {("VPWR", "tuvex__inv_1:N", "tuvex__inv_1:N"): 1,
                      ("VGND", "tuvex__inv_1:FN", "tuvex__inv_1:FN"): 1}


def test_de_bruijn_holds_every_pair_once():
    order = array_lists.de_bruijn(8)
    cyclic = order + order[:1]
    pairs = list(zip(cyclic, cyclic[1:]))
    assert len(pairs) == 64 and len(set(pairs)) == 64


@pytest.mark.parametrize("lower, upper, expected", [
    # tap lower left, tap upper right, inverters in the other quarters
    ((arrays.TAP, "tuvex__inv_1"), ("tuvex__inv_1", arrays.TAP), {("VPWR", 2): 1}),
    # the other diagonal
    (("tuvex__inv_1", arrays.TAP), (arrays.TAP, "tuvex__inv_1"), {("VPWR", 2): 1}),
    # a third tap in one of the other quarters
    ((arrays.TAP, arrays.TAP), ("tuvex__inv_1", arrays.TAP), {("VPWR", 3): 1}),
    # four taps: one corner, both diagonals
    ((arrays.TAP, arrays.TAP), (arrays.TAP, arrays.TAP), {("VPWR", 4): 1}),
    # taps over taps only: no diagonal pair of taps
    ((arrays.TAP, "tuvex__inv_1"), (arrays.TAP, "tuvex__inv_1"), {}),
])
def test_tap_corners(lower, upper, expected):
    p = arrays.Placed
    rows = [[p(cell, k * 1440, orient, 1440) for k, cell in enumerate(names)]
            for names, orient in ((lower, "N"), (upper, "FS"))]
    assert arrays.tap_corners(arrays.Array("a", "", rows, True, "unit")) == expected


def test_tap_corner_with_an_empty_quarter():
    p = arrays.Placed
    rows = [[p(arrays.TAP, 0, "N", 1440)], [p(arrays.TAP, 1440, "FS", 1440)]]
    assert arrays.tap_corners(arrays.Array("a", "", rows, False, "unit")) == {("VPWR", 2): 1}


# ------------------------------------------------------------------------------
# New cells and fill in the proof's lists
# ------------------------------------------------------------------------------

def variant_key(variant):
    cell, mirror = variant
    return f"{cell}:{'FN' if mirror else 'N'}"


def test_de_bruijn_of_all_variants():
    count = len(array_lists.VARIANTS)
    order = array_lists.de_bruijn(count)
    cyclic = order + order[:1]
    assert count == 20
    assert len(set(zip(cyclic, cyclic[1:]))) == count ** 2 == len(order)


def test_every_cell_has_its_variants():
    cells = {cell for cell, _ in array_lists.VARIANTS}
    assert cells == set(CELLS)
    for cell in CELLS:
        flips = {mirror for name, mirror in array_lists.VARIANTS if name == cell}
        assert flips == ({False} if cell in arrays.MIRROR_ALIKE else {False, True}), cell


def drawn_difference(layout, name, width):
    """Drawing layers on which the cell differs from its own mirror image."""
    cell = layout.cell(name)
    out = []
    for layer in (layers.NWELL, layers.DIFF, layers.TAP, layers.POLY, layers.LICON, layers.LI1,
                  layers.MCON, layers.MET1, layers.VIA, layers.MET2, layers.NSDM, layers.PSDM,
                  layers.NPC, layers.HVI, layers.HVNTM, layers.AREAID_SC, layers.BOUNDARY):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        if not (region ^ region.transformed(db.Trans(2, True, width, 0))).is_empty():
            out.append(layer)
    return out


def test_fills_are_their_own_mirror_image(library):
    layout, widths = library
    for fill in arrays.FILLS:
        assert drawn_difference(layout, fill, widths[fill]) == [], fill
    assert drawn_difference(layout, "tuvex__inv_1", widths["tuvex__inv_1"])


def test_a_fill_keys_unmirrored():
    p = arrays.Placed
    assert p("tuvex__fill_2", 0, "FN", 960).variant() == "tuvex__fill_2:N"
    assert p("tuvex__fill_2", 0, "N", 960).variant(True) == "tuvex__fill_2:N"
    assert p("tuvex__buf_1", 0, "N", 2400).variant(True) == "tuvex__buf_1:FN"


def test_turned_keeps_width_and_moves_every_tap(widths):
    variants = array_lists.VARIANTS
    once = [array_lists.turned(v) for v in variants]
    assert sorted(once) == sorted(variants)
    for variant, other in zip(variants, once):
        assert widths[variant[0]] == widths[other[0]], variant
    for variant in variants:
        if variant[0] == arrays.TAP:
            assert array_lists.turned(variant)[0] != arrays.TAP
            assert array_lists.turned(array_lists.turned(variant))[0] != arrays.TAP
    for mirror in (False, True):
        assert array_lists.turned((array_lists.DFF, mirror)) == (array_lists.DFF_C2MOS, mirror)
        assert array_lists.turned((array_lists.DFF_C2MOS, mirror)) == (array_lists.DFF, mirror)
        tspc = (array_lists.DFF_TSPC, mirror)
        assert array_lists.turned(tspc) == tspc


@pytest.mark.parametrize("count, expected", [
    (0, []),
    (1, ["tuvex__fill_1"]),
    (3, ["tuvex__fill_2", "tuvex__fill_1"]),
    (7, ["tuvex__fill_4", "tuvex__fill_2", "tuvex__fill_1"]),
    (8, ["tuvex__fill_8"]),
    (9, ["tuvex__fill_8", "tuvex__fill_1"]),
])
def test_filler_takes_the_widest_first(widths, count, expected):
    sites = {name: width // SITE for name, width in widths.items()}
    assert [cell for cell, _ in array_lists.filler(count, sites)] == expected


def test_a_tap_column_keeps_the_run_before_it(widths):
    sites = {name: width // SITE for name, width in widths.items()}
    gap = (array_lists.FILL_1, False)
    run = 2 * min(RULES.nm("LU.2"), RULES.nm("LU.3")) / SITE
    cells = [array_lists.INV, array_lists.DFF, array_lists.DFF, array_lists.BUF, array_lists.DFF,
             array_lists.DFF, array_lists.TIE]
    columns = array_lists.framed([((gap, (cell, False)),) for cell in cells], run, sites)
    row = [cell for cell, _ in array_lists.row_of(columns, 0)]
    assert row[0] == row[-1] == arrays.TAP and row.count(arrays.TAP) > 2
    for left, right in zip(cells, cells[1:]):
        assert any(row[k:k + 3] == [left, array_lists.FILL_1, right] for k in range(len(row)))
    stretch = 0
    for cell in row:
        stretch = 0 if cell == arrays.TAP else stretch + sites[cell]
        assert stretch + sites[arrays.TAP] < run


@pytest.mark.parametrize("last, kept", [(30, False), (29, True)])
def test_a_tap_column_keeps_the_run_before_it_only_if_both_fit(last, kept):
    # after the taps, 30 sites and last sites stretch 63 or 62 sites between
    # tap contacts, past and just under the run of 62.5
    sites = {arrays.TAP: 3, "a": 10, "b": 30, "c": last}
    columns = [(((name, False),),) for name in ("a", "b", "c")]
    row = [cell for cell, _ in array_lists.row_of(array_lists.framed(columns, RUN, sites), 0)]
    tap = arrays.TAP
    if kept:
        assert row == [tap, "a", "b", tap, "b", "c", tap]
    else:
        assert row == [tap, "a", "b", tap, "c", tap]


def test_pairs_apart_are_the_tspc_beside_a_flip_flop(widths):
    flops = {array_lists.DFF, array_lists.DFF_C2MOS, array_lists.DFF_TSPC}
    expected = {(variant_key(a), variant_key(b))
                for a in array_lists.VARIANTS for b in array_lists.VARIANTS
                if {a[0], b[0]} <= flops and array_lists.DFF_TSPC in (a[0], b[0])}
    assert apart(widths) == apart(widths, 2) == expected
    assert len(expected) == 20


def test_pairs_apart_are_taps_apart_in_the_long_arrays(widths):
    for stem in ("abutted", "catecorner"):
        row = proof_array(widths, stem).rows[0]
        for left, right in zip(row, row[1:]):
            assert (left.variant(), right.variant()) not in apart(widths), stem


def test_the_tspc_beside_a_tg_flip_flop_outreaches_two_taps(widths, tmp_path):
    tap, tg, tspc = widths[arrays.TAP], widths[array_lists.DFF], widths[array_lists.DFF_TSPC]
    row = [f'["{cell}", {x / 1000:.2f}, "N"]' for cell, x in (
        (arrays.TAP, 0), (array_lists.DFF, tap), (array_lists.DFF_TSPC, tap + tg),
        (arrays.TAP, tap + tg + tspc))]
    case = tmp_path / "apart.toml"
    case.write_text(f"rows = [\n    [{', '.join(row)}],\n]\n")
    reach = (tap + tg + tspc) / 2
    with pytest.raises(arrays.ArrayError, match=f"{reach / 1000:.2f} um"):
        arrays.read_list(case, widths, RULES)


def test_staircase_variants_are_those_an_open_row_end_can_hold(widths):
    limit = min(RULES.nm("LU.2"), RULES.nm("LU.3"))
    held = [v for v in array_lists.VARIANTS if widths[v[0]] + widths[arrays.TAP] / 2 < limit]
    assert array_lists.STAIRCASE_VARIANTS == held
    assert len(held) == 18 and len(held) % array_lists.STAIRCASES == 0


def test_the_tspc_at_an_open_row_end_is_refused(widths, tmp_path):
    tap, tspc = widths[arrays.TAP], widths[array_lists.DFF_TSPC]
    case = tmp_path / "open.toml"
    row = f'["tuvex__tap_1", 0.0, "N"], ["tuvex__dff_tspc_1", {tap / 1000:.2f}, "N"]'
    case.write_text(f'filled = false\nreason = "unit"\nrows = [\n    [{row}],\n]\n')
    with pytest.raises(arrays.ArrayError, match=f"{(tap / 2 + tspc) / 1000:.2f} um"):
        arrays.read_list(case, widths, RULES)


def test_lists_need_a_rule_table(tmp_path, capsys):
    assert array_lists.main(["--out", str(tmp_path / "out"), "--rules",
                             str(tmp_path / "absent.toml")]) == 1
    assert "does not exist" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[rule\n")
    assert array_lists.main(["--out", str(tmp_path / "out"), "--rules", str(garbled)]) == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def proof_array(widths, stem):
    return arrays.read_list(CASES / f"{stem}.toml", widths, RULES)


def test_every_pair_with_fill_1_between(widths):
    array = proof_array(widths, "spaced")
    expected = {(variant_key(a), variant_key(b))
                for a in array_lists.VARIANTS for b in array_lists.VARIANTS} - apart(widths, 2)
    for orient, rows in (("N", array.rows[0::2]), ("FS", array.rows[1::2])):
        found = set()
        for row in rows:
            for left, middle, right in zip(row, row[1:], row[2:]):
                if middle.cell == array_lists.FILL_1:
                    found.add((left.variant(), right.variant()))
        assert expected <= found, orient


def test_every_pair_of_new_cells_with_fill_1_between(widths):
    array = proof_array(widths, "spaced")
    new = [v for v in array_lists.VARIANTS
           if v[0] in (array_lists.BUF, array_lists.CLKBUF, array_lists.DFF_C2MOS,
                       array_lists.DFF_TSPC)
           or v[0] in arrays.FILLS]
    row = [(cell.cell, cell.mirrored) for cell in array.rows[0]]
    triples = set(zip(row, row[1:], row[2:]))
    for a in new:
        for b in new:
            if not too_long(widths, a, b, 2):
                assert (a, (array_lists.FILL_1, False), b) in triples, (a, b)


@pytest.mark.parametrize("stem", ["abutted", "catecorner", "beside", "spaced"])
def test_every_variant_is_placed(widths, stem):
    array = proof_array(widths, stem)
    placed = {(cell.cell, cell.mirrored) for row in array.rows for cell in row}
    assert set(array_lists.VARIANTS) <= placed


@pytest.mark.parametrize("stem", ISOLATED)
def test_every_staircase_variant_is_placed(widths, stem):
    array = proof_array(widths, stem)
    placed = {(cell.cell, cell.mirrored) for row in array.rows for cell in row}
    assert placed == set(array_lists.STAIRCASE_VARIANTS)


def test_beside_puts_every_cell_between_taps(widths):
    row = proof_array(widths, "beside").rows[0]
    others = {(cell.cell, cell.mirrored) for cell in row if cell.cell != arrays.TAP}
    assert others == {v for v in array_lists.VARIANTS if v[0] != arrays.TAP}
    for left, cell, right in zip(row, row[1:], row[2:]):
        if cell.cell != arrays.TAP:
            assert left.cell == right.cell == arrays.TAP


@pytest.mark.parametrize("k", array_lists.OFFSETS)
def test_tapstub_arrays_are_filled_rectangles(widths, k):
    array = proof_array(widths, f"tapstub_{k}" if k >= 0 else f"tapstub_minus_{-k}")
    assert array.filled
    assert {(row[0].x, row[-1].end) for row in array.rows} == {(0, array.width)}
    assert array.width == (18 + 2 * abs(k)) * SITE
    _, _, stacked = arrays.junctions(array, SITE)
    assert stacked[("VPWR", k)] >= 1 and stacked[("VGND", k)] >= 1
    # the stub's first tap in each row stands k sites right of the one below
    stubs = [next(cell.x for cell in row if cell.cell == "tuvex__inv_1") - 3 * SITE
             for row in array.rows]
    assert [b - a for a, b in zip(stubs, stubs[1:])] == [k * SITE, k * SITE]


# ------------------------------------------------------------------------------
# Isolated staircases
# ------------------------------------------------------------------------------

def test_staircases_share_out_every_pair_once():
    variants = array_lists.STAIRCASE_VARIANTS
    parts = [array_lists.staircase_pairs(part) for part in range(array_lists.STAIRCASES)]
    everything = [pair for part in parts for pair in part]
    assert sorted(everything) == sorted((a, b) for a in variants for b in variants)
    assert len(set(everything)) == len(everything)
    for part in parts:
        assert len(part) == len(variants) ** 2 // array_lists.STAIRCASES
        for side in (0, 1):
            count = Counter(pair[side] for pair in part)
            assert set(count) == set(variants)
            assert set(count.values()) == {len(variants) // array_lists.STAIRCASES}


def test_every_pair_meets_only_at_a_corner_in_one_staircase(widths):
    found = Counter()
    for stem in ISOLATED:
        array = proof_array(widths, stem)
        assert array.rows[0][0].cell == array.rows[-1][-1].cell == arrays.TAP
        for row in array.rows:
            assert len(row) == 3 and row[1].cell == arrays.TAP, stem
        for lower, upper in zip(array.rows, array.rows[1:]):
            assert upper[0].x == lower[-1].end, stem
            meetings = [quarters for _, *quarters in arrays.corners(lower, upper)
                        if (quarters[0] and quarters[3]) or (quarters[1] and quarters[2])]
            # lower left and upper right only, the other two quarters empty
            assert len(meetings) == 1, stem
            lower_left, lower_right, upper_left, upper_right = meetings[0]
            assert lower_right is None and upper_left is None, stem
            found[(arrays.rail_above(lower), lower_left.variant(), upper_right.variant())] += 1
    variants = [variant_key(v) for v in array_lists.STAIRCASE_VARIANTS]
    assert set(found) == {(rail, a, b) for rail in ("VPWR", "VGND")
                          for a in variants for b in variants}
    assert set(found.values()) == {1}


def test_staircases_are_of_one_width_near_1000_um(widths):
    spans = [proof_array(widths, stem).width for stem in ISOLATED]
    assert len(set(spans)) == 1
    assert 900_000 < spans[0] < 1_100_000
