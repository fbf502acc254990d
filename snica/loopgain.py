"""Loop gain and filter response"""

import math

import numpy as np

from snica.wave import WaveformError, read_table

# AC data that is missing, garbled or unusable
DataError = WaveformError


def read_wrdata(path):
    """Read an AC `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns the frequency array and a dict of complex vectors by name.
    """
    header, rows = read_table(path, ("frequency",))

    # Pair real and imaginary columns
    if len(header) < 3 or (len(header) - 1) % 2:
        raise DataError(f"{path}: header is not frequency and real, imaginary pairs")
    names = header[1::2]
    if names != header[2::2]:
        raise DataError(f"{path}: header columns do not pair up")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated vector name")

    freq = rows[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise DataError(f"{path}: frequency is not positive and rising")
    vectors = {name: rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k] for k, name in enumerate(names)}
    return freq, vectors


def middlebrook(tv, ti):
    """Combine the voltage and current return ratios into the loop gain."""
    return (tv * ti - 1) / (tv + ti + 2)


def probe_loop_gain(voltage_run, current_run, amp, net, probe, inject=1.0):
    """Loop gain from the two runs of a probe between an amplifier and its network.

    The probe source runs from the network side (net) to the amplifier side (amp).
    In the voltage run it carries the AC voltage; in the current run it is shorted
    and a current source of amplitude inject drives the network side.
    """
    for run, names in ((voltage_run, (amp, net)), (current_run, (probe,))):
        for name in names:
            if name not in run:
                raise DataError(f"vector {name} missing")
    v_amp = voltage_run[amp]
    v_net = voltage_run[net]
    i_probe = current_run[probe]
    if np.any(v_net == 0) or np.any(i_probe == inject):
        raise DataError("probe data would divide by zero")
    tv = -v_amp / v_net
    ti = i_probe / (inject - i_probe)
    return middlebrook(tv, ti)


def value_at(freq, values, at):
    """Magnitude at one frequency, interpolated on logarithmic axes."""
    if not freq[0] <= at <= freq[-1]:
        raise DataError(f"{at:g} Hz lies outside the sweep")
    mag = np.abs(values)
    if np.any(mag <= 0):
        raise DataError("zero magnitude in the sweep")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(mag))))


def unity_crossings(freq, loop):
    """Frequencies and unwrapped phases (rad) where the loop gain magnitude crosses one."""
    mag = np.log(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * math.pi * math.floor((phase[0] + math.pi) / (2 * math.pi))
    logf = np.log(freq)
    found = []
    for k in np.nonzero(np.sign(mag[:-1]) != np.sign(mag[1:]))[0]:
        share = mag[k] / (mag[k] - mag[k + 1])
        found.append((math.exp(logf[k] + share * (logf[k + 1] - logf[k])),
                      phase[k] + share * (phase[k + 1] - phase[k])))
    return found


def phase_margin(freq, loop):
    """Smallest phase margin (degrees) over all unity-gain crossings of the loop gain."""
    if abs(loop[0]) <= 1:
        raise DataError("loop gain is below one at the lowest frequency")
    crossings = unity_crossings(freq, loop)
    if not crossings:
        raise DataError("loop gain never crosses one in the sweep")
    return min(180.0 + math.degrees(phase) for _, phase in crossings)


def crossover(freq, loop):
    """Last unity-gain crossing frequency of the loop gain."""
    crossings = unity_crossings(freq, loop)
    if not crossings:
        raise DataError("loop gain never crosses one in the sweep")
    return crossings[-1][0]


def bandpass_figures(freq, response, at=200e3):
    """Centre frequency, Q from the -3 dB points, and gain (dB) and phase (degrees) at one frequency."""
    db = 20 * np.log10(np.abs(response))
    logf = np.log(freq)
    k = int(np.argmax(db))
    if k == 0 or k == len(db) - 1:
        raise DataError("response peak lies at the edge of the sweep")

    # Refine the peak with a parabola through three points
    x, y = logf[k - 1:k + 2], db[k - 1:k + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    shift = -b / (2 * a) if a < 0 else 0.0
    shift = min(max(shift, x[0] - x[1]), x[2] - x[1])
    f0 = math.exp(x[1] + shift)
    peak = a * shift * shift + b * shift + c

    # Find the -3 dB points on either side
    level = peak - 10 * math.log10(2)
    below = np.nonzero(db[:k] < level)[0]
    above = np.nonzero(db[k:] < level)[0]
    if not len(below) or not len(above):
        raise DataError("response does not fall 3 dB on both sides of the peak")
    i = below[-1]
    low = math.exp(np.interp(level, [db[i], db[i + 1]], [logf[i], logf[i + 1]]))
    j = k + above[0]
    high = math.exp(np.interp(level, [db[j], db[j - 1]], [logf[j], logf[j - 1]]))

    gain = 20 * math.log10(value_at(freq, response, at))
    phase = math.degrees(np.interp(math.log(at), logf, np.unwrap(np.angle(response))))
    phase = (phase + 180) % 360 - 180
    return {"f0_hz": f0, "q": f0 / (high - low), "gain_db": gain, "phase_deg": phase}
