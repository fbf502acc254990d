"""Tests of the channel and supply-rejection post scripts."""

import subprocess
import sys

import numpy as np
import pytest

from snica import channel_post, psrr_post
from snica.deck import parameters, value
from snica.wave import WaveformError

GAIN = 1000.0


def channel_record(code=77, offset=-42e-6, residual=3e-6):
    time = np.linspace(0, 700e-6, 70001)
    t_enable, t_strobe, t_done, t_step = 30e-6, 115e-6, 580e-6, 620e-6
    output = np.where(time < t_done, GAIN * (offset + 10e-6), GAIN * residual)
    output = output + np.where(time < t_step, 0.0, GAIN * 300e-6 * (1 - np.exp(-(time - t_step) / 4e-6)))
    waves = {
        "time": time,
        "v(outp)-v(outn)": output,
        "v(done)": np.where(time > t_done, 1.2, 0.0),
        "v(strobe)": np.where((time > t_strobe) & (time < t_strobe + 5e-6), 1.2, 0.0),
        "i(vdd)": np.full_like(time, -200e-6),
        "i(vref)": np.full_like(time, -2e-6),
        "v(vdd)": np.full_like(time, 1.2),
    }
    for index in range(7):
        waves[f"v(c{index})"] = np.full_like(time, 1.2 if code >> index & 1 else 0.0)
    deck = {"t_enable": t_enable, "t_step": t_step, "t_read": 10e-6, "t_final": 10e-6, "v_step": 300e-6, "v_ref": 0.5}
    return waves, deck


def test_channel_figures():
    waves, deck = channel_record()
    results = channel_post.figures(waves, deck)
    assert results["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert results["code"] == 77
    assert results["done_us"] == pytest.approx(550.0, abs=0.1)
    assert results["offset_before_uv"] == pytest.approx(-42.0, abs=0.1)
    assert results["offset_after_uv"] == pytest.approx(3.0, abs=0.1)
    assert results["power_uw"] == pytest.approx(241.0, abs=0.5)
    assert results["settle_us"] == pytest.approx(4 * np.log(100), rel=0.1)


def test_channel_offset_read_at_the_end_of_the_wait():
    # The filters settle from the supply ramp during the first trial
    waves, deck = channel_record()
    time = waves["time"]
    waves["v(outp)-v(outn)"] = waves["v(outp)-v(outn)"] + np.where(time < 100e-6, 0.13 * np.exp(-time / 10e-6), 0.0)
    results = channel_post.figures(waves, deck)
    assert results["offset_before_uv"] == pytest.approx(-42.0, abs=0.1)


def test_channel_offset_signs():
    waves, deck = channel_record(offset=55e-6, residual=-7e-6)
    results = channel_post.figures(waves, deck)
    assert results["offset_before_uv"] == pytest.approx(55.0, abs=0.1)
    assert results["offset_after_uv"] == pytest.approx(-7.0, abs=0.1)


def test_channel_without_done_fails():
    waves, deck = channel_record()
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        channel_post.figures(waves, deck)


def test_channel_missing_vector_fails():
    waves, deck = channel_record()
    del waves["i(vref)"]
    with pytest.raises(WaveformError):
        channel_post.figures(waves, deck)


def test_channel_inverted_gain_fails():
    waves, deck = channel_record()
    waves["v(outp)-v(outn)"] = -waves["v(outp)-v(outn)"]
    with pytest.raises(WaveformError):
        channel_post.figures(waves, deck)


def psrr_record(line=5e-3, residual=4e-6, gain=GAIN, step=300e-6):
    trim_time = np.linspace(0, 100e-6, 10001)
    trim = {"time": trim_time,
            "output": np.where(trim_time < 30e-6, 0.2, 0.2 + gain * step),
            "detector": np.where(trim_time < 30e-6, 0.0, step)}
    time = np.linspace(0, 150e-6, 15001)
    output = gain * residual + line * np.sin(2 * np.pi * 10e3 * time)
    waves = {"time": time, "v(outp)-v(outn)": output}
    deck = {"fripple": 190e3, "v_ripple": 10e-3, "v_step": 300e-6, "t_step": 30e-6, "t_trim": 100e-6,
            "t_read": 5e-6, "t_stop": 150e-6, "t_window": 100e-6, "lsb": 20e-6}
    return trim, waves, deck


def test_psrr_figures_find_the_beat():
    results = psrr_post.figures(*psrr_record())
    assert results["worst_line_khz"] == pytest.approx(10.0)
    assert results["psrr_db"] == pytest.approx(20 * np.log10(10e-3 * GAIN / 5e-3), abs=0.05)
    assert results["psrr_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert results["psrr_offset_uv"] == pytest.approx(4.0, abs=0.05)


def test_psrr_divides_by_the_trim_run_gain():
    results = psrr_post.figures(*psrr_record(gain=2 * GAIN, line=10e-3))
    assert results["psrr_gain_db"] == pytest.approx(20 * np.log10(2 * GAIN), abs=0.01)
    assert results["psrr_db"] == pytest.approx(20 * np.log10(10e-3 * GAIN / 5e-3), abs=0.05)


def test_psrr_reads_the_sign_of_the_step():
    results = psrr_post.figures(*psrr_record(step=-300e-6, gain=2 * GAIN))
    assert results["psrr_gain_db"] == pytest.approx(20 * np.log10(2 * GAIN), abs=0.01)
    trim, waves, deck = psrr_record(step=-300e-6)
    trim["detector"] = -trim["detector"]
    with pytest.raises(WaveformError):
        psrr_post.figures(trim, waves, deck)


def test_psrr_step_of_the_wrong_size_fails():
    for step in (150e-6, -600e-6, 0.0):
        trim, waves, deck = psrr_record()
        trim["detector"] = np.where(trim["time"] < 30e-6, 0.0, step)
        with pytest.raises(WaveformError):
            psrr_post.figures(trim, waves, deck)
    trim, waves, deck = psrr_record()
    del trim["detector"]
    with pytest.raises(WaveformError):
        psrr_post.figures(trim, waves, deck)


def test_psrr_negative_residual_and_inverted_gain():
    results = psrr_post.figures(*psrr_record(residual=-9e-6))
    assert results["psrr_offset_uv"] == pytest.approx(-9.0, abs=0.05)
    trim, waves, deck = psrr_record()
    trim["output"] = -trim["output"]
    with pytest.raises(WaveformError):
        psrr_post.figures(trim, waves, deck)


def test_psrr_untrimmed_run_fails():
    with pytest.raises(WaveformError):
        psrr_post.figures(*psrr_record(residual=60e-6))
    with pytest.raises(WaveformError):
        psrr_post.figures(*psrr_record(residual=-60e-6))


def test_psrr_run_that_stopped_early_fails():
    trim, waves, deck = psrr_record()
    early = waves["time"] < 136.25e-6
    waves = {name: values[early] for name, values in waves.items()}
    with pytest.raises(WaveformError):
        psrr_post.figures(trim, waves, deck)
    trim, waves, deck = psrr_record()
    early = trim["time"] < 80e-6
    trim = {name: values[early] for name, values in trim.items()}
    with pytest.raises(WaveformError):
        psrr_post.figures(trim, waves, deck)


def test_psrr_without_trim_record_fails(tmp_path):
    trim, waves, deck = psrr_record()
    (tmp_path / "psrr.dat").write_text(" time v(outp)-v(outn)\n" + "".join(
        f" {t:.9e} {v:.9e}\n" for t, v in zip(waves["time"], waves["v(outp)-v(outn)"])))
    (tmp_path / "run.sp").write_text("title\n.param fripple=190k v_ripple=10m v_step=300u t_step=40u\n"
                                     ".param t_trim=100u t_read=10u t_stop=150u t_window=100u lsb=20u\n")
    result = subprocess.run([sys.executable, "-m", "snica.psrr_post"], env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "psrr_trim.dat" in result.stderr
    assert " = " not in result.stdout


def test_deck_parameters(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param t_step=700u v_step = 300u\n.param fripple=10k\n.param fripple=1.1meg\n")
    found = parameters(deck, ("t_step", "v_step", "fripple"))
    assert found == pytest.approx({"t_step": 700e-6, "v_step": 300e-6, "fripple": 1.1e6})
    with pytest.raises(WaveformError):
        parameters(deck, ("t_enable",))
    assert value("1.5meg") == 1.5e6
    with pytest.raises(WaveformError):
        value("abc")


def test_post_scripts_fail_without_records(tmp_path):
    for module in ("snica.channel_post", "snica.psrr_post"):
        result = subprocess.run([sys.executable, "-m", module], cwd=".", env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert " = " not in result.stdout
