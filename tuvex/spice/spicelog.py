# ==============================================================================
# spicelog.py  figures that ngspice printed into a log
# ==============================================================================

import math
import os
import re
from pathlib import Path

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class LogError(Exception):
    pass


def values(text, names, source):
    """The values that ngspice printed for names, by meas or print."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M)
        if not hits:
            raise LogError(f"{source}: no value of {name}")
        if len(hits) > 1:
            raise LogError(f"{source}: {name} is printed {len(hits)} times")
        if not re.fullmatch(NUMBER, hits[0]):
            raise LogError(f"{source}: {name} reads '{hits[0]}', not a number")
        found[name] = float(hits[0])
    return found


def read(path, names):
    """The values of names in the log at path."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: missing")
    return values(path.read_text(errors="replace"), names, path)


def wrdata(path, names, error=LogError):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    as {name: [values]}, with every name in names present and time rising."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise error(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    for name in names:
        if name not in header:
            raise error(f"{path}: no column {name} in the header")

    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise error(f"{path}:{number}: {len(words)} fields, not {len(header)}")
        for name, word in zip(header, words):
            try:
                value = float(word)
            except ValueError:
                raise error(f"{path}:{number}: {name} reads '{word}', not a number") from None
            if not math.isfinite(value):
                raise error(f"{path}:{number}: {name} reads '{word}', not a number")
            columns[name].append(value)

    times = columns["time"]
    if len(times) < 2:
        raise error(f"{path}: {len(times)} rows, too few for a transient")
    for number, (earlier, later) in enumerate(zip(times, times[1:]), 3):
        if later <= earlier:
            raise error(f"{path}:{number}: time {later:g} s does not follow {earlier:g} s")
    return columns


def bench_data(given, name, error=LogError):
    """A post script's data file: the one given, else name in $SIGNOFF_DIR."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    raise error("no data file given and SIGNOFF_DIR is not set")
