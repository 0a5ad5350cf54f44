#!/usr/bin/env python3

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import datafile  # noqa: E402
import polynomial  # noqa: E402
import sampled  # noqa: E402
import turnoff  # noqa: E402
from datafile import MeasureError  # noqa: E402
from spice_run import simulate, write_run  # noqa: E402

COMMON_MODE = 1.65

# side deck: step from 625 ns (1 ns edge) to 725 ns, then the sine
STEP_V = 0.05
STEP_MIDDLE = 625.5e-9
STEP_END = 725e-9
SINE_START = 725e-9
SINE_SETTLE_CYCLES = 1
SINE_CYCLES = 4

# The turn-off deck runs at reltol 1e-5, where its held values scatter by
# about 1.6 uV about the cubic fit, and the held value is averaged over the
# two settled periods of each level.
TURNOFF_AVERAGE = 2

# deck lines that carry the mode and the record
RATE_LINE = ".param rate=0\n"
RECORD_LINE = ".param samples={128 - 98 * rate} cycles={31 - 24 * rate}"
TURNOFF_RATE = ".param rate=0 period="


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# MODES

@dataclasses.dataclass(frozen=True)
class Mode:
    rate: int       # the rate pin: 0 for 1 pF at 20 MS/s, 1 for 2 pF at 10 MS/s
    samples: int
    cycles: int

    @property
    def clock(self):
        return 20e6 / (1 + self.rate)

    @property
    def freq(self):
        return self.cycles * self.clock / self.samples

    @property
    def hold_pf(self):
        return 1 + self.rate


# samples and cycles of each mode's sample record (benches/sample.sp)
RECORDS = {0: (128, 31), 1: (30, 7)}


def whole_number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text}")
    if value != round(value):
        raise MeasureError(f"{name} is not a whole number: {text}")
    return int(round(value))


def mode_from(rate=None, environment=os.environ):
    """The mode of the option, or of rate, samples and cycles given to signoff with --at."""
    given = environment.get("SIGNOFF_RATE")
    if given is not None:
        given = whole_number("SIGNOFF_RATE", given)
        if rate is not None and given != rate:
            raise MeasureError(f"this bench runs with rate {rate}, but rate={given} was asked for")
        rate = given
    rate = 0 if rate is None else rate
    if rate not in RECORDS:
        raise MeasureError(f"rate must be 0 or 1, not {rate}")

    samples, cycles = RECORDS[rate]
    if "SIGNOFF_SAMPLES" in environment:
        samples = whole_number("SIGNOFF_SAMPLES", environment["SIGNOFF_SAMPLES"])
    if "SIGNOFF_CYCLES" in environment:
        cycles = whole_number("SIGNOFF_CYCLES", environment["SIGNOFF_CYCLES"])
    if cycles < 1 or 2 * cycles >= samples or math.gcd(samples, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {samples} samples is no coherent record below Nyquist")
    return Mode(rate, samples, cycles)


def mode_lines(mode):
    """Replacements that set the mode and the record in the sample and side decks."""
    return [(RATE_LINE, f".param rate={mode.rate}\n"),
            (RECORD_LINE, f".param samples={mode.samples} cycles={mode.cycles}")]


def turnoff_lines(mode):
    return [(TURNOFF_RATE, f".param rate={mode.rate} period=")]


# DECKS AND RUNS

def include_path(template, name):
    """An include of the deck as the run folder must name it: the project's cells, or a file beside the deck."""
    if Path(name).is_absolute() or name.startswith("cells/"):
        return ROOT / name
    beside = (ROOT / template).parent / name
    if not beside.is_file():
        raise MeasureError(f"{template} includes {name}, which is not beside it")
    return beside


def rewrite(template, replace=()):
    """The deck with each line of replace swapped, and its includes as the run folder must name them."""
    deck = (ROOT / template).read_text()
    for old, new in replace:
        if old not in deck:
            raise MeasureError(f"{template} no longer has the line '{old.strip()}' that this script rewrites")
        deck = deck.replace(old, new)
    return re.sub(r"^\.include (\S+)", lambda match: f".include {include_path(template, match.group(1))}",
                  deck, flags=re.M)


def write_deck(name, template, replace=()):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_run(folder, rewrite(template, replace))
    return folder


def run(folder):
    simulate(folder)
    return folder


# BLOCK FIGURES

def buffer_terms_and_tau(folder, mode):
    """Buffer terms from the sine in track, settling constant from the step at the hold node."""
    data = datafile.read("side.txt", ["in", "buf", "out"], folder)
    time = data["time"]

    start = SINE_START + SINE_SETTLE_CYCLES / mode.freq
    count = 64 * SINE_CYCLES
    grid = start + np.arange(count) * SINE_CYCLES / mode.freq / count
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("side.txt does not cover the sine window")
    source = np.interp(grid, time, data["in"])
    check_sine(source, mode.freq)
    terms = polynomial.polynomial_terms(source, np.interp(grid, time, data["buf"]), SINE_CYCLES, COMMON_MODE)

    terms["tau"] = settling_constant(time, data["out"])
    return terms


def check_sine(source, freq):
    """The side deck's input must hold SINE_CYCLES whole periods of freq over the window."""
    phase = 2 * np.pi * SINE_CYCLES * np.arange(len(source)) / len(source)
    basis = np.column_stack([np.ones(len(source)), np.cos(phase), np.sin(phase)])
    fitted = basis @ np.linalg.lstsq(basis, source, rcond=None)[0]
    swing = np.sqrt(np.mean((fitted - fitted.mean()) ** 2))
    residual = np.sqrt(np.mean((source - fitted) ** 2))
    if swing == 0 or residual > 1e-3 * swing:
        raise MeasureError(f"the input of the side deck is no sine of {freq:.6g} Hz over the window "
                           f"(residual {residual:.3g} V rms against {swing:.3g} V); its fin must be the "
                           "frequency of the sample record")


def settling_constant(time, out):
    """Time constant of the hold node's step, from its settling time to 0.1%."""
    # A first-order side settles to 0.1% in ln 1000 time constants, so the
    # model gets the settling time of the transistors.
    before = out[(time > STEP_MIDDLE - 50e-9) & (time < STEP_MIDDLE - 1e-9)].mean()
    final = out[(time > STEP_END - 20e-9) & (time < STEP_END)].mean()
    window = (time > STEP_MIDDLE) & (time < STEP_END - 20e-9)
    error = np.abs(out[window] - final) / abs(final - before)
    outside = np.flatnonzero(error > 1e-3)
    if abs(final - before) < STEP_V / 2 or not outside.size or outside[-1] + 1 >= error.size:
        raise MeasureError("the step at the hold node did not settle inside its window")
    last = outside[-1]
    times = time[window]
    settled = times[last] + (error[last] - 1e-3) / (error[last] - error[last + 1]) * (times[last + 1] - times[last])
    return (settled - STEP_MIDDLE) / math.log(1000)


def switch_terms(folder, vdd):
    """Switch terms from the held transfer of the turn-off deck, against the buffer output in track."""
    rows, _ = turnoff.measure(folder, vdd, average=TURNOFF_AVERAGE)
    turnoff.write_table(folder / "turnoff_levels.txt", rows)
    terms = turnoff.switch_terms(rows)
    return {"offset": terms["offset"], "gain_error": terms["slope"],
            "quadratic": terms["square"], "cubic": terms["cubic"]}


def transistor_sfdr(folder, vdd, mode):
    record = sampled.read_record(datafile.data_path("record.txt", folder))
    if record != (mode.samples, mode.cycles):
        raise MeasureError(f"the sample deck records {record[1]} cycles in {record[0]} samples, "
                           f"the model {mode.cycles} in {mode.samples}")
    post = subprocess.run([sys.executable, str(ROOT / "measure" / "sampled.py"), "--dir", str(folder),
                           "--vdd", str(vdd), "--record", "record.txt", "--before", "2e-9", "--after", "5e-9"],
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    match = re.search(r"^sfdr_db = (\S+)$", post.stdout, re.M)
    if post.returncode != 0 or not match:
        raise MeasureError(f"measure/sampled.py failed on the sample run: {post.stderr.strip()}")
    return float(match.group(1))


# MODEL

def write_parameters(path, buffer, switch, mode):
    values = {
        "common_mode": COMMON_MODE,
        "buffer_offset": buffer["offset"],
        "buffer_gain_error": buffer["gain_error"],
        "buffer_quadratic": buffer["quadratic"],
        "buffer_cubic": buffer["cubic"],
        "switch_offset": switch["offset"],
        "switch_gain_error": switch["gain_error"],
        "switch_quadratic": switch["quadratic"],
        "switch_cubic": switch["cubic"],
        "tau": buffer["tau"],
        "noise_rms": 0.0,
    }
    lines = [f"# cattail model parameters at {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
             f"{mode.hold_pf} pF at {mode.clock / 1e6:g} MS/s, from the model bench"]
    lines += [f"{name} = {value:.9e}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def model_sfdr(folder, parameters, mode):
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"make model failed: {(build.stdout + build.stderr).strip()[-400:]}")
    held = folder / "held.txt"
    run = subprocess.run([str(ROOT / "build" / "model" / "cattail_tb"), "--params", str(parameters),
                          "--out", str(held), "--samples", str(mode.samples), "--cycles", str(mode.cycles),
                          "--rate", f"{mode.clock:g}"],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"the model failed: {run.stderr.strip()}")
    post = subprocess.run([sys.executable, str(ROOT / "measure" / "spectrum.py"), str(held),
                           "--cycles", str(mode.cycles)], capture_output=True, text=True)
    match = re.search(r"^sfdr_db = (\S+)$", post.stdout, re.M)
    if post.returncode != 0 or not match:
        raise MeasureError(f"measure/spectrum.py failed on the model record: {post.stderr.strip()}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="real-number model of cattail against its transistors")
    parser.add_argument("--rate", type=int, choices=[0, 1],
                        help="mode: 0 for 1 pF at 20 MS/s, 1 for 2 pF at 10 MS/s (default: signoff's rate, or 0)")
    args = parser.parse_args()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            fail(f"{name} is not set; run this through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])

    # The sample run is the long one, so it starts first, beside the block
    # runs. Two simulations run at once at most.
    try:
        mode = mode_from(args.rate)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            sample = pool.submit(lambda: transistor_sfdr(
                run(write_deck("sample", "benches/sample.sp", mode_lines(mode))), vdd, mode))
            switch = pool.submit(lambda: switch_terms(
                run(write_deck("turnoff", "benches/turnoff.sp", turnoff_lines(mode))), vdd))
            side = pool.submit(lambda: buffer_terms_and_tau(
                run(write_deck("side", "benches/model_side.sp", mode_lines(mode))), mode))
            buffer = side.result()
            switch_figures = switch.result()
            transistor = sample.result()

        parameters = folder / "model.params"
        write_parameters(parameters, buffer, switch_figures, mode)
        model = model_sfdr(folder, parameters, mode)
    except MeasureError as error:
        fail(str(error))

    report = subprocess.run([sys.executable, str(ROOT / "measure" / "model_error.py"),
                             "--model-sfdr", repr(model), "--transistor-sfdr", repr(transistor)],
                            capture_output=True, text=True)
    if report.returncode != 0:
        fail(f"measure/model_error.py failed: {report.stderr.strip()}")
    print(report.stdout, end="")

    datafile.report({
        "buffer_offset_mv": 1e3 * buffer["offset"],
        "buffer_gain_error": buffer["gain_error"],
        "buffer_quadratic_per_v": buffer["quadratic"],
        "buffer_cubic_per_v2": buffer["cubic"],
        "switch_offset_mv": 1e3 * switch_figures["offset"],
        "switch_gain_error": switch_figures["gain_error"],
        "switch_quadratic_per_v": switch_figures["quadratic"],
        "switch_cubic_per_v2": switch_figures["cubic"],
        "tau_ns": 1e9 * buffer["tau"],
        "noise_rms_uv": 0.0,
    })


if __name__ == "__main__":
    main()
