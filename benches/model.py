#!/usr/bin/env python3

import argparse
import concurrent.futures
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
from datafile import MeasureError  # noqa: E402
from spice_run import simulate, write_run  # noqa: E402

COMMON_MODE = 1.65
SAMPLES = 128
CYCLES = 31
RATE = 20e6
FREQ = CYCLES * RATE / SAMPLES
RECORD_START = 1.0e-6
SAMPLE_POST = ["--start", "1.0e-6", "--samples", str(SAMPLES), "--cycles", str(CYCLES),
               "--before", "2e-9", "--after", "5e-9"]

# side deck: step from 625 ns (1 ns edge) to 725 ns, then the sine
STEP_V = 0.05
STEP_MIDDLE = 625.5e-9
STEP_END = 725e-9
SINE_START = 725e-9
SINE_SETTLE_CYCLES = 1
SINE_CYCLES = 4

SOURCE_LINES = ("rinp sinp inp 100", "rinn sinn inn 100")
FIT_LIMIT = 3e9


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# DECKS AND RUNS

def include_path(template, name):
    """An include of the deck as the run folder must name it: the project's cells, or a file beside the deck."""
    if Path(name).is_absolute() or name.startswith("cells/"):
        return ROOT / name
    beside = (ROOT / template).parent / name
    if not beside.is_file():
        raise MeasureError(f"{template} includes {name}, which is not beside it")
    return beside


def write_deck(name, template, replace=()):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / template).read_text()
    for old, new in replace:
        if old not in deck:
            raise MeasureError(f"{template} no longer has the line '{old}' that this script rewrites")
        deck = deck.replace(old, new)
    deck = re.sub(r"^\.include (\S+)", lambda match: f".include {include_path(template, match.group(1))}",
                  deck, flags=re.M)
    write_run(folder, deck)
    return folder


def run(folder):
    simulate(folder)
    return folder


# BLOCK FIGURES

def buffer_terms_and_tau(folder):
    """Buffer terms from the sine in track, settling constant from the step at the hold node."""
    data = datafile.read("side.txt", ["in", "buf", "out"], folder)
    time = data["time"]

    start = SINE_START + SINE_SETTLE_CYCLES / FREQ
    count = 64 * SINE_CYCLES
    grid = start + np.arange(count) * SINE_CYCLES / FREQ / count
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("side.txt does not cover the sine window")
    source = np.interp(grid, time, data["in"])
    check_sine(source)
    terms = polynomial.polynomial_terms(source, np.interp(grid, time, data["buf"]), SINE_CYCLES, COMMON_MODE)

    terms["tau"] = settling_constant(time, data["out"])
    return terms


def check_sine(source):
    """The side deck's input must hold SINE_CYCLES whole periods of FREQ over the window."""
    phase = 2 * np.pi * SINE_CYCLES * np.arange(len(source)) / len(source)
    basis = np.column_stack([np.ones(len(source)), np.cos(phase), np.sin(phase)])
    fitted = basis @ np.linalg.lstsq(basis, source, rcond=None)[0]
    swing = np.sqrt(np.mean((fitted - fitted.mean()) ** 2))
    residual = np.sqrt(np.mean((source - fitted) ** 2))
    if swing == 0 or residual > 1e-3 * swing:
        raise MeasureError(f"the input of the side deck is no sine of {FREQ:.6g} Hz over the window "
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


def output_impedance(folder):
    """Thevenin network of the buffer output from its AC impedance.

    The admittance is fitted as gm / (1 + s tau) + s C up to FIT_LIMIT, which
    is a resistor 1/gm in series with an inductor tau/gm, and the node
    capacitance C beside them. The lowest frequency gives 1/gm, and the
    highest, far above the loop's resonance, the bare node capacitance.
    """
    table = np.loadtxt(folder / "output.txt", skiprows=1, ndmin=2)
    if table.shape[1] < 3 or len(table) < 20 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{folder / 'output.txt'} is not a table of frequency and impedance")
    freq = table[:, 0]
    admittance = 1 / (table[:, 1] + 1j * table[:, 2])
    omega = 2 * math.pi * freq
    conductance = admittance[0].real

    band = freq <= FIT_LIMIT
    best = None
    for delay in np.arange(0, 2e-9, 0.5e-12):
        rest = admittance[band] - conductance / (1 + 1j * omega[band] * delay)
        capacitance = np.sum(rest.imag * omega[band]) / np.sum(omega[band]**2)
        error = np.sum(np.abs((rest - 1j * omega[band] * capacitance) / admittance[band])**2)
        if best is None or error < best[0]:
            best = (error, delay, capacitance)
    _, delay, capacitance = best
    return {"resistance": 1 / conductance,
            "inductance": delay / conductance,
            "capacitance": capacitance,
            "node_capacitance": admittance[-1].imag / omega[-1]}


def drive_lines(drive, network):
    """Lines that put the switch run's source behind the buffer's network in place of 100 ohm."""
    lines = []
    for side, old in zip("pn", SOURCE_LINES):
        if drive == "rc":
            new = (f"rin{side} sin{side} in{side} {network['resistance']:.6g}\n"
                   f"cin{side} in{side} 0 {network['node_capacitance']:.6g}")
        else:
            new = (f"rin{side} sin{side} min{side} {network['resistance']:.6g}\n"
                   f"lin{side} min{side} in{side} {network['inductance']:.6g}\n"
                   f"cin{side} in{side} 0 {network['capacitance']:.6g}")
        lines.append((old, new))
    return lines


def switch_terms(folder, vdd):
    data = datafile.read("sample.txt", ["clk", "outp", "outn", "inp", "inn"], folder)
    time = data["time"]
    read, _, _, _ = sampled.sample_instants(time, data["clk"], vdd / 2, RECORD_START, SAMPLES, 2e-9, 5e-9)
    sides = [polynomial.polynomial_terms(np.interp(read, time, data[f"in{side}"]),
                                         np.interp(read, time, data[f"out{side}"]), CYCLES, COMMON_MODE)
             for side in "pn"]
    return {name: (sides[0][name] + sides[1][name]) / 2 for name in sides[0]}


def transistor_sfdr(folder, vdd):
    record = sampled.read_record(datafile.data_path("record.txt", folder))
    if record != (SAMPLES, CYCLES):
        raise MeasureError(f"the sample deck records {record[1]} cycles in {record[0]} samples, "
                           f"the model {CYCLES} in {SAMPLES}")
    post = subprocess.run([sys.executable, str(ROOT / "measure" / "sampled.py"), "--dir", str(folder),
                           "--vdd", str(vdd), *SAMPLE_POST], capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    match = re.search(r"^sfdr_db = (\S+)$", post.stdout, re.M)
    if post.returncode != 0 or not match:
        raise MeasureError(f"measure/sampled.py failed on the sample run: {post.stderr.strip()}")
    return float(match.group(1))


# MODEL

def write_parameters(path, buffer, switch):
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
    lines = [f"# cattail model parameters at {os.environ.get('SIGNOFF_CORNER', 'unknown')}, from the model bench"]
    lines += [f"{name} = {value:.9e}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def model_sfdr(folder, parameters):
    build = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"make model failed: {(build.stdout + build.stderr).strip()[-400:]}")
    held = folder / "held.txt"
    run = subprocess.run([str(ROOT / "build" / "model" / "cattail_tb"), "--params", str(parameters),
                          "--out", str(held), "--samples", str(SAMPLES), "--cycles", str(CYCLES)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"the model failed: {run.stderr.strip()}")
    post = subprocess.run([sys.executable, str(ROOT / "measure" / "spectrum.py"), str(held),
                           "--cycles", str(CYCLES)], capture_output=True, text=True)
    match = re.search(r"^sfdr_db = (\S+)$", post.stdout, re.M)
    if post.returncode != 0 or not match:
        raise MeasureError(f"measure/spectrum.py failed on the model record: {post.stderr.strip()}")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description="real-number model of cattail against its transistors")
    parser.add_argument("--drive", choices=["rlc", "rc", "source"], default="rlc",
                        help="switch run driven through the fitted network of the buffer output, "
                             "through 1/gm and the node capacitance, or through 100 ohm")
    args = parser.parse_args()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            fail(f"{name} is not set; run this through signoff")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])

    def switch_run():
        replace = ()
        network = {}
        if args.drive != "source":
            network = output_impedance(run(write_deck("output", "benches/model_output.sp")))
            replace = drive_lines(args.drive, network)
        switch = switch_terms(run(write_deck("switch", "benches/switch.sp", replace)), vdd)
        return switch, network

    # The sample run is the long one, so it starts first, beside the block
    # runs. Two simulations run at once at most.
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            sample = pool.submit(lambda: transistor_sfdr(run(write_deck("sample", "benches/sample.sp")), vdd))
            switch = pool.submit(switch_run)
            side = pool.submit(lambda: buffer_terms_and_tau(run(write_deck("side", "benches/model_side.sp"))))
            buffer = side.result()
            switch_figures, network = switch.result()
            transistor = sample.result()

        parameters = folder / "model.params"
        write_parameters(parameters, buffer, switch_figures)
        model = model_sfdr(folder, parameters)
    except MeasureError as error:
        fail(str(error))

    report = subprocess.run([sys.executable, str(ROOT / "measure" / "model_error.py"),
                             "--model-sfdr", repr(model), "--transistor-sfdr", repr(transistor)],
                            capture_output=True, text=True)
    if report.returncode != 0:
        fail(f"measure/model_error.py failed: {report.stderr.strip()}")
    print(report.stdout, end="")

    figures = {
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
    }
    if args.drive == "rc":
        figures["drive_resistance_ohm"] = network["resistance"]
        figures["drive_capacitance_ff"] = 1e15 * network["node_capacitance"]
    elif args.drive == "rlc":
        figures["drive_resistance_ohm"] = network["resistance"]
        figures["drive_inductance_nh"] = 1e9 * network["inductance"]
        figures["drive_capacitance_ff"] = 1e15 * network["capacitance"]
    datafile.report(figures)


if __name__ == "__main__":
    main()
