"""Supply rejection figure from a transient record."""

import math
import os
import sys
from pathlib import Path

from snica.deck import parameters
from snica.measure import window_mean
from snica.psrr import psrr_db, worst_line
from snica.wave import WaveformError, column, read_wrdata

NAMES = ("fripple", "v_ripple", "v_step", "t_step", "t_window")


def figures(waves, deck):
    """Rejection of the worst ripple line, referred to the input by the run's own gain."""
    time = column(waves, "time")
    output = column(waves, "v(outp)-v(outn)")
    t_step, window = deck["t_step"], deck["t_window"]
    t_end = float(time[-1])

    dark = window_mean(time, output, t_step - window, t_step)
    lit = window_mean(time, output, t_end - window, t_end)
    gain = (lit - dark) / deck["v_step"]
    if gain <= 0:
        raise WaveformError(f"channel gain is not positive ({gain:.4g})")

    line, frequency = worst_line(time, output, deck["fripple"], t_step - window, t_step)
    return {
        "psrr_db": psrr_db(deck["v_ripple"], line, gain),
        "psrr_gain_db": 20 * math.log10(gain),
        "worst_line_khz": frequency / 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'psrr.dat'}", file=sys.stderr)
    try:
        waves = read_wrdata(folder / "psrr.dat")
        deck = parameters(folder / "run.sp", NAMES)
        results = figures(waves, deck)
    except (WaveformError, ValueError) as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
