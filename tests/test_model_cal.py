"""Calibration logic on the channel model in Icarus."""

from icarus import run_counted


def test_calibration_converges_on_model(tmp_path):
    passed, failed = run_counted(tmp_path / "tb_model_cal.vvp",
                                 ["rtl/snica_cal.sv", "model/snica_model.sv", "tests/model/tb_model_cal.sv"])
    assert failed == 0
    assert passed == 7
