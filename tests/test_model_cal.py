"""Calibration logic on the channel model in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_calibration_converges_on_model(tmp_path):
    image = tmp_path / "tb_model_cal.vvp"
    print("compiling the calibration logic with the model")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/snica_cal.sv"),
                    str(ROOT / "model/snica_model.sv"), str(ROOT / "tests/model/tb_model_cal.sv")],
                   check=True)

    print("calibrating against seven detector levels")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout)

    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert len(summary) == 1, "the calibration test printed no summary"
    passed, failed = (int(number) for number in summary[0])
    assert failed == 0
    assert passed == 7
