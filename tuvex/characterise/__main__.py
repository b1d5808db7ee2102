# ==============================================================================
# __main__.py  characterise cells and write Liberty per corner
# ==============================================================================

import argparse
import json
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from tuvex.characterise import cells, deck, measure, search
from tuvex.spice import corners
from tuvex.views import liberty


class RunError(Exception):
    pass


def models(cell, corner):
    try:
        return corners.section(corner.process, corners.library())
    except corners.CornerError as error:
        raise RunError(f"{cell.name} at {corner.name}: {error}") from None


def tables(cell, corner, folder, extracted):
    """The table deck of one cell at one corner in its own folder, as its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.deck(cell, corner, models(cell, corner), extracted.resolve()))

    with open(folder / "deck.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "deck.log").read_text(errors="replace")
    if status != 0:
        raise RunError(f"{cell.name} at {corner.name}: ngspice exited {status}, see {folder / 'deck.log'}")
    return text


@dataclass(frozen=True)
class Searched:
    table:  list
    trials: int


def references(cell, corner, folder, extracted):
    """The reference trials that every search of the cell and corner shares."""
    delays, trials, _ = search.references(cell, corner, models(cell, corner), folder, extracted.resolve())
    return Searched(delays, trials)


def constraint(cell, corner, kind, edge, folder, extracted, delays, setup=None):
    """One search session, as its table and trial count."""
    table, trials, _ = search.run(cell, corner, kind, edge, models(cell, corner), folder, extracted.resolve(),
                                  delays.table, setup.table if setup else None)
    return Searched(table, trials)


# ------------------------------------------------------------------------------
# Process pool
# ------------------------------------------------------------------------------

FAILURES = (RunError, deck.DeckError, search.SearchError, OSError)


def job_name(key):
    _, _, kind, edge = key
    return f"{kind} {edge}" if edge else kind


def progress(count, total, key, seconds):
    """One line for a finished job: count, cell, corner, job and seconds, or failed."""
    corner, cell, _, _ = key
    width = len(str(total))
    took = "failed" if seconds is None else f"{seconds:6.1f} s"
    return f"[{count:>{width}}/{total}] {cell:<20} {corner:<14} {job_name(key):<20} {took}"


def trial_count(result):
    """The trials of a search job, to follow its progress line."""
    return f" {result.trials:5d} trials" if isinstance(result, Searched) else ""


class Skipped(Exception):
    pass


def timed(stop, function, *args):
    """A job as (result, seconds), or Skipped once another has failed."""
    if stop.is_set():
        raise Skipped
    begin = time.monotonic()
    try:
        result = function(*args)
    except BaseException:
        stop.set()
        raise
    return result, time.monotonic() - begin


def run_jobs(jobs, workers):
    """Run {key: (function, args)} or {key: (function, args, after)} in a pool
    and print a line as each job ends.

    A job with after, a tuple of keys, starts once those jobs have ended, and
    takes their results as last arguments. Jobs start in the order given, each
    as soon as a worker is free and the jobs it needs have ended.

    Returns {key: (result, seconds)}, or None once a job has failed.
    """
    stop = threading.Event()
    waiting = list(jobs)
    running = {}
    done = {}
    failed = False
    finished = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while waiting or running:

            # start every job that can
            for key in list(waiting):
                if len(running) >= workers or failed:
                    break
                function, args, *after = jobs[key]
                after = after[0] if after else ()
                if any(need not in done for need in after):
                    continue
                args = (*args, *(done[need][0] for need in after))
                waiting.remove(key)
                running[pool.submit(timed, stop, function, *args)] = key
            if not running:
                break

            # report the jobs that have ended
            ended, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in ended:
                key = running.pop(future)
                try:
                    done[key] = future.result()
                except Skipped:
                    continue
                except FAILURES as error:
                    finished += 1
                    print(progress(finished, len(jobs), key, None), flush=True)
                    print(f"tuvex.characterise: {error}", file=sys.stderr, flush=True)
                    failed = True
                    continue
                except BaseException:
                    stop.set()
                    for other in running:
                        other.cancel()
                    raise
                finished += 1
                result, seconds = done[key]
                print(progress(finished, len(jobs), key, seconds) + trial_count(result), flush=True)

    if failed:
        skipped = len(jobs) - finished
        if skipped:
            print(f"tuvex.characterise: {skipped} of {len(jobs)} jobs not run after the failure",
                  file=sys.stderr, flush=True)
        return None
    if waiting:
        raise RunError(f"{len(waiting)} of {len(jobs)} jobs need a job that is not in the pool")
    return {key: done[key] for key in jobs}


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

    # one process per cell and corner, and per constraint of a flip-flop
    jobs = {}
    for corner in corner_list:
        for cell in library:
            folder = Path(args.runs) / corner.name / cell.name
            extracted = Path(args.extracted) / f"{cell.name}.spice"
            jobs[corner.name, cell.name, "tables", ""] = (tables, (cell, corner, folder, extracted))
            if cell.flop:
                shared = (corner.name, cell.name, "references", "")
                jobs[shared] = (references, (cell, corner, folder / "references", extracted))
                for kind, edges in search.KINDS.items():
                    for edge in edges:
                        after = (shared,)
                        if kind == "hold_rising":
                            after += ((corner.name, cell.name, "setup_rising", edge),)
                        jobs[corner.name, cell.name, kind, edge] = (
                            constraint, (cell, corner, kind, edge, folder / f"{kind}_{edge}", extracted), after)

    # longest first: a flip-flop's table deck, then its references and searches, then the other cells
    flops = {cell.name for cell in library if cell.flop}
    rank = {"tables": 0, "references": 1}
    jobs = dict(sorted(jobs.items(), key=lambda item: (item[0][1] not in flops, rank.get(item[0][2], 2))))

    print(f"tuvex.characterise: {len(jobs)} jobs, {len(library)} cells at {len(corner_list)} corners, "
          f"{args.jobs} at a time", flush=True)
    done = run_jobs(jobs, args.jobs)
    if done is None:
        return 1

    failed = False
    results = {}
    for corner in corner_list:
        for cell in library:
            parts = {key[2:]: value for key, value in done.items() if key[:2] == (corner.name, cell.name)}
            text, _ = parts.pop(("tables", ""))
            constraints = None
            if cell.flop:
                constraints = {"slews": [slew * 1e-9 for slew in search.SLEWS_NS]}
                for (kind, edge), (found, _) in parts.items():
                    if kind in search.KINDS:
                        constraints.setdefault(kind, {})[edge] = found.table
            try:
                figures = measure.results(cell, corner, text, constraints)
            except measure.MeasureError as error:
                print(f"tuvex.characterise: {error}", file=sys.stderr)
                failed = True
                continue
            folder = Path(args.runs) / corner.name / cell.name
            (folder / "results.json").write_text(json.dumps(figures, indent=1) + "\n")
            results.setdefault(corner.name, []).append(figures)
            seconds = [value[1] for key, value in done.items() if key[:2] == (corner.name, cell.name)]
            trials = sum(found.trials for found, _ in parts.values())
            print(f"{cell.name:<20} {corner.name:<14} {sum(seconds):6.1f} s in {len(seconds)} "
                  f"{'run' if len(seconds) == 1 else 'runs'}, the longest {max(seconds):.1f} s"
                  + (f", {trials} search trials" if parts else ""))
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
