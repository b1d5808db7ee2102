# ==============================================================================
# corners.py  written-out model includes of a process corner
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class CornerError(Exception):
    pass


def library():
    """The kit's combined model library under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    return Path(root) / LIBRARY


# ------------------------------------------------------------------------------
# Library sections
# ------------------------------------------------------------------------------

def section(corner, path):
    """The .param and .include lines of one corner, includes made absolute.

    A .lib on the combined library makes ngspice parse every section of it at
    each start (about 9 s), so the decks include the lines of one section.
    """
    if corner not in CORNERS:
        raise CornerError(f"{corner}: not a process corner ({', '.join(CORNERS)})")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CornerError(f"{path}: {error.strerror}") from None

    lines = []
    found = False
    inside = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        keyword = words[0].lower()

        # section bounds
        if keyword == ".lib" and len(words) == 2 and inside is None:
            inside = words[1]
            if inside == corner:
                if found:
                    raise CornerError(f"{where}: second section {corner}")
                found = True
            continue
        if keyword == ".endl":
            if inside is None or (len(words) > 1 and words[1] != inside):
                raise CornerError(f"{where}: '{line.strip()}' closes no open section")
            inside = None
            continue
        if inside is None:
            raise CornerError(f"{where}: '{line.strip()}' outside any section")
        if inside != corner:
            continue

        # lines of the corner
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            target = os.path.normpath(path.parent.absolute() / words[1].strip("'\""))
            if not Path(target).is_file():
                raise CornerError(f"{where}: included file {target} is missing")
            lines.append(f".include {target}")
        else:
            raise CornerError(f"{where}: cannot parse '{line.strip()}' in section {corner}")

    if inside is not None:
        raise CornerError(f"{path}: section {inside} has no .endl")
    if not found:
        raise CornerError(f"{path}: no section {corner}")
    if not any(line.startswith(".include") for line in lines):
        raise CornerError(f"{path}: section {corner} includes no model file")
    return lines


def write(corner, out, path=None):
    path = Path(path) if path else library()
    lines = section(corner, path)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    header = [f"* {out.name}  {corner} models of {path}",
              "* written by python -m tuvex.spice.corners"]
    out.write_text("\n".join(header + lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuvex.spice.corners")
    parser.add_argument("corner", help=", ".join(CORNERS))
    parser.add_argument("out", help="include file to write")
    parser.add_argument("--library", help="combined model library (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        write(args.corner, args.out, args.library)
    except CornerError as error:
        print(f"tuvex.spice.corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
