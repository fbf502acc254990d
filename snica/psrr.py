"""Supply rejection from a channel record."""

import math

from snica.measure import tone_amplitude

CHOPPER_HZ = 200e3
HARMONICS = 7


def ripple_lines(fripple, fchop=CHOPPER_HZ, harmonics=HARMONICS):
    """Frequencies where supply ripple can reach the output: the ripple and its beats."""
    lines = {float(fripple)}
    for k in range(1, harmonics + 1):
        beat = abs(fripple - k * fchop)
        if beat > 0:
            lines.add(float(beat))
    return sorted(lines)


def worst_line(time, output, fripple, start, stop, fchop=CHOPPER_HZ):
    """Largest output line (peak volts) and its frequency."""
    found = [(tone_amplitude(time, output, line, start, stop), line)
             for line in ripple_lines(fripple, fchop)]
    return max(found)


def psrr_db(ripple_peak, line_peak, gain):
    """Input-referred rejection in dB of a supply sine."""
    if ripple_peak <= 0 or gain <= 0:
        raise ValueError("ripple and gain must be positive")
    if line_peak <= 0:
        raise ValueError("no output line to refer to the input")
    return 20 * math.log10(ripple_peak * gain / line_peak)
