"""ngspice decks and logs of the command benches"""

import math
import re
from pathlib import Path


class BenchError(Exception):
    pass


def expand_deck(path, root):
    """The deck's lines with every .include written in place and $ROOT set."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        if line.lower().startswith(".include"):
            words = line.split(None, 1)
            if len(words) != 2:
                raise BenchError(f"{path}: an .include without a file")
            lines += expand_deck(path.parent / words[1].strip().strip('"'), root)
        else:
            lines.append(line)
    return lines


def run_deck(deck, root, includes):
    """The deck with its title first, then the given includes."""
    lines = expand_deck(deck, root)
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + lines[1:]) + "\n"


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """The named figures of a log, printed once each as NAME = number."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found
