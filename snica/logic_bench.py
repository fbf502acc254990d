"""Calibration logic bench around the channel model."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from snica import logic_cases

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/snica_cal.sv", "model/snica_model.sv", "benches/logic_bench.sv")
DONE_LIMIT_US = 600.0
OFFSET_LIMIT_UV = 30.0
CI_NOISE_PARTS = 40
MODEL_PARAMETERS = ROOT / "tests/cases/logic_model.params"
RUN_SECONDS = 1200

PROBE = re.compile(r"^probe null_code (\S+) uv_per_code (\S+)$")
CASE = re.compile(r"^case (\S+) det_uv (\S+) position (\S+) code (\d+) done_us (\S+) kept ([01]) "
                  r"reset_held ([01]) flips (\d+) strobes (\d+)$")
RESET = re.compile(r"^reset samples (\d+) unknowns (\d+)$")
IGNORED = (
    re.compile(r"^start \S+$"),
    re.compile(r"^strobe \d+ code \d+ half [01] cmp [01]$"),
    re.compile(r"^unknown .+$"),
    re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+\w*\)$"),
)
END = "end of bench"


class BenchError(Exception):
    """The bench could not run or printed something it can't read."""


def number(text, line):
    """A finite float from a bench line."""
    try:
        result = float(text)
    except ValueError:
        raise BenchError(f"not a number in: {line}") from None
    if not math.isfinite(result):
        raise BenchError(f"not a finite number in: {line}")
    return result


def parse(text):
    """Read the probe, the cases and the reset summary that one run printed."""
    result = {"probe": None, "cases": [], "reset": None}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line == END:
            ended = True
        elif match := PROBE.match(line):
            result["probe"] = (number(match[1], line), number(match[2], line))
        elif match := CASE.match(line):
            result["cases"].append({
                "name": match[1],
                "det_uv": number(match[2], line),
                "position": number(match[3], line),
                "code": int(match[4]),
                "done_us": number(match[5], line),
                "kept": match[6] == "1",
                "reset_held": match[7] == "1",
                "flips": int(match[8]),
                "strobes": int(match[9]),
            })
        elif match := RESET.match(line):
            result["reset"] = (int(match[1]), int(match[2]))
        elif not any(pattern.match(line) for pattern in IGNORED):
            raise BenchError(f"unparsed line: {line}")
    if not ended:
        raise BenchError("the bench did not reach its end")
    return result


def best_code(position):
    """The code nearest a null position, within the trim range."""
    return min(127, max(0, math.floor(position + 0.5)))


def case_failures(case):
    """Reasons why one case fails, empty when it passes."""
    reasons = []
    expected = best_code(case["position"])
    if case["code"] != expected:
        reasons.append(f"code {case['code']}, best {expected}")
    if not 0.0 < case["done_us"] <= DONE_LIMIT_US:
        reasons.append(f"done after {case['done_us']:.1f} us")
    if not case["kept"]:
        reasons.append("code or done lost after enable fell")
    if not case["reset_held"]:
        reasons.append("reset did not clear the outputs")
    return reasons


def residual_uv(case, uv_per_code):
    """Input offset left after trim, from the null position and the final code."""
    return (case["position"] - case["code"]) * uv_per_code


def read_parameters(path):
    """Name and value lines of a model parameter file, in order."""
    values = {}
    if path is None:
        return values
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such parameter file")
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise BenchError(f"{path}: unreadable line: {line}")
        number(fields[1], line)
        values[fields[0]] = fields[1]
    return values


def write_parameters(path, values):
    """Write a model parameter file."""
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def read_table(path, columns):
    """Rows of a case list with the given number of columns, comments skipped."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such case list")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise BenchError(f"{path}: expected {columns} fields in: {line}")
        rows.append(fields)
    return rows


class Bench:
    """One compiled image of the logic, the model and the bench top."""

    def __init__(self, work, model=None, jobs=2):
        self.work = Path(work).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        self.model = Path(model) if model else ROOT / SOURCES[1]
        self.jobs = max(1, jobs)
        self.image = self.work / "logic_bench.vvp"
        self.runs = 0

    def compile(self):
        """Compile the logic, the model and the bench top."""
        sources = [ROOT / SOURCES[0], self.model, ROOT / SOURCES[2]]
        for source in sources:
            if not source.is_file():
                raise BenchError(f"{source}: no such source")
        print(f"compiling {', '.join(str(source.relative_to(ROOT)) if source.is_relative_to(ROOT) else str(source) for source in sources)}",
              flush=True)
        result = subprocess.run(["iverilog", "-g2012", "-o", str(self.image)] + [str(s) for s in sources],
                                capture_output=True, text=True)
        (self.work / "compile.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not self.image.is_file():
            raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    def run(self, name, plusargs):
        """Run the image once and read what it printed."""
        log = self.work / f"{name}.log"
        try:
            result = subprocess.run(["vvp", "-n", str(self.image)] + plusargs, capture_output=True,
                                    text=True, timeout=RUN_SECONDS, cwd=self.work)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: vvp ran past {RUN_SECONDS} s") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{name}: vvp exited with {result.returncode}, see {log}")
        if result.stderr.strip():
            raise BenchError(f"{name}: vvp wrote to stderr: {result.stderr.strip().splitlines()[0]}")
        self.runs += 1
        return parse(result.stdout)

    def probe(self, name, parameters=None):
        """Null position and input scale of the model."""
        plusargs = [f"+model_params={Path(parameters).resolve()}"] if parameters else []
        probe = self.run(name, plusargs)["probe"]
        if probe is None:
            raise BenchError(f"{name}: no probe line")
        if probe[1] <= 0.0:
            raise BenchError(f"{name}: the model's trim moves the null the wrong way ({probe[1]} uV per code)")
        return probe

    def run_cases(self, name, cases_file, probe, plusargs=()):
        """Run a case list with a known probe, split over the jobs."""
        lines = [line for line in Path(cases_file).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
        if not lines:
            raise BenchError(f"{cases_file}: no cases")
        chunks = [lines[index::self.jobs] for index in range(self.jobs)]
        given = [f"+null_code={probe[0]:.6f}", f"+uv_per_code={probe[1]:.6f}", *plusargs]

        def one(index):
            path = self.work / f"{name}_{index}.txt"
            path.write_text("\n".join(chunks[index]) + "\n")
            return self.run(f"{name}_{index}", given + [f"+cases={path.name}"])["cases"]

        with ThreadPoolExecutor(self.jobs) as pool:
            results = [case for chunk in pool.map(one, range(len(chunks))) if chunk for case in chunk]
        if len(results) != len(lines):
            raise BenchError(f"{name}: {len(results)} results for {len(lines)} cases")
        return results

    def parallel(self, function, items):
        """Map a function over items on the jobs."""
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(function, items))


def noisy_parts(bench, parts, parameters, probe, label):
    """Calibrate parts with seeded noise and return each part's residual offset."""
    base = read_parameters(parameters)

    def one(row):
        name, det_uv, comparator_mv, seed = row
        values = dict(base, comparator_offset_mv=comparator_mv)
        file = write_parameters(bench.work / f"{label}_{name}.params", values)
        path = bench.work / f"{label}_{name}.txt"
        path.write_text(f"{name} det {det_uv} 0 0 -1\n")
        result = bench.run(f"{label}_{name}", [f"+model_params={file}", f"+noise_seed={seed}",
                                                f"+null_code={probe[0]:.6f}", f"+uv_per_code={probe[1]:.6f}",
                                                f"+cases={path.name}"])
        if len(result["cases"]) != 1:
            raise BenchError(f"{label}_{name}: no case result")
        case = result["cases"][0]
        case["residual_uv"] = residual_uv(case, probe[1])
        case["comparator_offset_mv"] = float(comparator_mv)
        case["seed"] = int(seed)
        return case

    return bench.parallel(one, parts)


def share_inside(cases):
    """Percentage of parts whose residual offset lies within the limit."""
    inside = sum(1 for case in cases if abs(case["residual_uv"]) <= OFFSET_LIMIT_UV)
    return 100.0 * inside / len(cases)


def report_failures(cases, label):
    """Print each failing case and return how many failed."""
    count = 0
    for case in cases:
        reasons = case_failures(case)
        if reasons:
            count += 1
            print(f"FAIL {label} {case['name']} at null {case['position']:.2f}: {', '.join(reasons)}", flush=True)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--model", help="model source, model/snica_model.sv unless given")
    parser.add_argument("--jobs", type=int, default=min(2, len(os.sched_getaffinity(0))))
    parser.add_argument("--noise-parts", type=int, default=CI_NOISE_PARTS)
    args = parser.parse_args(argv)

    try:
        bench = Bench(args.work, args.model, args.jobs)
        bench.compile()

        # Reset at power-up and in mid-calibration
        print("running the reset test", flush=True)
        reset = bench.run("reset", ["+reset_test"])["reset"]
        if reset is None or reset[0] == 0:
            raise BenchError("the reset test printed no samples")
        print(f"reset test: {reset[1]} unknown of {reset[0]} samples", flush=True)

        # Cases around the typical model, on a coarser time step
        settings = read_parameters(MODEL_PARAMETERS)
        probe = bench.probe("probe", MODEL_PARAMETERS)
        print(f"typical model: null at code {probe[0]:.3f}, {probe[1]:.3f} uV per code", flush=True)
        print(f"running {logic_cases.CASES.relative_to(ROOT)}", flush=True)
        cases = bench.run_cases("cases", logic_cases.CASES, probe,
                                [f"+model_params={MODEL_PARAMETERS.resolve()}"])
        flipped = sum(1 for case in cases if case["flips"] > 0)
        failures = report_failures(cases, "case")
        print(f"{len(cases)} cases, {flipped} with a decision flipped, {failures} failed", flush=True)

        # Trim node offsets with the trim output's spread
        print(f"running {logic_cases.TRIM_PARTS.relative_to(ROOT)}", flush=True)

        def trim_part(row):
            name, offset = row
            file = write_parameters(bench.work / f"{name}.params", dict(settings, trim_zero_uv=offset))
            part_probe = bench.probe(f"{name}_probe", file)
            path = bench.work / f"{name}.txt"
            path.write_text(f"{name} det 0 0 0 -1\n")
            result = bench.run(name, [f"+model_params={file}", f"+null_code={part_probe[0]:.6f}",
                                      f"+uv_per_code={part_probe[1]:.6f}", f"+cases={path.name}"])
            if len(result["cases"]) != 1:
                raise BenchError(f"{name}: no case result")
            return result["cases"][0]

        parts = bench.parallel(trim_part, read_table(logic_cases.TRIM_PARTS, 2))
        part_failures = report_failures(parts, "trim part")
        print(f"{len(parts)} trim parts, {part_failures} failed", flush=True)

        # Short noisy calibration at typ, on the model's own time step
        rows = read_table(logic_cases.NOISE_PARTS, 4)[:args.noise_parts]
        print(f"calibrating {len(rows)} parts with noise", flush=True)
        noisy = noisy_parts(bench, rows, None, bench.probe("noise_probe"), "noise")
        share = share_inside(noisy)
        for case in noisy:
            if abs(case["residual_uv"]) > OFFSET_LIMIT_UV:
                print(f"outside {OFFSET_LIMIT_UV:.0f} uV: {case['name']} residual {case['residual_uv']:.1f} uV", flush=True)
    except BenchError as error:
        print(f"logic bench error: {error}", flush=True)
        return 1

    print(f"{bench.runs} runs of the bench", flush=True)
    print(f"cases = {len(cases) + len(parts)}")
    print(f"failures = {failures + part_failures}")
    print(f"reset_unknowns = {reset[1]}")
    print(f"noise_share_pct = {share:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
