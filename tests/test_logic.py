"""Calibration logic in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_calibration_logic(tmp_path):
    image = tmp_path / "tb_snica_cal.vvp"
    print("compiling the calibration logic and its test")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                    str(ROOT / "rtl/snica_cal.sv"), str(ROOT / "tests/logic/tb_snica_cal.sv")],
                   check=True)

    print("running the logic test")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout)

    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert len(summary) == 1, "the logic test printed no summary"
    passed, failed = (int(number) for number in summary[0])
    assert failed == 0
    assert passed >= 100
