"""Calibration with seeded noise on the model at each corner."""

import argparse
import os
import sys
from pathlib import Path

from snica import logic_bench, logic_cases
from snica.logic_bench import BenchError

# Input noise of the channel, detector resistance included (total_nv of the noise bench)
NOISE_NV = {"typ": 80.3, "slow": 77.7, "fast": 89.2}


def corner_parameters(runs, corner):
    """The model parameters that the model bench wrote for a corner."""
    path = Path(runs) / "spec" / "model" / corner / "model.params"
    if not path.is_file():
        raise BenchError(f"{path}: no model parameters, run the model bench at {corner} first")
    return path


def calibrate_corner(bench, runs, corner, rows):
    """Calibrate every part at one corner and return the probe and the parts."""
    values = logic_bench.read_parameters(corner_parameters(runs, corner))
    values["noise_nv"] = f"{NOISE_NV[corner]}"
    parameters = logic_bench.write_parameters(bench.work / f"{corner}.params", values)
    probe = bench.probe(f"{corner}_probe", parameters)
    print(f"{corner}: null at code {probe[0]:.3f}, {probe[1]:.3f} uV per code, "
          f"{NOISE_NV[corner]} nV/rtHz, {len(rows)} parts", flush=True)
    parts = logic_bench.noisy_parts(bench, rows, parameters, probe, corner)
    return probe, parts


def summary_lines(corner, parts):
    """Share inside the limit, worst residual and every part outside it."""
    share = logic_bench.share_inside(parts)
    inside_range = [part for part in parts if -0.5 <= part["position"] <= 127.5]
    worst = max(inside_range, key=lambda part: abs(part["residual_uv"]))
    late = [part for part in parts if not 0.0 < part["done_us"] <= logic_bench.DONE_LIMIT_US]
    lines = [f"{corner}: {share:.1f} % of {len(parts)} parts inside {logic_bench.OFFSET_LIMIT_UV:.0f} uV, "
             f"{len(parts) - len(inside_range)} beyond the trim range, worst of the others "
             f"{worst['residual_uv']:.1f} uV ({worst['name']}), {len(late)} without done in time"]
    for part in parts:
        if abs(part["residual_uv"]) > logic_bench.OFFSET_LIMIT_UV:
            lines.append(f"{corner}: outside {part['name']} det {part['det_uv']:.1f} uV, "
                         f"comparator {part['comparator_offset_mv']:.2f} mV, seed {part['seed']}, "
                         f"code {part['code']}, null {part['position']:.2f}, residual {part['residual_uv']:.1f} uV")
    return share, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/model", help="output folder of the model bench")
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--parts", type=int, default=logic_cases.NOISE_PART_COUNT)
    parser.add_argument("--work", default="build/cal_noise")
    parser.add_argument("--jobs", type=int, default=min(2, len(os.sched_getaffinity(0))))
    args = parser.parse_args(argv)

    try:
        bench = logic_bench.Bench(args.work, jobs=args.jobs)
        bench.compile()
        rows = logic_bench.read_table(logic_cases.NOISE_PARTS, 4)[:args.parts]
        report = []
        for corner in args.corners.split(","):
            if corner not in NOISE_NV:
                raise BenchError(f"no noise density for corner {corner}")
            _, parts = calibrate_corner(bench, args.runs, corner, rows)
            share, lines = summary_lines(corner, parts)
            report += lines
            print(f"noise_share_pct_{corner} = {share:.1f}", flush=True)
    except BenchError as error:
        print(f"cal_noise error: {error}", flush=True)
        return 1

    record = Path(args.work) / "cal_noise.txt"
    record.write_text("\n".join(report) + "\n")
    print("\n".join(report))
    print(f"record written to {record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
