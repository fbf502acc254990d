"""Generated schematics against their generators."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


CELLS = ["clkgen", "modulator", "first_stage", "opamp_bp", "opamp_lp", "demodulator", "comparator"]


@pytest.mark.parametrize("cell", CELLS)
def test_generated_schematic_is_current(tmp_path, cell):
    print(f"regenerating {cell}")
    output = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / f"scripts/schematics/{cell}.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / f"cells/xschem/{cell}.sch").read_text()
