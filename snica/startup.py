"""Start-up settling of bias and first-stage common mode."""
import numpy as np

from snica.wave import read_wrdata

COLUMNS = ["time", "i(vddb)", "v(outp)", "v(outn)", "v(xcore.xa1_mid)", "v(xcore.xa1_vref)"]


def load_wrdata(path):
    """Read the start-up record and check its columns."""
    waves = read_wrdata(path)
    if list(waves) != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {list(waves)}")
    if len(waves["time"]) < 10:
        raise ValueError(f"{path}: only {len(waves['time'])} samples")
    return waves


def settle_time(time, value, start, tolerance=0.02, window=10e-6, hold=3):
    """Time after start from which value stays within tolerance of its final value.

    The final value is the mean over the last window. Returns None when the
    signal leaves the band within the last hold windows, so that a slow drift
    does not pass, or when the run is shorter than that.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    end = time[-1]
    if end - start < hold * window:
        return None
    tail = time >= end - window
    final = value[tail].mean()
    band = tolerance * abs(final)
    if band == 0:
        return None
    after = time >= start
    outside = after & (np.abs(value - final) > band)
    if not outside.any():
        return 0.0
    last = time[outside][-1]
    if last >= end - hold * window:
        return None
    following = np.searchsorted(time, last, side="right")
    return time[following] - start


def run_time(waves, ramp, tolerance=0.02, window=10e-6, max_cm_error=0.1):
    """Settling time of one ramp, in seconds after the ramp, or None if never settled.

    The bias supply current and the output common mode must both settle, and the
    common-mode loop must hold its sense node near the reference at the end; a
    loop that runs to a rail settles too, but not there.
    """
    time = waves["time"]
    current = -waves["i(vddb)"]
    common = 0.5 * (waves["v(outp)"] + waves["v(outn)"])
    tail = time >= time[-1] - window
    error = np.abs(waves["v(xcore.xa1_mid)"][tail] - waves["v(xcore.xa1_vref)"][tail]).max()
    if error > max_cm_error:
        return None
    if current[tail].mean() <= 0:
        return None
    times = [settle_time(time, signal, ramp, tolerance, window) for signal in (current, common)]
    if None in times:
        return None
    return max(times)


def worst_time_us(results):
    """Worst settling time in microseconds over (time or None, run length after ramp) pairs."""
    if not results:
        raise ValueError("no runs")
    worst = 0.0
    for settled, length in results:
        value = length if settled is None else settled
        worst = max(worst, value)
    return worst * 1e6
