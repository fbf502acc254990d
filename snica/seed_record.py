"""Record of channel runs over mismatch seeds."""

import re
import sys
from pathlib import Path

FIGURES = ("gain_db", "settle_us", "offset_before_uv", "offset_after_uv", "code", "done_us", "power_uw")
CORNER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_sample_(?P<sample>\d+))?$")
STOP = re.compile(r"timestep too small; time = ([-+0-9.eE]+)[^:\n]*:?\s*(.*)", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(Exception):
    """A run folder that can't be read."""


def post_figures(path):
    """Read the figures that the channel post printed."""
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise RecordError(f"{path}: unreadable figure in {line!r}") from error
    return found


def run_result(folder):
    """Corner, sample, state and figures of one channel run folder."""
    folder = Path(folder)
    match = CORNER.match(folder.name)
    if not match:
        raise RecordError(f"{folder}: not a channel run folder")
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"{folder}: no run.log")
    result = {
        "corner": match.group("corner"),
        "sample": match.group("sample") or "none",
        "state": "no figures",
        "figures": {},
        "minutes": None,
    }

    # stopped runs
    stop = STOP.search(log.read_text(errors="replace"))
    if stop:
        where = stop.group(2).strip().rstrip(".") or "cause unrecorded"
        result["state"] = f"stopped at {1e6 * float(stop.group(1)):.2f} us ({where})"
        return result

    # finished runs
    post = folder / "post.log"
    if post.is_file():
        figures = post_figures(post)
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise RecordError(f"{post}: missing {', '.join(missing)}")
        result["state"] = "finished"
        result["figures"] = figures
    start = folder / "run.log.cmd"
    if start.is_file():
        result["minutes"] = (log.stat().st_mtime - start.stat().st_mtime) / 60
    return result


def collect(root):
    """Every channel run under a signoff output folder."""
    folders = sorted(Path(root).glob("spec/channel/*/"))
    if not folders:
        raise RecordError(f"{root}: no channel runs")
    order = {"typ": 0, "slow": 1, "fast": 2}
    results = [run_result(folder) for folder in folders]
    return sorted(results, key=lambda item: (order.get(item["corner"], 9), item["corner"], item["sample"] != "none", item["sample"]))


def table(results):
    """Markdown table of the runs."""
    lines = [
        "| Corner | Sample | Run | Gain (dB) | Settling (us) | Offset before (uV) | Offset after (uV) | Code | Done (us) | Power (uW) | Wall time (min) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in results:
        figures = item["figures"]
        cells = [item["corner"], item["sample"], item["state"]]
        if figures:
            cells += [
                f"{figures['gain_db']:.2f}",
                f"{figures['settle_us']:.1f}",
                f"{figures['offset_before_uv']:.0f}",
                f"{figures['offset_after_uv']:.1f}",
                f"{figures['code']:.0f}",
                f"{figures['done_us']:.0f}",
                f"{figures['power_uw']:.0f}",
            ]
        else:
            cells += [""] * 7
        cells.append("" if item["minutes"] is None else f"{item['minutes']:.1f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m snica.seed_record OUT_FOLDER RECORD", file=sys.stderr)
        return 2
    try:
        results = collect(argv[0])
    except RecordError as error:
        print(f"seed_record: {error}", file=sys.stderr)
        return 1
    text = table(results)
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[1]).write_text(text)
    print(text, end="")
    finished = sum(item["state"] == "finished" for item in results)
    print(f"{finished} of {len(results)} runs finished")
    return 0 if finished == len(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
