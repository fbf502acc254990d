"""Calibration logic in Icarus."""

from icarus import run_counted


def test_calibration_logic(tmp_path):
    passed, failed = run_counted(tmp_path / "tb_snica_cal.vvp", ["rtl/snica_cal.sv", "tests/logic/tb_snica_cal.sv"])
    assert failed == 0
    assert passed >= 100
