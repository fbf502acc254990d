"""Checks of the start-up settling measurement."""
import os
import subprocess
import sys

import numpy as np
import pytest

from snica import startup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def exponential(tau, ramp=10e-6, length=300e-6, step=0.1e-6):
    time = np.arange(0.0, ramp + length + step / 2, step)
    rise = 1.0 - np.exp(-np.clip(time - ramp, 0.0, None) / tau)
    return time, rise


def waves(tau_current, tau_common, ramp=10e-6, mid_error=0.01):
    time, current_shape = exponential(tau_current, ramp)
    _, common_shape = exponential(tau_common, ramp)
    common = 0.55 * common_shape
    return {
        "time": time,
        "i(vddb)": -30e-6 * current_shape,
        "v(outp)": common + 0.01,
        "v(outn)": common - 0.01,
        "v(xcore.xa1_mid)": 0.8 + mid_error + 0 * time,
        "v(xcore.xa1_vref)": 0.8 + 0 * time,
    }


def write(path, data):
    with open(path, "w") as handle:
        handle.write(" ".join(startup.COLUMNS) + "\n")
        for row in zip(*(data[name] for name in startup.COLUMNS)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_exponential_settles_at_four_time_constants():
    print("settle time of a 5 us exponential")
    time, shape = exponential(5e-6)
    settled = startup.settle_time(time, shape, 10e-6)
    assert settled == pytest.approx(5e-6 * np.log(50), abs=0.2e-6)


def test_tolerance_scales_the_time():
    print("a tighter band takes longer")
    time, shape = exponential(5e-6)
    loose = startup.settle_time(time, shape, 10e-6, tolerance=0.04)
    tight = startup.settle_time(time, shape, 10e-6, tolerance=0.01)
    assert tight - loose == pytest.approx(5e-6 * np.log(4), abs=0.2e-6)


def test_falling_signal_settles_too():
    print("a signal falling to its final value")
    time, shape = exponential(5e-6)
    settled = startup.settle_time(time, 2.0 - shape, 10e-6)
    assert settled == pytest.approx(5e-6 * np.log(1 / 0.02), abs=0.2e-6)


def test_never_settled_is_none():
    print("a ramp that never stops")
    time = np.linspace(0, 300e-6, 3001)
    assert startup.settle_time(time, time, 10e-6) is None


def test_oscillation_is_not_settled():
    print("a sustained oscillation")
    time = np.linspace(0, 300e-6, 30001)
    value = 0.5 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert startup.settle_time(time, value, 10e-6) is None


def test_slower_signal_sets_the_run_time():
    print("the slower of current and common mode, in both orders")
    slow_current = startup.run_time(waves(10e-6, 2e-6), 10e-6)
    slow_common = startup.run_time(waves(2e-6, 10e-6), 10e-6)
    assert slow_current == pytest.approx(10e-6 * np.log(50), abs=0.3e-6)
    assert slow_common == pytest.approx(10e-6 * np.log(50), abs=0.3e-6)


def test_common_mode_away_from_reference_fails():
    print("a common-mode loop stuck at a rail")
    assert startup.run_time(waves(2e-6, 2e-6, mid_error=0.3), 10e-6) is None
    assert startup.run_time(waves(2e-6, 2e-6, mid_error=-0.3), 10e-6) is None


def test_worst_picks_larger_and_run_length():
    print("worst of two runs, in both orders, and a run that never settled")
    assert startup.worst_time_us([(3e-6, 300e-6), (7e-6, 300e-6)]) == pytest.approx(7.0)
    assert startup.worst_time_us([(7e-6, 300e-6), (3e-6, 300e-6)]) == pytest.approx(7.0)
    assert startup.worst_time_us([(3e-6, 300e-6), (None, 300e-6)]) == pytest.approx(300.0)
    with pytest.raises(ValueError):
        startup.worst_time_us([])


def test_load_rejects_garbled_files(tmp_path):
    print("garbled and short files")
    good = tmp_path / "good.txt"
    write(good, waves(2e-6, 2e-6))
    assert len(startup.load_wrdata(good)["time"]) > 10
    wrong_header = tmp_path / "header.txt"
    wrong_header.write_text("time v(x)\n0 1\n")
    with pytest.raises(ValueError):
        startup.load_wrdata(wrong_header)
    short_row = tmp_path / "short.txt"
    short_row.write_text(good.read_text() + "1e-3 2\n")
    with pytest.raises(ValueError):
        startup.load_wrdata(short_row)
    text = tmp_path / "text.txt"
    text.write_text(good.read_text().replace("e-06", "x-06", 1))
    with pytest.raises(ValueError):
        startup.load_wrdata(text)
    with pytest.raises(ValueError):
        startup.load_wrdata(tmp_path / "missing.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "snica.startup_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_worst_time(tmp_path):
    print("post step on two good runs")
    write(tmp_path / "startup_ramp10u.txt", waves(4e-6, 1e-6, ramp=10e-6))
    data = waves(1e-6, 1e-6, ramp=1e-3)
    write(tmp_path / "startup_ramp1m.txt", data)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("time_us =")[1])
    assert value == pytest.approx(4 * np.log(50), abs=0.3)


def test_post_prints_run_length_for_wrong_loop(tmp_path):
    print("post step with the common-mode loop at a rail")
    write(tmp_path / "startup_ramp10u.txt", waves(2e-6, 2e-6, mid_error=0.4))
    write(tmp_path / "startup_ramp1m.txt", waves(2e-6, 2e-6, ramp=1e-3))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("time_us =")[1]) == pytest.approx(300.0, abs=0.2)


def test_post_fails_on_missing_file(tmp_path):
    print("post step with one file missing")
    write(tmp_path / "startup_ramp10u.txt", waves(2e-6, 2e-6))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout


def test_post_fails_without_folder():
    print("post step without SIGNOFF_DIR")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "snica.startup_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
