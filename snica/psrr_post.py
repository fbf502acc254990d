"""Supply rejection figure from a transient record."""

import math
import os
import sys
from pathlib import Path

from snica.deck import parameters
from snica.measure import window_mean
from snica.psrr import psrr_db, worst_line
from snica.wave import WaveformError, column, read_wrdata

NAMES = ("fripple", "v_ripple", "v_step", "t_step", "t_trim", "t_read", "t_stop", "t_window", "lsb")

# A residual of more than two steps means that the trim search went wrong, and the
# ripple run then says nothing about a trimmed part.
MAX_RESIDUAL_LSB = 2


def reaches(time, stop, name):
    """Fail on a record that ends before its run should have."""
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"the {name} run stopped at {1e6 * time[-1]:.2f} us, before {1e6 * stop:.2f} us")


def figures(trim, waves, deck):
    """Rejection of the worst ripple line, referred to the input by the gain of the trim run."""
    read = deck["t_read"]

    # Gain from the detector step of the last trim run
    trim_time = column(trim, "time")
    trim_output = column(trim, "output")
    detector = column(trim, "detector")
    reaches(trim_time, deck["t_trim"], "trim")
    dark = window_mean(trim_time, trim_output, deck["t_step"] - read, deck["t_step"])
    lit = window_mean(trim_time, trim_output, deck["t_trim"] - read, deck["t_trim"])

    # The deck picks the sign of the step, so read it from the record.
    step = (window_mean(trim_time, detector, deck["t_trim"] - read, deck["t_trim"])
            - window_mean(trim_time, detector, deck["t_step"] - read, deck["t_step"]))
    if abs(abs(step) - deck["v_step"]) > 0.01 * deck["v_step"]:
        raise WaveformError(f"the detector stepped by {1e6 * step:.1f} uV, not by {1e6 * deck['v_step']:.1f} uV")
    gain = (lit - dark) / step
    if gain <= 0:
        raise WaveformError(f"channel gain is not positive ({gain:.4g})")

    # Ripple lines over the last whole 10 kHz cycles
    time = column(waves, "time")
    output = column(waves, "v(outp)-v(outn)")
    reaches(time, deck["t_stop"], "ripple")
    stop = float(time[-1])
    start = stop - deck["t_window"]
    residual = window_mean(time, output, start, stop) / gain
    if abs(residual) > MAX_RESIDUAL_LSB * deck["lsb"]:
        raise WaveformError(f"the ripple run is not trimmed: {1e6 * residual:.1f} uV at the input")
    line, frequency = worst_line(time, output, deck["fripple"], start, stop)

    return {
        "psrr_db": psrr_db(deck["v_ripple"], line, gain),
        "psrr_gain_db": 20 * math.log10(gain),
        "worst_line_khz": frequency / 1e3,
        "psrr_offset_uv": 1e6 * residual,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'psrr_trim.dat'} and {folder / 'psrr.dat'}", file=sys.stderr)
    try:
        trim = read_wrdata(folder / "psrr_trim.dat")
        waves = read_wrdata(folder / "psrr.dat")
        deck = parameters(folder / "run.sp", NAMES)
        results = figures(trim, waves, deck)
    except (WaveformError, ValueError) as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
