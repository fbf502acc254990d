"""Start-up bench post step: prints time_us."""
import os
import sys

from snica.startup import load_wrdata, run_time, worst_time_us

RUNS = [("startup_ramp10u.txt", 10e-6), ("startup_ramp1m.txt", 1e-3)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    results = []
    for name, ramp in RUNS:
        path = os.path.join(folder, name)
        try:
            waves = load_wrdata(path)
        except (OSError, ValueError) as error:
            print(f"cannot read {path}: {error}", file=sys.stderr)
            return 1
        length = waves["time"][-1] - ramp
        settled = run_time(waves, ramp)
        shown = "never" if settled is None else f"{settled * 1e6:.2f} us"
        print(f"{name}: settled {shown} after the ramp, run {length * 1e6:.0f} us", file=sys.stderr)
        results.append((settled, length))
    print(f"time_us = {worst_time_us(results):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
