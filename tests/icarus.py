"""Icarus tests that count their checks."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_counted(image, sources):
    """Compile and run an Icarus test, and return its passed and failed counts."""
    print(f"compiling {', '.join(sources)}")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in sources],
                   check=True)

    print(f"running {Path(image).name}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout)

    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert len(summary) == 1, f"{Path(image).name} printed no summary"
    return tuple(int(number) for number in summary[0])
