"""Fits and readers of the model bench."""

import math

import numpy as np
import pytest

from snica import model_bench, model_fit
from snica.wave import WaveformError


def biquad(frequency, f0, q, h0):
    return np.array([model_fit.bandpass_response(f, f0, q, h0) for f in frequency])


def test_bandpass_fit_recovers_centre_q_and_sign():
    frequency = np.geomspace(10e3, 3e6, 300)
    print("fitting an inverting bandpass at 200 kHz, Q 2.1, gain 10")
    f0, q, h0 = model_fit.bandpass_fit(frequency, biquad(frequency, 200e3, 2.1, -10.0), 50e3, 800e3)
    assert f0 == pytest.approx(200e3, rel=1e-4)
    assert q == pytest.approx(2.1, rel=1e-4)
    assert h0 == pytest.approx(-10.0, rel=1e-4)

    print("fitting the same bandpass without the inversion, at half the gain")
    _, _, h0 = model_fit.bandpass_fit(frequency, biquad(frequency, 200e3, 2.1, 5.0), 50e3, 800e3)
    assert h0 == pytest.approx(5.0, rel=1e-4)


def test_lowpass_fit_recovers_gain_and_corner():
    frequency = np.geomspace(100, 300e3, 300)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 20e3
    response = 2.0 * w0 ** 2 / (s * s + (w0 / 0.7) * s + w0 ** 2)
    print("fitting a low-pass at 20 kHz, Q 0.7, gain 2")
    f0, q, gain = model_fit.lowpass_fit(frequency, response, 100, 60e3)
    assert f0 == pytest.approx(20e3, rel=1e-4)
    assert q == pytest.approx(0.7, rel=1e-4)
    assert gain == pytest.approx(2.0, rel=1e-4)


def test_odd_cubic_ignores_offset_and_even_terms():
    x = np.linspace(-1e-3, 1e-3, 41)
    y = 0.3 + 70 * x * (1 - 500 * x * x) + 1e3 * x * x
    print("fitting a gain of 70 with a compression of 500 per volt squared")
    gain, cubic = model_fit.odd_cubic(x, y)
    assert gain == pytest.approx(70, rel=1e-6)
    assert cubic == pytest.approx(500, rel=1e-4)


def test_phasor_of_a_rising_sine():
    time = np.linspace(0, 20e-6, 20001)
    reference = 1.3e-6
    values = 0.2 + 0.5 * np.sin(2 * np.pi * 200e3 * (time - reference))
    print("taking the phasor of a 0.5 V sine that rises through zero at the reference")
    value = model_fit.phasor(time, values, 200e3, 5e-6, 3, reference)
    assert value.real == pytest.approx(0, abs=1e-3)
    assert value.imag == pytest.approx(-0.5, rel=1e-3)

    print("and of the inverted sine")
    value = model_fit.phasor(time, -values, 200e3, 5e-6, 3, reference)
    assert value.imag == pytest.approx(0.5, rel=1e-3)


def test_crossings_in_both_directions():
    time = np.linspace(0, 10e-6, 10001)
    edges = [0, 2.499e-6, 2.501e-6, 4.999e-6, 5.001e-6, 7.499e-6, 7.501e-6, 10e-6]
    values = np.interp(time, edges, [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    rises = model_fit.crossings(time, values, 0.6, True)
    falls = model_fit.crossings(time, values, 0.6, False)
    print(f"rises {rises}, falls {falls}")
    assert rises == pytest.approx([5e-6], abs=2e-9)
    assert falls == pytest.approx([2.5e-6, 7.5e-6], abs=2e-9)


def test_nonlinearity_of_a_known_bow():
    levels = np.linspace(-300e-6, 300e-6, 13)
    print("a straight line reads zero")
    assert model_fit.nonlinearity(levels, 1000 * levels + 0.01) == pytest.approx(0, abs=1e-9)

    print("a 1 % bump at the centre against a full scale of 0.3 V")
    outputs = 1000 * levels
    outputs[6] += 3e-3
    expected = 100 * 3e-3 * (1 - 1 / 13) / 0.3
    assert model_fit.nonlinearity(levels, outputs) == pytest.approx(expected, rel=1e-6)


def test_fits_refuse_short_or_broken_input():
    with pytest.raises(WaveformError):
        model_fit.bandpass_fit([1e5, 2e5], [1, 1], 50e3, 800e3)
    with pytest.raises(WaveformError):
        model_fit.odd_cubic([1, 2, 3, 4, 5], [1, 2, 3, 4, 5])
    with pytest.raises(WaveformError):
        model_fit.nonlinearity([1, 2, 3], [1, float("nan"), 3])
    with pytest.raises(WaveformError):
        model_fit.phasor(np.linspace(0, 1e-6, 10), np.zeros(10), 200e3, 0, 3, 0)


def test_readers_refuse_missing_or_garbled_results(tmp_path):
    print("a log without the figure")
    with pytest.raises(model_bench.SimulationError):
        model_bench.echoed("trim_step_uv = 20.1\n", "trim_zero_uv")
    with pytest.raises(model_bench.SimulationError):
        model_bench.echoed("trim_zero_uv = nan\n", "trim_zero_uv")
    assert model_bench.echoed("trim_zero_uv = -38.9\n", "trim_zero_uv") == pytest.approx(-38.9)

    print("an ac record with a missing column")
    table = tmp_path / "blocks_ac.txt"
    table.write_text(" frequency v(a) v(a)\n 1e3 1 0\n 2e3 1 0\n")
    with pytest.raises(WaveformError):
        model_bench.complex_table(table, 3)
    table.write_text(" frequency v(a) v(a)\n 1e3 1 zero\n 2e3 1 0\n")
    with pytest.raises(WaveformError):
        model_bench.complex_table(table, 1)
    with pytest.raises(WaveformError):
        model_bench.complex_table(tmp_path / "absent.txt", 1)


def test_bench_fails_without_its_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    print("running the bench without SIGNOFF_NETLIST")
    assert model_bench.main() == 1


def test_transistor_step_reads_gain_and_refuses_a_short_run(tmp_path):
    time = np.linspace(0, 110e-6, 1101)
    detector = np.where(time > 40.05e-6, -300e-6, 0.0)
    output = 0.05 + 1200 * detector
    record = tmp_path / "channel.dat"
    rows = "\n".join(f"{t:.9e} {o:.9e} {d:.9e}" for t, o, d in zip(time, output, detector))
    record.write_text("time output detector\n" + rows + "\n")
    dark, lit, step = model_bench.transistor_step(tmp_path)
    print(f"dark {dark}, lit {lit}, step {step}")
    assert (lit - dark) / step == pytest.approx(1200, rel=1e-3)
    assert step == pytest.approx(-300e-6, rel=1e-6)

    record.write_text("time output detector\n" + "\n".join(rows.splitlines()[:900]) + "\n")
    with pytest.raises(WaveformError):
        model_bench.transistor_step(tmp_path)
    assert not math.isnan(dark)
