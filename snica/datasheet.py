"""Datasheet from the last sign-off run."""

import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from snica import seed_record
from snica.deck import parameters
from snica.wave import WaveformError, column, read_wrdata

GENERATOR = "make datasheet (python3 -m snica.datasheet)"
CORNER_ORDER = ("typ", "slow", "fast")
COLOURS = {"typ": "#2060a0", "slow": "#c04020", "fast": "#309030"}
COMMAND_NETLISTS = {"flow": "routed logic", "logic": "RTL", "model": "model"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN_ROOT = re.compile(r"(/\S+?)/build/signoff/")
STATUS = re.compile(r"^(met|missed|measured|not measured)\b.*?(\(stretch\))?$")


class DatasheetError(Exception):
    """A sign-off run or record that can't be read."""


# Sign-off run

def load_rows(config):
    """Rows of a configuration and its included limits, in the order of the sign-off table."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config}: no such configuration")
    top = tomllib.loads(config.read_text())
    rows = []
    include = top.get("include")
    if include:
        rows += tomllib.loads(Path(include).read_text()).get("spec", [])
    rows += top.get("spec", [])
    for row in rows:
        row["bench"] = row["figure"].split(".")[0]
    return rows


def read_values(path):
    """Figures of a sign-off run by row name, each as (where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value is not finite")
            values.setdefault(fields[0], []).append((fields[1], value, fields[3], fields[4]))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def read_status(path):
    """Status of each row in a sign-off table, by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit | Worst |"):
        raise DatasheetError(f"{path}: not a sign-off table")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: garbled line {line!r}")
        match = STATUS.match(cells[7])
        if not match:
            raise DatasheetError(f"{path}: unknown status {cells[7]!r}")
        status[cells[0]] = match.group(1) + (" (stretch)" if match.group(2) else "")
    return status


def read_pending(path):
    """Keys of the pending list."""
    path = Path(path)
    if not path.is_file():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def worst(values, low=None, high=None):
    """The figure nearest to or furthest beyond its limits, as (where, value)."""
    if not values:
        raise DatasheetError("no figures to pick from")

    def margin(item):
        value = item[1]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins) if margins else 0.0

    return min(values, key=margin)[:2]


def typical(values):
    """Figures of the typical corner."""
    return [value for where, value, *_ in values if where.split()[0].rstrip(",") == "typ"]


def number(value):
    """A figure with four significant digits."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def figure_range(values):
    """One figure, or the span of several."""
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row):
    """The limit of a row in words."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "reported"


def bench_netlist(run, bench, netlist):
    """What a bench simulated: the extracted core, schematics, or no circuit."""
    if netlist == "configured":
        return COMMAND_NETLISTS.get(bench, "command bench")
    for cells in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        if "extracted by" in cells.read_text(errors="replace")[:200]:
            return "schematic with the extracted core"
    return netlist


def run_root(run):
    """Project folder that a sign-off run was made in."""
    for log in sorted(Path(run).glob("spec/*/*/*.cmd")):
        match = RUN_ROOT.search(log.read_text())
        if match:
            return Path(match.group(1))
    return None


def git(folder, *arguments):
    """Output of a git command, or None where it fails."""
    try:
        result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return result.stdout


def run_commit(run, root):
    """Commit whose sources match the inputs that a sign-off run recorded, or None."""
    report = json.loads((Path(run) / "report.json").read_text())
    sources = {path: digest for path, digest in report.get("inputs", {}).items() if not path.startswith("build/")}
    if not sources:
        return None
    for folder in (run_root(run), Path(root)):
        if folder is None or not folder.is_dir():
            continue
        head = git(folder, "rev-parse", "--short", "HEAD")
        if head is None:
            continue
        commit = head.decode().strip()
        for path, digest in sources.items():
            text = git(folder, "show", f"{commit}:{path}")
            if text is None or hashlib.sha256(text).hexdigest() != digest:
                break
        else:
            return commit
    return None


class Run:
    """A finished `signoff run` and what it printed."""

    def __init__(self, folder, config, root="."):
        self.folder = Path(folder)
        report = self.folder / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{self.folder}: no sign-off run found (no report.json); run make signoff first")
        try:
            self.report = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report}: {error}") from None
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.status = read_status(self.folder / "spec" / "table.md")
        self.rows = load_rows(config)
        self.config = Path(config)
        self.date = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        self.commit = run_commit(self.folder, root)

    def name(self):
        """How the datasheet names this run."""
        commit = f"the sources of commit {self.commit}" if self.commit else "sources that match no commit found"
        return f"`signoff run {self.config}` on {commit}, finished {self.date}, verdict {self.report.get('verdict', 'unknown')}"

    def source(self, folders):
        """Caption naming the run folders that a figure came from and what they simulated."""
        commit = f"commit {self.commit}" if self.commit else "unmatched commit"
        bench = folders.split("/")[0]
        netlist = bench_netlist(self.folder, bench, "schematic")
        return f"signoff run {self.config}, {commit}, {self.date}, runs spec/{folders}, {netlist}"


# Results table

def results_table(run, pending):
    """Markdown table of every row of the run."""
    lines = [
        "| Row | Limit | Typical | Worst | Where | Netlist | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    prefix = run.config.stem
    for row in run.rows:
        values = run.values.get(row["name"], [])
        status = run.status.get(row.get("about", ""), "not in the table")
        if f"{prefix}:spec:{row['name']}" in pending:
            status += ", pending"
        typical_text = worst_text = where = netlist = ""
        if values:
            typical_text = figure_range(typical(values))
            where, value = worst(values, row.get("min"), row.get("max"))
            worst_text = number(value)
            netlist = bench_netlist(run.folder, row["bench"], values[0][3])
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | {typical_text} | {worst_text} | {where} | {netlist} | {status} |")
    return "\n".join(lines) + "\n"


# Plots

def figure_figures(path):
    """Figures that a run printed as name = number."""
    found = {}
    if not Path(path).is_file():
        return found
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def new_figure(rows=1, columns=1, size=(6.4, 3.6)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, columns, figsize=size, squeeze=False)
    return plt, figure, axes


def save(plt, figure, path, source):
    """Write a plot with its source and generator at the foot."""
    figure.text(0.01, 0.005, f"{source}. Generated by {GENERATOR}.", fontsize=5.5, color="#555555", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110, metadata={"Software": GENERATOR, "Description": source})
    plt.close(figure)


def plot_gain(run, path):
    """Channel gain of every run at each corner."""
    results = seed_record.collect(run.folder)
    plt, figure, axes = new_figure()
    axis = axes[0][0]
    for index, corner in enumerate(CORNER_ORDER):
        for item in (item for item in results if item["corner"] == corner):
            plain = item["sample"] == "none"
            if item["figures"]:
                axis.plot(index + (0 if plain else 0.12), item["figures"]["gain_db"], "o" if plain else "s",
                          color=COLOURS[corner], fillstyle="full" if plain else "none")
            else:
                axis.annotate(f"sample {item['sample']} stopped", (index + 0.12, 54.4), fontsize=7, color=COLOURS[corner])
    for limit in (54, 63):
        axis.axhline(limit, color="#888888", linestyle="--", linewidth=0.8)
    axis.set_xticks(range(len(CORNER_ORDER)), CORNER_ORDER)
    axis.set_ylim(53, 64)
    axis.set_ylabel("Channel gain (dB)")
    axis.set_title("Gain at 300 uV, plain runs (filled) and mismatch samples", fontsize=9)
    save(plt, figure, path, run.source("channel/*"))
    return f"Channel gain at each corner, plain runs and mismatch samples, limits dashed ({run.source('channel/*')})."


def channel_record(run, corner):
    """Waveforms and timeline of a plain channel run."""
    folder = run.folder / "spec" / "channel" / corner
    waves = read_wrdata(folder / "channel.dat")
    deck = parameters(folder / "run.sp", ("t_enable", "t_step", "v_step"))
    return waves, deck


def plot_calibration(run, path):
    """Trim code and output during the calibration at the typical corner."""
    waves, deck = channel_record(run, "typ")
    time = column(waves, "time")
    vdd = column(waves, "v(vdd)")
    level = 0.5 * float(np.max(vdd))
    code = sum((column(waves, f"v(c{index})") > level).astype(int) << index for index in range(7))
    output = column(waves, "v(outp)-v(outn)")
    shown = time < deck["t_step"]

    plt, figure, axes = new_figure(2, 1, (6.4, 4.4))
    top, bottom = axes[0][0], axes[1][0]
    top.step(1e6 * time[shown], code[shown], where="post", color=COLOURS["typ"])
    top.set_ylabel("Trim code")
    top.set_ylim(0, 128)
    bottom.plot(1e6 * time[shown], 1e3 * output[shown], color=COLOURS["typ"], linewidth=0.7)
    bottom.set_ylabel("outp - outn (mV)")
    bottom.set_xlabel("Time (us)")
    for axis in (top, bottom):
        axis.axvline(1e6 * deck["t_enable"], color="#888888", linestyle=":", linewidth=0.8)
    top.set_title("Calibration at typ, enable dotted", fontsize=9)
    save(plt, figure, path, run.source("channel/typ"))
    return f"Trim code and differential output from power-up to the end of the calibration, typical corner, plain run ({run.source('channel/typ')})."


def plot_step(run, path):
    """Output after the 300 uV step at each corner."""
    plt, figure, axes = new_figure()
    axis = axes[0][0]
    for corner in CORNER_ORDER:
        waves, deck = channel_record(run, corner)
        time = column(waves, "time")
        output = column(waves, "v(outp)-v(outn)")
        shown = time > deck["t_step"] - 10e-6
        base = np.mean(output[(time > deck["t_step"] - 10e-6) & (time < deck["t_step"])])
        axis.plot(1e6 * (time[shown] - deck["t_step"]), 1e3 * (output[shown] - base), color=COLOURS[corner], label=corner, linewidth=0.8)
    axis.set_xlabel("Time after the step (us)")
    axis.set_ylabel("Output change (mV)")
    axis.legend(fontsize=8)
    axis.set_title("Response to a 300 uV detector step, plain runs", fontsize=9)
    save(plt, figure, path, run.source("channel/{typ,slow,fast}"))
    return f"Differential output after a 300 uV detector step at each corner ({run.source('channel/{typ,slow,fast}')})."


def plot_noise(run, path):
    """Input noise at 200 kHz beside the trim node's baseband noise."""
    plt, figure, axes = new_figure(1, 2, (7.2, 3.6))
    left, right = axes[0]
    corners = [corner for corner in CORNER_ORDER if (run.folder / "spec" / "noise" / corner / "run.log").is_file()]
    if not corners:
        raise DatasheetError(f"{run.folder}: no noise runs")
    missing = []
    for index, corner in enumerate(corners):
        folder = run.folder / "spec" / "noise" / corner
        printed = figure_figures(folder / "run.log")
        for offset, name in ((-0.15, "input_nv"), (0.15, "amplifier_nv")):
            if name not in printed:
                raise DatasheetError(f"{folder / 'run.log'}: no {name}")
            left.bar(index + offset, printed[name], width=0.28, color=COLOURS[corner], alpha=1.0 if name == "input_nv" else 0.45)
        spectrum = folder / "trim_noise.dat"
        if spectrum.is_file():
            waves = read_wrdata(spectrum)
            right.loglog(column(waves, "frequency"), 1e9 * column(waves, "onoise_spectrum"), color=COLOURS[corner], label=corner)
        else:
            missing.append(corner)
        if "trim_nv_1k" in printed:
            right.loglog(1e3, printed["trim_nv_1k"], "o", color=COLOURS[corner], label=f"{corner}, 1 kHz")
    left.axhline(40, color="#888888", linestyle="--", linewidth=0.8)
    left.axhline(25, color="#888888", linestyle=":", linewidth=0.8)
    left.set_xticks(range(len(corners)), corners)
    left.set_ylabel("nV/rtHz at 200 kHz")
    left.set_title("Input (dark) and amplifier (light)", fontsize=9)
    right.set_xlim(10, 20e3)
    right.set_ylim(10, 3000)
    right.set_xlabel("Frequency (Hz)")
    right.set_ylabel("Trim node noise (nV/rtHz)")
    right.set_title("Trim node, ahead of the modulator", fontsize=9)
    right.legend(fontsize=7)
    if missing:
        right.text(0.05, 0.05, f"no spectrum in this run at {' and '.join(missing)}", transform=right.transAxes, fontsize=7)
    save(plt, figure, path, run.source("noise/*"))
    note = f" The run wrote no spectrum at {' and '.join(missing)}, so only the 1 kHz figure is shown there." if missing else ""
    return (f"Input noise at 200 kHz, an estimate from .noise with the choppers held, limit dashed and stretch dotted, beside the "
            f"trim node's own noise from 10 Hz to 20 kHz ({run.source('noise/*')}).{note}")


def plot_psrr(run, path):
    """Supply rejection at each ripple frequency and corner."""
    plt, figure, axes = new_figure()
    axis = axes[0][0]
    found = False
    for name, marker in (("psrr", "o-"), ("psrr_mismatch", "s")):
        by_corner = {}
        for where, value, *_ in run.values.get(name, []):
            match = re.match(r"^(\w+) fripple=([0-9.eE+]+)( sample (\d+))?$", where)
            if not match:
                raise DatasheetError(f"unexpected place {where!r} in row {name}")
            by_corner.setdefault((match.group(1), match.group(4)), []).append((float(match.group(2)), value))
        order = {corner: index for index, corner in enumerate(CORNER_ORDER)}
        for (corner, sample), points in sorted(by_corner.items(), key=lambda item: (order.get(item[0][0], 9), item[0][1] or "")):
            points.sort()
            frequencies, figures = zip(*points)
            axis.semilogx(frequencies, figures, marker, color=COLOURS.get(corner, "#000000"), fillstyle="none" if sample else "full",
                          label=corner if not sample else None, linewidth=0.8)
            found = True
    if not found:
        raise DatasheetError(f"{run.folder}: no supply rejection figures")
    axis.axhline(60, color="#888888", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Ripple frequency (Hz)")
    axis.set_ylabel("Input-referred rejection (dB)")
    axis.legend(fontsize=8)
    axis.set_title("10 mV supply ripple, plain runs (line) and mismatch samples", fontsize=9)
    save(plt, figure, path, run.source("psrr/*"))
    return f"Input-referred supply rejection, worst line of each run, limit dashed ({run.source('psrr/*')})."


# Document

def include(path):
    """Text of a record in doc/, less its title."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if lines and lines[0].startswith("# "):
        lines = lines[1:]
    return "\n".join(lines).strip() + "\n"


def layout_caption(root):
    """Where the layout picture and the core's sign-off figures come from."""
    commit = git(root, "log", "-1", "--format=%h", "--", "doc/core_layout.png")
    commit = commit.decode().strip() if commit else "an uncommitted tree"
    caption = f"The drawn core, redrawn by `make picture` from `make layout` at commit {commit}."
    report = Path(root) / "build" / "signoff" / "core" / "report.json"
    if report.is_file():
        data = json.loads(report.read_text())
        run = run_commit(report.parent, root)
        run = f"the sources of commit {run}" if run else "sources that match no commit found"
        area = data.get("figures", {}).get("core.area_um2")
        checks = ", ".join(f"{name} {check['status']}" for name, check in data.get("checks", {}).items() if name in ("drc", "lvs", "pex"))
        if area:
            caption += f" The last `signoff run signoff/core.toml`, on {run}, gave {area:,.0f} um2 on the drawn layout, {checks}, verdict {data.get('verdict')}."
    return caption


def build(run_folder, config, doc, root="."):
    """Write the datasheet and its plots, and return the datasheet's path."""
    run = Run(run_folder, config, root)
    doc = Path(doc)
    pending = read_pending(Path(root) / "signoff" / "pending")
    print(f"datasheet: reading {run.name()}")

    plots = []
    for name, title, draw in (
        ("gain_corners.png", "Gain over corners", plot_gain),
        ("calibration.png", "Calibration", plot_calibration),
        ("step_response.png", "Step response", plot_step),
        ("noise.png", "Noise", plot_noise),
        ("psrr.png", "Supply rejection", plot_psrr),
    ):
        print(f"datasheet: drawing {doc / name}")
        try:
            caption = draw(run, doc / name)
        except (WaveformError, seed_record.RecordError) as error:
            raise DatasheetError(str(error)) from None
        plots.append((name, title, caption))

    parts = [
        "# SNICA datasheet\n",
        f"Generated by {GENERATOR} from the sign-off run in `{run.folder}` and the records in `doc/`. Do not edit it by hand.\n",
        include(doc / "product.md"),
        "## Results\n",
        f"These figures come from {run.name()}. "
        "Typical is the figure at the typical corner (a span where the row holds several runs there), and worst is the figure nearest "
        "to its limit or furthest beyond it, at the place given. `signoff` labels every analog row \"schematic\", and the netlist "
        "column says instead what each bench simulated, read from the run's own netlists. A row marked pending is listed in "
        "`signoff/pending` with its reason and best figure.\n",
        results_table(run, pending),
        "### Channel runs\n",
        "Each channel run of the same sign-off run, with its calibration result. A run that stopped gives no figures, "
        "and its rows above are not measured.\n",
        seed_record.table(seed_record.collect(run.folder)),
        "## Test conditions\n",
        include(doc / "conditions.md").replace("## ", "### "),
        "## Plots\n",
    ]
    for name, title, caption in plots:
        parts.append(f"### {title}\n\n![{title}]({name})\n\n{caption}\n")
    parts.append(f"### Layout\n\n![Drawn core](core_layout.png)\n\n{layout_caption(root)}\n")

    target = doc / "datasheet.md"
    target.write_text("\n".join(parts))
    print(f"datasheet: wrote {target}")
    return target


def main(argv):
    run_folder = argv[0] if argv else "build/signoff/snica"
    try:
        build(run_folder, "signoff/snica.toml", "doc")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
