# ==============================================================================
# test_block.py  routed block's instance check and flow guard
# ==============================================================================

import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from tuvex.proof import block

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "block"
FAULTS = Path(__file__).parent / "faults"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_committed_block_instances():
    found = block.source_instances(ROOT / "flow" / "block" / "tuvex_block.v")
    counts = {cell: list(found.values()).count(cell) for cell in set(found.values())}
    assert counts == {"tuvex__dff_tg_1": 10, "tuvex__dff_c2mos_1": 4, "tuvex__dff_tspc_1": 3,
                      "tuvex__buf_1": 14, "tuvex__inv_1": 28, "tuvex__tie_1": 1}


def test_source_skips_comments_and_keywords():
    found = block.source_instances(CASES / "tiny.v")
    assert found == {"ff0": "tuvex__dff_tg_1", "buf0": "tuvex__buf_1", "inv0": "tuvex__inv_1"}


def test_source_with_no_instance_fails(tmp_path):
    path = write(tmp_path, "empty.v", "module empty (input wire a);\nendmodule\n")
    with pytest.raises(block.BlockError, match="no instance"):
        block.source_instances(path)


def test_source_with_a_name_twice_fails(tmp_path):
    text = (CASES / "tiny.v").read_text().replace("buf0 (", "ff0 (")
    with pytest.raises(block.BlockError, match="ff0 is declared twice"):
        block.source_instances(write(tmp_path, "twice.v", text))


def test_def_components_and_die():
    size, found = block.def_components(CASES / "placed.def")
    assert size == (20.16, 12.21)
    assert found["inv0"] == "tuvex__inv_1"
    assert len(found) == 5


@pytest.mark.parametrize("edit, message", [
    (("COMPONENTS 5 ;", "COMPONENTS 6 ;"), "declares 6 but lists 5"),
    (("UNITS DISTANCE MICRONS 1000 ;\n", ""), "no UNITS section"),
    (("DIEAREA", "DIE_AREA"), "no DIEAREA section"),
    (("END COMPONENTS", "END COMPS"), "no COMPONENTS section"),
    (("- buf0 tuvex__buf_1", "- buf0"), "unparsed component line"),
])
def test_garbled_def_fails(tmp_path, edit, message):
    text = (CASES / "placed.def").read_text().replace(*edit)
    with pytest.raises(block.BlockError, match=message):
        block.def_components(write(tmp_path, "garbled.def", text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(block.BlockError, match="does not exist"):
        block.def_components(tmp_path / "absent.def")
    with pytest.raises(block.BlockError, match="does not exist"):
        block.source_instances(tmp_path / "absent.v")


# ------------------------------------------------------------------------------
# Lost instances
# ------------------------------------------------------------------------------

def test_kept_instances_pass_with_extra_cells():
    source = {"ff0": "tuvex__dff_tg_1", "buf0": "tuvex__buf_1"}
    placed = {"buf0": "tuvex__buf_1", "ff0": "tuvex__dff_tg_1", "input1": "tuvex__buf_1"}
    assert block.lost(source, placed) == []


def test_missing_instance_is_lost():
    source = {"ff0": "tuvex__dff_tg_1", "buf0": "tuvex__buf_1"}
    assert block.lost(source, {"ff0": "tuvex__dff_tg_1"}) == ["buf0 (tuvex__buf_1) is missing"]


def test_exchanged_cell_is_lost():
    source = {"buf0": "tuvex__buf_1"}
    assert block.lost(source, {"buf0": "tuvex__clkbuf_1"}) == ["buf0 is tuvex__clkbuf_1, not tuvex__buf_1"]


def test_main_passes_and_reports(capsys):
    status = block.main(["--verilog", str(CASES / "tiny.v"), "--def", str(CASES / "placed.def")])
    out = capsys.readouterr().out
    assert status == 0
    assert "die 20.160 x 12.210 um, 5 instances" in out
    assert "block: all 3 structural instances kept" in out


def test_main_fails_on_a_lost_instance(tmp_path, capsys):
    text = (CASES / "placed.def").read_text()
    text = text.replace("COMPONENTS 5 ;", "COMPONENTS 4 ;").replace(
        "    - buf0 tuvex__buf_1 + PLACED ( 13440 4070 ) N ;\n", "")
    path = write(tmp_path, "lost.def", text)
    assert block.main(["--verilog", str(CASES / "tiny.v"), "--def", str(path)]) == 1
    assert "buf0 (tuvex__buf_1) is missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Nothing written under $FLOW_HOME
# ------------------------------------------------------------------------------

def flow_home_check(flow_home, stamp):
    return subprocess.run(
        ["make", "-s", "--no-print-directory", "flow-home-check",
         f"FLOW_HOME={flow_home}", f"STAMP={stamp}"],
        cwd=ROOT, capture_output=True, text=True)


def test_flow_home_untouched_passes(tmp_path):
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("")
    stamp = tmp_path / "started"
    stamp.write_text("")
    old = time.time() - 60
    os.utime(home / "Makefile", (old, old))
    os.utime(home, (old, old))
    result = flow_home_check(home, stamp)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "nothing written" in result.stdout


def test_flow_home_written_fails(tmp_path):
    home = tmp_path / "flow"
    home.mkdir()
    stamp = tmp_path / "started"
    stamp.write_text("")
    old = time.time() - 60
    os.utime(stamp, (old, old))
    os.utime(home, (old - 10, old - 10))
    (home / "objects").write_text("written by a flow")
    result = flow_home_check(home, stamp)
    assert result.returncode != 0
    assert "the flow wrote under" in result.stdout and "objects" in result.stdout


def test_flow_home_missing_fails(tmp_path):
    stamp = tmp_path / "started"
    stamp.write_text("")
    result = flow_home_check(tmp_path / "absent", stamp)
    assert result.returncode != 0 and "is not a folder" in result.stdout


def test_flow_home_without_stamp_fails(tmp_path):
    result = flow_home_check(tmp_path, tmp_path / "absent")
    assert result.returncode != 0 and "no stamp" in result.stdout


# ------------------------------------------------------------------------------
# Planted fault: the block without dont_touch (design review DR6)
# ------------------------------------------------------------------------------

def test_block_without_dont_touch_loses_buffers(tmp_path):
    """The flow's remove_buffers deletes the structural buffers once the block
    drops dont_touch, and tuvex.proof.block reports them. Runs the flow to placement
    only, on a copy with the patch applied."""
    for needed in (ROOT / "build" / "flow" / "tuvex_cells.lef", ROOT / "build" / "gds" / "tuvex__buf_1.gds"):
        assert needed.is_file(), f"{needed} is missing: run make cells first"
    assert (FLOW_HOME / "Makefile").is_file(), f"no OpenROAD-flow-scripts in {FLOW_HOME}"

    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "flow", copy / "flow")
    for shared in ("lef", "lib", "build"):
        (copy / shared).symlink_to(ROOT / shared)
    subprocess.run(["git", "apply", str(FAULTS / "block_no_dont_touch.patch")],
                   cwd=copy, check=True)

    work = tmp_path / "work"
    work.mkdir()
    flow = subprocess.run(
        ["make", "-f", str(FLOW_HOME / "Makefile"), f"FLOW_HOME={FLOW_HOME}",
         f"PLATFORM_DIR={copy / 'flow' / 'platform'}", f"WORK_HOME={work}",
         f"DESIGN_CONFIG={copy / 'flow' / 'block' / 'config.mk'}", "NUM_CORES=1", "place"],
        cwd=work, capture_output=True, text=True)
    assert flow.returncode == 0, flow.stdout[-3000:] + flow.stderr[-3000:]
    assert "RSZ-0026" in flow.stdout

    results = work / "results" / "tuvex" / "tuvex_block" / "base"
    script = tmp_path / "write_def.tcl"
    script.write_text(f"read_db {results / '3_place.odb'}\nwrite_def {tmp_path / 'placed.def'}\n")
    subprocess.run(["openroad", "-no_init", "-exit", str(script)], check=True, capture_output=True)

    status = block.main(["--verilog", str(copy / "flow" / "block" / "tuvex_block.v"),
                         "--def", str(tmp_path / "placed.def")])
    assert status == 1
