# ==============================================================================
# __main__.py  characterise cells and write Liberty per corner
# ==============================================================================

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tuvex.characterise import cells, deck, measure
from tuvex.spice import corners
from tuvex.views import liberty


class RunError(Exception):
    pass


def run(cell, corner, folder, extracted):
    """One ngspice process for one cell at one corner, in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    begin = time.monotonic()
    try:
        models = corners.section(corner.process, corners.library())
    except corners.CornerError as error:
        raise RunError(f"{cell.name} at {corner.name}: {error}") from None
    (folder / "deck.sp").write_text(deck.deck(cell, corner, models, extracted.resolve()))

    with open(folder / "deck.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "deck.log").read_text(errors="replace")
    if status != 0:
        raise RunError(f"{cell.name} at {corner.name}: ngspice exited {status}, see {folder / 'deck.log'}")
    figures = measure.results(cell, corner, text)
    (folder / "results.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures, time.monotonic() - begin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="netlists")
    parser.add_argument("--runs", default="build/characterise", help="run folders")
    parser.add_argument("--lib", default="build/lib", help="Liberty folder")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    begin = time.monotonic()
    try:
        corner_list = cells.read_corners()
        library = [cells.read_cell(name, args.extracted, args.gds, args.netlists) for name in args.cells]
    except cells.CellError as error:
        print(f"tuvex.characterise: {error}", file=sys.stderr)
        return 1

    # one process per cell and corner
    jobs = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in corner_list:
            for cell in library:
                folder = Path(args.runs) / corner.name / cell.name
                extracted = Path(args.extracted) / f"{cell.name}.spice"
                jobs[corner.name, cell.name] = pool.submit(run, cell, corner, folder, extracted)

    failed = False
    results = {}
    for (corner_name, cell_name), job in jobs.items():
        try:
            figures, seconds = job.result()
        except (RunError, measure.MeasureError, deck.DeckError, OSError) as error:
            print(f"tuvex.characterise: {error}", file=sys.stderr)
            failed = True
            continue
        results.setdefault(corner_name, []).append(figures)
        print(f"{cell_name:<20} {corner_name:<14} {seconds:6.1f} s")
    if failed:
        return 1

    # one Liberty file per corner
    for corner in corner_list:
        path = Path(args.lib) / f"tuvex__{corner.name}.lib"
        liberty.write(corner, results[corner.name], path)
        print(f"wrote {path}")
    print(f"characterisation took {time.monotonic() - begin:.1f} s with {args.jobs} jobs "
          f"on {len(os.sched_getaffinity(0))} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
