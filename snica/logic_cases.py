"""Case lists of the calibration logic bench."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic_cases.txt"
TRIM_PARTS = ROOT / "tests/cases/logic_trim_parts.txt"
NOISE_PARTS = ROOT / "tests/cases/cal_noise_parts.txt"

STROBES = 24
UNVOTED_STROBES = 4
STEPS = (32, 16, 8, 4, 4, 2, 1)
FLIP_WINDOW = 4.0
TRIM_SIGMA_UV = 263.0
COMPARATOR_SIGMA_MV = 2.5
TRIM_PART_COUNT = 20
NOISE_PART_COUNT = 1000
TRIM_SEED = 20
NOISE_SEED = 30


def threshold_positions():
    """Null positions 0.1 LSB on each side of every code threshold, the ends included."""
    positions = []
    for lower in range(-1, 128):
        for side in (-0.1, 0.1):
            positions.append(round(lower + 0.5 + side, 1))
    return positions


def trial_thresholds(position):
    """Null positions at which the unvoted trials decide, for a noiseless search."""
    code = 64
    thresholds = []
    for index in range(UNVOTED_STROBES):
        thresholds.append(code - 0.5)
        step = STEPS[index]
        code = min(127, max(0, code + step if position > code - 0.5 else code - step))
    return thresholds


def case_lines():
    """Lines of name, input, value, enable periods, reset period and flipped strobe."""
    lines = ["# name input value enable_periods reset_period flipped_strobe"]

    # Thresholds in both signs
    for position in threshold_positions():
        lines.append(f"threshold_{position:+06.1f} position {position:.1f} 0 0 -1")

    # Inputs beyond the trim range
    for position in (-60.0, -20.0, -3.0, 130.0, 150.0, 200.0):
        lines.append(f"beyond_{position:+06.1f} position {position:.1f} 0 0 -1")

    # Single decisions of the unvoted trials, where they lie within 4 codes of the input
    for strobe in range(UNVOTED_STROBES):
        for position in threshold_positions():
            if abs(position - trial_thresholds(position)[strobe]) >= FLIP_WINDOW:
                continue
            lines.append(f"flip_{strobe:02d}_{position:+06.1f} position {position:.1f} 0 0 {strobe}")

    # Single strobes of the voted trials at every eleventh position, so both sides come in
    for strobe in range(UNVOTED_STROBES, STROBES):
        for position in threshold_positions()[::11]:
            lines.append(f"flip_{strobe:02d}_{position:+06.1f} position {position:.1f} 0 0 {strobe}")

    # Enable for one period, and falling early
    lines.append("enable_pulse_low position 37.4 1 0 -1")
    lines.append("enable_pulse_high position 90.6 1 0 -1")
    lines.append("enable_early_fall position 58.6 5 0 -1")
    lines.append("enable_fall_in_calibration position 71.4 40 0 -1")

    # Reset in mid-calibration, enable still high
    lines.append("reset_in_wait position 44.6 0 8 -1")
    lines.append("reset_in_calibration position 83.4 0 60 -1")
    lines.append("reset_in_last_trial position 12.6 0 105 -1")
    return lines


def trim_part_lines():
    """Parts whose trim node carries an offset drawn with the trim output's spread."""
    rng = np.random.default_rng(TRIM_SEED)
    offsets = rng.normal(0.0, TRIM_SIGMA_UV, TRIM_PART_COUNT)
    lines = ["# part trim_zero_uv"]
    lines += [f"trim_part_{index:02d} {offset:.2f}" for index, offset in enumerate(offsets)]
    return lines


def noise_part_lines():
    """Parts with an input offset, a comparator offset and a noise seed each."""
    rng = np.random.default_rng(NOISE_SEED)
    offsets = rng.normal(0.0, TRIM_SIGMA_UV, NOISE_PART_COUNT)
    comparator = rng.normal(0.0, COMPARATOR_SIGMA_MV, NOISE_PART_COUNT)
    lines = ["# part det_uv comparator_offset_mv noise_seed"]
    lines += [f"noise_part_{index:04d} {offset:.2f} {mv:.4f} {index + 1}"
              for index, (offset, mv) in enumerate(zip(offsets, comparator))]
    return lines


def write_all():
    """Write every case list."""
    for path, lines in ((CASES, case_lines()), (TRIM_PARTS, trim_part_lines()),
                        (NOISE_PARTS, noise_part_lines())):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {len(lines) - 1} lines to {path.relative_to(ROOT)}")


if __name__ == "__main__":
    write_all()
    sys.exit(0)
