# ==============================================================================
# spicelog.py  figures that ngspice printed into a log
# ==============================================================================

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
