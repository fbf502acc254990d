"""Fits that turn block simulations into model parameters."""

import math

import numpy as np

from snica.wave import WaveformError


def _checked(frequency, response, low, high, least):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise WaveformError("frequency and response differ in shape")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < least:
        raise WaveformError(f"fewer than {least} points between {low} and {high} Hz")
    if not np.all(np.isfinite(response[inside])):
        raise WaveformError("non-finite response")
    return 2j * np.pi * frequency[inside], response[inside]


def bandpass_fit(frequency, response, low, high):
    """Fit H(s) = h0 (w0/q) s / (s^2 + (w0/q) s + w0^2) and return f0, q and h0.

    h0 is the response at f0, signed, so an inverting bandpass gives a negative h0.
    """
    s, h = _checked(frequency, response, low, high, 5)

    # Solve H s^2 = -a H s - b H + c s for real a, b, c
    target = h * s * s
    a, b, c = _solve_real(np.column_stack([-h * s, -h, s]), target, 1 / np.abs(target))
    if a <= 0 or b <= 0:
        raise WaveformError(f"response is not a stable bandpass (a={a:.4g}, b={b:.4g})")
    w0 = math.sqrt(b)
    return w0 / (2 * math.pi), w0 / a, c / a


def _solve_real(rows, target, weight):
    """Weighted least squares for real coefficients of complex equations."""
    matrix = np.vstack([(rows.real.T * weight).T, (rows.imag.T * weight).T])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    return solution


def bandpass_response(frequency, f0, q, h0):
    """Response of the fitted bandpass at one frequency."""
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return h0 * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def lowpass_fit(frequency, response, low, high):
    """Fit H(s) = g w0^2 / (s^2 + (w0/q) s + w0^2) and return f0, q and the DC gain g."""
    s, h = _checked(frequency, response, low, high, 5)

    # Solve H s^2 = -a H s - b H + d for real a, b, d
    target = h * s * s
    weight = 1 / np.maximum(np.abs(target), np.abs(h) * abs(s[-1]) ** 2 * 1e-3)
    a, b, d = _solve_real(np.column_stack([-h * s, -h, np.ones_like(s)]), target, weight)
    if a <= 0 or b <= 0:
        raise WaveformError(f"response is not a stable low-pass (a={a:.4g}, b={b:.4g})")
    w0 = math.sqrt(b)
    return w0 / (2 * math.pi), w0 / a, d / b


def odd_cubic(x, y):
    """Fit y - y(0) = a x (1 - k x^2) over a sweep symmetric about zero and return a and k."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 5:
        raise WaveformError("a sweep needs at least five points")
    if not (x.min() < 0 < x.max()):
        raise WaveformError("the sweep does not cross zero")
    centre = np.interp(0.0, x, y)
    odd = 0.5 * ((y - centre) - (np.interp(-x, x, y) - centre))
    (a, b), *_ = np.linalg.lstsq(np.column_stack([x, x ** 3]), odd, rcond=None)
    if a == 0:
        raise WaveformError("the sweep shows no gain")
    return float(a), float(-b / a)


def phasor(time, values, frequency, start, cycles, reference):
    """Complex amplitude at one frequency over whole cycles, with phase zero at `reference`.

    A sine that crosses zero rising at `reference` returns -1j times its amplitude.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise WaveformError(f"window {start} to {stop} lies outside the record")
    points = max(4096, 64 * cycles)
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, values)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - reference))))


def crossings(time, values, level, rising):
    """Times at which a record crosses a level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def nonlinearity(levels, outputs):
    """Largest deviation from the least-squares line, in percent of the line's full scale."""
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.shape != outputs.shape or levels.size < 3:
        raise WaveformError("a sweep needs at least three levels")
    if not np.all(np.isfinite(outputs)):
        raise WaveformError("non-finite output in the sweep")
    slope, intercept = np.polyfit(levels, outputs, 1)
    scale = np.max(np.abs(slope * levels))
    if scale == 0:
        raise WaveformError("the sweep shows no gain")
    return float(100 * np.max(np.abs(outputs - (slope * levels + intercept))) / scale)
