"""Long linearity sweep of the model at every corner, recorded in a document."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from snica import model_bench, model_fit
from snica.wave import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow", "fast")
SWEEP = {"levels": 61, "span_uv": 300.0, "t_level_us": 200.0}
LIMIT_PCT = 0.5

INTRODUCTION = """# Output linearity

The channel's output is swept against the detector voltage from -300 uV to +300 uV on the
real-number model, in {levels} equal levels held for {t_level_us:.0f} us each, with the trim code
that nulls the model's offset. The nonlinearity is the largest deviation of the settled output
from its least-squares line, in percent of that line's full scale. The specification's stretch
limit is {limit} %.

Each corner's parameters come from the model bench at that corner, which simulates the blocks in
ngspice with the core extracted and every other block from its schematic. The sweep itself runs
on the model in Icarus, not on transistors. You can repeat it with `make linearity`.

## Results

"""


def commit():
    """The commit of the work tree, marked when it holds uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def bench(corner, out, jobs):
    """Run the model bench at one corner and return its folder, or the reason it failed."""
    command = ["signoff", "sim", "signoff/snica.toml", "model", "--corner", corner, "--out", str(out), "-j", str(jobs)]
    print(f"linearity: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec/model" / corner
    if not (folder / "model.params").is_file():
        lines = (result.stdout + result.stderr).strip().splitlines()
        return None, lines[-1] if lines else f"signoff exited {result.returncode}"
    return folder, None


def sweep(folder):
    """The long sweep on the model with one corner's parameters."""
    params = folder / "model.params"
    values = {}
    for line in params.read_text().splitlines():
        name, number = line.split()
        values[name] = float(number)
    code = int(np.clip(round(64 + (values["offset_uv"] - values["trim_zero_uv"]) / values["trim_step_uv"]), 0, 127))
    image = model_bench.compile_model(folder)
    levels, outputs = model_bench.model_sweep(image, params, code, SWEEP)
    slope = np.polyfit(levels, outputs, 1)[0]
    worst = levels[np.argmax(np.abs(outputs - np.polyval(np.polyfit(levels, outputs, 1), levels)))]
    return {
        "code": code,
        "gain_db": 20 * np.log10(abs(slope)),
        "nonlinearity_pct": model_fit.nonlinearity(levels, outputs),
        "worst_uv": 1e6 * worst,
        "levels": levels,
        "outputs": outputs,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/linearity")
    parser.add_argument("--record", default="doc/linearity.md")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args()

    out = (ROOT / options.out).resolve()
    revision = commit()
    rows, failures = [], 0
    for corner in options.corners.split(","):
        folder, reason = bench(corner, out / corner, options.jobs)
        if folder is None:
            failures += 1
            print(f"linearity: {corner}: model bench failed: {reason}", flush=True)
            rows.append(f"| {corner} | | | | | failed: {reason} |")
            continue
        try:
            result = sweep(folder)
        except (model_bench.SimulationError, WaveformError, OSError, ValueError) as error:
            failures += 1
            print(f"linearity: {corner}: sweep failed: {error}", flush=True)
            rows.append(f"| {corner} | | | | | failed: {error} |")
            continue
        status = "met" if result["nonlinearity_pct"] <= LIMIT_PCT else "missed"
        if status == "missed":
            failures += 1
        print(f"linearity: {corner}: {result['nonlinearity_pct']:.4f} % at {result['worst_uv']:.0f} uV, "
              f"gain {result['gain_db']:.2f} dB, code {result['code']}", flush=True)
        rows.append(f"| {corner} | {result['code']} | {result['gain_db']:.2f} | {result['nonlinearity_pct']:.4f} "
                    f"| {result['worst_uv']:.0f} | {status} |")

    text = INTRODUCTION.format(limit=LIMIT_PCT, **SWEEP)
    text += "| Corner | Code | Slope (dB) | Nonlinearity (%) | Worst level (uV) | Status |\n"
    text += "|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n\n"
    text += (f"These figures come from `make linearity` on commit {revision}, on the model with parameters from "
             f"`signoff sim signoff/snica.toml model --corner CORNER` (plain runs, no mismatch sample), "
             f"{failures} of {len(rows)} corners failed or missed.\n")
    record = ROOT / options.record
    record.write_text(text)
    print(f"linearity: wrote {record.relative_to(ROOT)}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
