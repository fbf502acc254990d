"""Model bench: block runs, the model's parameters, the model against the transistor channel."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from snica import model_fit
from snica.deck import parameters
from snica.measure import window_mean
from snica.wave import WaveformError, column, read_table, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CHOPPER = 200e3
PERIOD = 1 / CHOPPER
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
ERRORS = re.compile(r"^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$", re.IGNORECASE | re.MULTILINE)

# Transistor and model step runs, from the operating point at a fixed code
STEP = {"code": 64, "t_step": 40e-6, "t_stop": 110e-6, "t_read": 5e-6, "v_step": 300e-6}

# Chopper run of the first stage: +v_step until t_flip, then -v_step
CHOPPER_RUN = {"v_step": 300e-6, "t_flip": 26e-6, "t_stop": 51e-6, "t_settle": 10e-6}

SWEEP = {"levels": 13, "span_uv": 300.0, "t_level_us": 100.0}


class SimulationError(RuntimeError):
    """A simulation failed or left no result."""


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models, one thread per run."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models / name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(title, body, values, folder, name):
    """Write a deck from a bench body, with the corner's header, the cells and the parameters."""
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {stdcells}",
             f".include {ROOT / 'cells/spice/bandpass.spice'}",
             f".include {ROOT / 'cells/spice/lowpass.spice'}",
             f".include {ROOT / 'cells/spice/snica.spice'}"]
    for key, number in values.items():
        lines.append(f".param {key}={number!r}")
        lines.append(f".csparam {key}={number!r}")
    lines.append((ROOT / "benches/model" / body).read_text())
    lines.append(".end")
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def ngspice(deck):
    """Run one deck in its folder and return its log, failing on any error."""
    log = deck.with_suffix(".log")
    print(f"model_bench: running {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0 or ERRORS.search(text):
        found = ERRORS.search(text)
        raise SimulationError(f"{deck.name}: ngspice exit {result.returncode}"
                              + (f", {found.group(0).strip()}" if found else ""))
    return text


def echoed(text, name):
    """A figure that a deck echoed as 'name = number'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"no value of {name} in the log")
    try:
        number = float(found[-1])
    except ValueError:
        raise SimulationError(f"{name} is not a number: {found[-1]!r}") from None
    if not math.isfinite(number):
        raise SimulationError(f"{name} is not finite")
    return number


def complex_table(path, count):
    """An ac record written by wrdata: frequency and `count` complex columns."""
    names, data = read_table(path, ("frequency",))
    if data.shape[1] != 1 + 2 * count:
        raise WaveformError(f"{path}: expected frequency and {count} complex vectors")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def trim_parameters(log):
    """Zero, half step and mean step of the trim node, in uV."""
    return {name: echoed(log, name) for name in ("trim_zero_uv", "trim_half_uv", "trim_step_uv")}


def block_parameters(folder):
    """Compression and filter parameters, and the first stage at the chopper frequency."""
    found = {}

    # Fit the compression of the first stage and the low-pass
    _, data = read_table(folder / "a1_dc.txt", ("v-sweep",))
    _, found["a1_cubic"] = model_fit.odd_cubic(data[:, 0], data[:, 1])
    _, data = read_table(folder / "lp_dc.txt", ("v-sweep",))
    _, found["lp_cubic"] = model_fit.odd_cubic(data[:, 0], data[:, 1])

    # Fit the bandpass near its centre and the low-pass over its band
    frequency, (first_stage, bandpass, lowpass) = complex_table(folder / "blocks_ac.txt", 3)
    found["bp_f0"], found["bp_q"], found["bp_h0"] = model_fit.bandpass_fit(frequency, bandpass, 50e3, 800e3)

    # Scale the centre gain so that the fit is exact in magnitude at the chopper frequency,
    # where the fit over the band read about 1 % low at every corner.
    measured = abs(complex(np.interp(CHOPPER, frequency, bandpass.real), np.interp(CHOPPER, frequency, bandpass.imag)))
    found["bp_h0"] *= measured / abs(model_fit.bandpass_response(CHOPPER, found["bp_f0"], found["bp_q"], found["bp_h0"]))
    found["lp_f0"], found["lp_q"], found["lp_gain"] = model_fit.lowpass_fit(frequency, lowpass, 100, 60e3)
    a1_ac = complex(np.interp(CHOPPER, frequency, first_stage.real), np.interp(CHOPPER, frequency, first_stage.imag))
    return found, a1_ac


def first_stage_parameters(folder, a1_ac):
    """Gain, pole and input loading of the first stage from the chopped run.

    The phasor is taken against the modulator's own switching instants, the
    midpoints between one phase falling and the other rising, so the delay of
    the clock generator stays out of it as it stays out of the model.
    """
    waves = read_wrdata(folder / "chopper.dat")
    time = column(waves, "time")
    output = column(waves, "v(a1p)-v(a1n)")
    clock = column(waves, "v(ckm)")
    phase1 = column(waves, "v(m1)")
    phase2 = column(waves, "v(m2)")
    level = 0.5 * float(np.max(clock))

    # Find the switching instant into the phase that follows a rising clock
    clock_rise = model_fit.crossings(time, clock, level, True)
    if clock_rise.size < 3:
        raise WaveformError("chopper run: fewer than three clock edges")
    edge = clock_rise[1]
    rises = {name: model_fit.crossings(time, wave, level, True) for name, wave in (("m1", phase1), ("m2", phase2))}
    falls = {name: model_fit.crossings(time, wave, level, False) for name, wave in (("m1", phase1), ("m2", phase2))}
    after = {name: rise[rise > edge][0] for name, rise in rises.items() if np.any(rise > edge)}
    if len(after) != 2:
        raise WaveformError("chopper run: a modulator phase never rises")
    entered = min(after, key=after.get)
    left = "m2" if entered == "m1" else "m1"
    fall = falls[left][falls[left] < after[entered]]
    if fall.size == 0:
        raise WaveformError("chopper run: no break before the modulator phase")
    instant = 0.5 * (fall[-1] + after[entered])
    delay = instant - edge

    # Compare the fundamental for +v_step and -v_step against the modulator's square wave
    run = CHOPPER_RUN
    cycles = int((run["t_flip"] - run["t_settle"]) / PERIOD)
    first_start = instant + PERIOD * math.ceil((run["t_flip"] - cycles * PERIOD - instant) / PERIOD)
    second_start = instant + PERIOD * math.ceil((run["t_stop"] - cycles * PERIOD - 1e-9 - instant) / PERIOD)
    if second_start + cycles * PERIOD > time[-1]:
        second_start -= PERIOD
    positive = model_fit.phasor(time, output, CHOPPER, first_start, cycles, instant)
    negative = model_fit.phasor(time, output, CHOPPER, second_start, cycles, instant)
    square = -4j / math.pi
    gain = (positive - negative) / (2 * run["v_step"] * square)

    # Split it into a signed gain with one pole and the input loss
    sign = 1.0 if gain.real >= 0 else -1.0
    lag = -math.degrees(math.atan2((sign * gain).imag, (sign * gain).real))
    pole = CHOPPER / math.tan(math.radians(lag)) if lag > 0.1 else 1e9
    a1_gain = abs(a1_ac) * math.hypot(1.0, CHOPPER / pole)
    return {
        "a1_gain": sign * a1_gain,
        "a1_pole_hz": pole,
        "input_loss": abs(gain) / abs(a1_ac),
    }, {"chopped_gain": abs(gain), "chopped_lag_deg": lag, "clock_delay_ns": 1e9 * delay}


def transistor_step(folder):
    """Dark and lit output of the transistor channel and the step that it took."""
    waves = read_wrdata(folder / "channel.dat")
    time = column(waves, "time")
    output = column(waves, "output")
    detector = column(waves, "detector")
    t_step, t_stop, t_read = STEP["t_step"], STEP["t_stop"], STEP["t_read"]
    if time[-1] < t_stop * (1 - 1e-6):
        raise WaveformError(f"channel run ends at {time[-1]:.4g} s, before {t_stop:.4g} s")
    dark = window_mean(time, output, t_step - t_read, t_step)
    lit = window_mean(time, output, t_stop - t_read, t_stop)
    step = window_mean(time, detector, t_stop - t_read, t_stop) - window_mean(time, detector, t_step - t_read, t_step)
    if abs(abs(step) - STEP["v_step"]) > 1e-3 * STEP["v_step"]:
        raise WaveformError(f"the detector stepped by {step:.4g} V, not {STEP['v_step']:.4g} V")
    return dark, lit, step


def write_parameters(path, values):
    path.write_text("".join(f"{name} {number:.9g}\n" for name, number in values.items()))


def compile_model(folder):
    image = folder / "snica_model.vvp"
    sources = [ROOT / "model/snica_model.sv", ROOT / "model/snica_model_tb.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog: {result.stderr.strip()}")
    return image


def run_model(image, params, *plusargs):
    """Run the model testbench and return its printed figures."""
    print(f"model_bench: running the model {' '.join(plusargs)}", file=sys.stderr, flush=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", *plusargs],
                            capture_output=True, text=True)
    if result.returncode != 0 or re.search("fatal|error", result.stdout + result.stderr, re.IGNORECASE):
        raise SimulationError(f"vvp: {result.stdout.strip()} {result.stderr.strip()}")
    return result.stdout


def model_step(image, params, code, step):
    text = run_model(image, params, f"+code={code}", f"+step_uv={1e6 * step:.6f}",
                     f"+t_step_us={1e6 * STEP['t_step']:.6f}", f"+t_stop_us={1e6 * STEP['t_stop']:.6f}",
                     f"+t_read_us={1e6 * STEP['t_read']:.6f}")
    return echoed(text, "dark_v"), echoed(text, "lit_v")


def model_sweep(image, params, code, sweep=SWEEP):
    text = run_model(image, params, f"+code={code}", f"+sweep_levels={sweep['levels']}",
                     f"+span_uv={sweep['span_uv']}", f"+t_level_us={sweep['t_level_us']}")
    pairs = re.findall(r"^level_uv = (\S+) out_v = (\S+)$", text, re.MULTILINE)
    if len(pairs) != sweep["levels"]:
        raise SimulationError(f"the model sweep printed {len(pairs)} of {sweep['levels']} levels")
    levels, outputs = np.array(pairs, dtype=float).T
    return 1e-6 * levels, outputs


def run(folder):
    spiceinit(folder)
    t_demod = parameters(ROOT / "benches/channel.sp", ["t_demod"])["t_demod"]

    # Simulate the blocks
    log = ngspice(compose("SNICA model, trim path", "trim.sp", {}, folder, "trim.sp"))
    values = trim_parameters(log)
    ngspice(compose("SNICA model, block runs", "blocks.sp", {}, folder, "blocks.sp"))
    found, a1_ac = block_parameters(folder)
    values.update(found)
    ngspice(compose("SNICA model, chopped first stage", "chopper.sp", CHOPPER_RUN, folder, "chopper.sp"))
    first_stage, extra = first_stage_parameters(folder, a1_ac)
    values.update(first_stage)
    values["demod_phase_deg"] = 360.0 * t_demod / PERIOD

    # Simulate the transistor channel at the fixed code
    channel_values = dict(STEP, t_demod=t_demod, v_ref=0.5)
    ngspice(compose("SNICA model, transistor channel step", "channel.sp", channel_values, folder, "channel.sp"))
    dark, lit, step = transistor_step(folder)
    transistor_gain = (lit - dark) / step
    if transistor_gain <= 0:
        raise SimulationError(f"transistor gain is not positive ({transistor_gain:.4g})")
    values["offset_uv"] = 1e6 * dark / transistor_gain + values["trim_zero_uv"]
    values["comparator_offset_mv"] = 0.0

    # Write the parameters and run the model for the same step
    params = folder / "model.params"
    write_parameters(params, values)
    image = compile_model(folder)
    model_dark, model_lit = model_step(image, params, STEP["code"], step)
    model_gain = (model_lit - model_dark) / step
    if model_gain <= 0:
        raise SimulationError(f"model gain is not positive ({model_gain:.4g}); its signs differ from the transistors'")

    # Sweep the model at the code that nulls its offset
    null_code = int(np.clip(round(STEP["code"] + (values["offset_uv"] - values["trim_zero_uv"])
                                  / values["trim_step_uv"]), 0, 127))
    levels, outputs = model_sweep(image, params, null_code)

    figures = {name: values[name] for name in values}
    figures.update(extra)
    figures.update({
        "transistor_dark_v": dark,
        "model_dark_v": model_dark,
        "gain_db": 20 * math.log10(model_gain),
        "transistor_gain_db": 20 * math.log10(transistor_gain),
        "gain_error_db": 20 * math.log10(model_gain / transistor_gain),
        "nonlinearity_pct": model_fit.nonlinearity(levels, outputs),
        "sweep_code": null_code,
    })
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"model_bench: {name} is not set", file=sys.stderr)
            return 1
    try:
        figures = run(folder)
    except (SimulationError, WaveformError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
