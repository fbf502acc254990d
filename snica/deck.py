"""Parameters of a bench deck."""

import re
from pathlib import Path

from snica.wave import WaveformError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def value(text):
    """Convert a SPICE number such as 300u or 1.5meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise WaveformError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parameters(path, names):
    """Read numeric `.param` assignments for the given names from a deck.

    The last assignment wins, as in ngspice, so values that the run appends
    after the bench's defaults are the ones returned.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such deck")
    found = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, text in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line[6:]):
            if name in names:
                found[name] = value(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path}: no .param for {', '.join(missing)}")
    return found
