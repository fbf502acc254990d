"""Tests of the transient measurements."""

import numpy as np
import pytest

from snica.measure import settling_time, tone_amplitude, window_mean
from snica.psrr import psrr_db, ripple_lines, worst_line
from snica.wave import WaveformError, read_wrdata


def record(stop=400e-6, points=40001):
    return np.linspace(0, stop, points)


def test_window_mean_of_a_sine_over_whole_cycles():
    time = record()
    values = 0.25 + 0.1 * np.sin(2 * np.pi * 10e3 * time)
    assert window_mean(time, values, 100e-6, 300e-6) == pytest.approx(0.25, abs=1e-5)


def test_tone_amplitude_picks_its_line():
    time = record()
    values = 2e-3 * np.sin(2 * np.pi * 10e3 * time + 0.3) + 5e-3 * np.cos(2 * np.pi * 190e3 * time)
    assert tone_amplitude(time, values, 10e3, 100e-6, 200e-6) == pytest.approx(2e-3, rel=1e-3)
    assert tone_amplitude(time, values, 190e3, 100e-6, 200e-6) == pytest.approx(5e-3, rel=1e-3)
    assert tone_amplitude(time, values, 390e3, 100e-6, 200e-6) < 1e-5


def test_tone_amplitude_needs_whole_cycles():
    time = record()
    with pytest.raises(WaveformError):
        tone_amplitude(time, np.zeros_like(time), 10e3, 100e-6, 150e-6)


def test_window_outside_record_fails():
    time = record()
    with pytest.raises(WaveformError):
        window_mean(time, np.zeros_like(time), 300e-6, 500e-6)


def test_ripple_lines_include_beats():
    assert ripple_lines(190e3) == [10e3, 190e3, 210e3, 410e3, 610e3, 810e3, 1010e3, 1210e3]
    assert 100e3 in ripple_lines(1.1e6)
    assert 10e3 in ripple_lines(10e3)


def test_worst_line_finds_the_beat_not_the_ripple():
    # A 190 kHz ripple that leaves only a 10 kHz beat at the output
    time = record()
    values = 40e-6 * np.sin(2 * np.pi * 10e3 * time)
    line, frequency = worst_line(time, values, 190e3, 100e-6, 300e-6)
    assert frequency == pytest.approx(10e3)
    assert line == pytest.approx(40e-6, rel=1e-3)


def test_worst_line_in_both_orders():
    time = record()
    small, large = 1e-6, 3e-6
    first = small * np.sin(2 * np.pi * 10e3 * time) + large * np.sin(2 * np.pi * 190e3 * time)
    second = large * np.sin(2 * np.pi * 10e3 * time) + small * np.sin(2 * np.pi * 190e3 * time)
    assert worst_line(time, first, 190e3, 100e-6, 300e-6) == pytest.approx((large, 190e3), rel=1e-3)
    assert worst_line(time, second, 190e3, 100e-6, 300e-6) == pytest.approx((large, 10e3), rel=1e-3)


def test_psrr_value_and_direction():
    # 10 mV ripple, gain 1000, 10 mV at the output: 10 uV at the input, 60 dB
    assert psrr_db(10e-3, 10e-3, 1000) == pytest.approx(60.0)
    assert psrr_db(10e-3, 20e-3, 1000) == pytest.approx(60.0 - 20 * np.log10(2))
    with pytest.raises(ValueError):
        psrr_db(10e-3, 0.0, 1000)
    with pytest.raises(ValueError):
        psrr_db(10e-3, 1e-3, -1000)


def test_settling_of_a_first_order_step():
    time = record(200e-6, 20001)
    tau = 5e-6
    step = 100e-6
    values = np.where(time < step, 0.0, 1.0 - np.exp(-(time - step) / tau))
    expected = tau * np.log(100)
    measured = settling_time(time, values, step, 180e-6, band=0.01, average=1e-7)
    assert measured == pytest.approx(expected, rel=0.05)


def test_settling_of_a_falling_step():
    time = record(200e-6, 20001)
    step = 100e-6
    values = np.where(time < step, 0.5, 0.5 - 0.2 * (1 - np.exp(-(time - step) / 2e-6)))
    measured = settling_time(time, values, step, 180e-6, band=0.01, average=1e-7)
    assert measured == pytest.approx(2e-6 * np.log(100), rel=0.05)


def test_settling_never_reached_gives_the_record_length():
    time = record(200e-6, 20001)
    step = 100e-6
    values = np.where(time < step, 0.0, (time - step) / 100e-6 + 0.5 * np.sin(2 * np.pi * 1e6 * time) * (time > 190e-6))
    assert settling_time(time, values, step, 195e-6, average=1e-7) == pytest.approx(100e-6, rel=0.02)


def test_read_wrdata(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-6 1.5 2.5\n")
    waves = read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(b)"][1] == 2.5


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-6\n",
    " time v(a)\n 0 1\n 1e-6 nonsense\n",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a)\n 1e-6 1\n 0 2\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.dat")
