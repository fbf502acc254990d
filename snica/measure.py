"""Measurements on transient records."""

import numpy as np

from snica.wave import WaveformError


def uniform(time, values, start, stop, points=None):
    """Resample a record on a uniform grid over [start, stop)."""
    if stop <= start:
        raise WaveformError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise WaveformError(f"window {start} to {stop} outside the record {time[0]} to {time[-1]}")
    if points is None:
        inside = np.count_nonzero((time >= start) & (time <= stop))
        points = max(4096, 4 * inside)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def window_mean(time, values, start, stop):
    """Time average of a record over [start, stop)."""
    _, samples = uniform(time, values, start, stop)
    return float(np.mean(samples))


def tone_amplitude(time, values, frequency, start, stop):
    """Peak amplitude of one sine component over a window of whole cycles."""
    cycles = (stop - start) * frequency
    if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise WaveformError(f"window of {cycles:.4f} cycles at {frequency} Hz is not whole")
    grid, samples = uniform(time, values, start, stop)
    phase = 2 * np.pi * frequency * (grid - start)
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))


def settling_time(time, values, step_time, final_start, band=0.01, average=5e-6):
    """Time after a step until the output stays within band of its step.

    The record is first averaged over `average` seconds (one chopper period)
    to remove the clock ripple, and each average is placed at its window's centre. The final value is the mean from final_start
    to the end, and the step size is taken from the mean just before the step.
    """
    if not time[0] < step_time < final_start < time[-1]:
        raise WaveformError("step and final window must lie inside the record")
    before = window_mean(time, values, step_time - 2 * average, step_time)
    final = window_mean(time, values, final_start, time[-1])
    size = final - before
    if size == 0:
        raise WaveformError("no step in the record")

    grid, samples = uniform(time, values, step_time, time[-1])
    width = max(1, int(round(average / (grid[1] - grid[0]))))
    smooth = np.convolve(samples, np.ones(width) / width, mode="valid")
    smooth_time = grid[(width - 1) // 2:][:smooth.size]
    outside = np.nonzero(np.abs(smooth - final) > band * abs(size))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= smooth.size - 1:
        return float(time[-1] - step_time)
    return float(smooth_time[last + 1] - step_time)
