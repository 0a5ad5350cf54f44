#!/usr/bin/env python3

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import datafile  # noqa: E402
import loopgain  # noqa: E402
import sampled  # noqa: E402
import settling  # noqa: E402
import spectrum  # noqa: E402

CONFIG = ROOT / "signoff" / "cattail.toml"
LIMITS = ROOT / "signoff" / "cattail.limits.toml"
DATASHEET = ROOT / "doc" / "datasheet.rst"
SWEEP = ROOT / "doc" / "hd3_sweep.csv"
CORNER = "tt"
MAX_BYTES = 200 * 1024
EXTRACTED_MARK = "* input_stage, extracted by"
NOISE_BEGIN = ".. noise table begin"
NOISE_END = ".. noise table end"


def fail(message):
    print(f"datasheet_plots: {message}", file=sys.stderr)
    sys.exit(1)


# RUN AND CONFIGURATION

def post_options(bench):
    """Options of a bench's post script in the sign-off configuration, by name."""
    config = tomllib.loads(CONFIG.read_text())
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            words = shlex.split(entry.get("post", ""))
            break
    else:
        fail(f"{CONFIG} has no bench {bench}")
    options = {}
    for index, word in enumerate(words):
        if word.startswith("--"):
            following = words[index + 1] if index + 1 < len(words) else "--"
            options[word[2:]] = True if following.startswith("--") else following
    return options


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def corner_vdd():
    for corner in corners():
        if corner["name"] == CORNER:
            return float(corner["vdd"])
    fail(f"{LIMITS} has no corner {CORNER}")


def bench_folder(run, bench):
    folder = Path(run) / bench / CORNER
    if not folder.is_dir():
        fail(f"{folder} not found; run the {bench} bench at {CORNER} first")
    return folder


def view_of(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        fail(f"{cells} not found, so the view of the run is unknown")
    return "extracted core" if EXTRACTED_MARK in cells.read_text() else "schematic"


def source_line(command, bench, folder):
    return f"{CORNER}, {view_of(folder)}: {command} ({bench})"


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        fail(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size // 1024} KiB)")


def titled(axes, title, source):
    axes.set_title(f"{title}\n{source}", fontsize=8.5)


# HELD OUTPUT SPECTRUM

def plot_spectrum(run, command, out):
    folder = bench_folder(run, "sample")
    options = post_options("sample")
    path = datafile.data_path(options["record"], folder)
    record = sampled.parse_record(path)
    samples, cycles = record["samples"], record["cycles"]
    if "start" in record:
        start = record["start"]
    elif "start" in options:
        start = float(options["start"])
    else:
        fail(f"{path} gives no start, and the sample bench's post line no --start")
    data = datafile.read("sample.txt", ["clk", "outp", "outn"], folder)
    read, _, _, clock_period = sampled.sample_instants(
        data["time"], data["clk"], corner_vdd() / 2, start, samples,
        float(options["before"]), float(options["after"]))
    held = np.interp(read, data["time"], data["outp"] - data["outn"])
    result = spectrum.Spectrum(held, cycles)

    rate = 1 / clock_period
    freqs = np.arange(len(result.amplitudes)) * rate / samples
    level = 20 * np.log10(np.maximum(result.amplitudes, 1e-12) / result.amplitude(1))
    level[0] = np.nan  # the common mode is no part of the differential spectrum

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.vlines(freqs / 1e6, -160, level, linewidth=1.2)
    axes.plot(freqs / 1e6, level, "o", markersize=2.5)
    axes.set_xlim(0, rate / 2e6)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(True, alpha=0.3)
    third = result.harmonic_bin(3)
    axes.annotate("HD3", (freqs[third] / 1e6, level[third]), textcoords="offset points", xytext=(4, 4),
                  fontsize=8)
    axes.text(0.98, 0.95, f"SFDR {result.sfdr_db():.1f} dB\nHD3 {result.harmonic_dbc(3):.1f} dBc",
              transform=axes.transAxes, ha="right", va="top", fontsize=9)
    titled(axes, f"Held differential output, {samples} samples at {rate / 1e6:.0f} MS/s, "
                 f"{cycles / samples * rate / 1e6:.3f} MHz input, 1 Vpp differential",
           source_line(command, "sample", folder))
    figure.tight_layout()
    save(figure, out / "datasheet_spectrum.png")


# HD3 AGAINST INPUT FREQUENCY

def read_sweep(path):
    if not path.is_file():
        fail(f"{path} not found; run make hd3-sweep first")
    notes, lines = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            key, _, value = line[1:].partition(":")
            notes[key.strip()] = value.strip()
        elif line.strip():
            lines.append(line)
    rows = list(csv.DictReader(lines))
    if not rows or "command" not in notes or "view" not in notes:
        fail(f"{path} has no rows, or no command or view line")
    try:
        table = {name: np.array([float(row[name]) for row in rows])
                 for name in ("freq_mhz", "hd3_comp_dbc", "hd3_plain_dbc")}
    except (KeyError, ValueError) as error:
        fail(f"{path}: unreadable column ({error})")
    return table, notes


def plot_hd3(sweep, out):
    table, notes = read_sweep(sweep)
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.semilogx(table["freq_mhz"], table["hd3_comp_dbc"], "o-", label="with compensation")
    axes.semilogx(table["freq_mhz"], table["hd3_plain_dbc"], "s--", label="without (input_stage_plain)")
    axes.set_xticks(table["freq_mhz"], [f"{value:g}" for value in table["freq_mhz"]])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("HD3 of the worse buffer (dBc)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    titled(axes, "Buffer HD3 in track against input frequency, 0.5 Vpp per side",
           f"{notes['view']}: {notes['command']}")
    figure.tight_layout()
    save(figure, out / "datasheet_hd3.png")


# STEP RESPONSE

def plot_step(run, command, out):
    folder = bench_folder(run, "step")
    options = post_options("step")
    rise, fall, end = (float(options[name]) for name in ("rise-at", "fall-at", "end"))
    step, band = float(options["step"]), float(options["band"])
    data = datafile.read("step.txt", ["vout"], folder)
    time, vout = data["time"], data["vout"]
    settle = settling.settle_time(time, vout, rise, fall, step, band, "up")
    final = settling.segment_mean(time, vout, fall - settling.FINAL_FRACTION * (fall - rise), fall)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    shown = (time >= rise - 10e-9) & (time <= end)
    upper.plot((time[shown] - rise) * 1e9, vout[shown])
    upper.set_xlabel(f"time after the up step at {rise * 1e6:g} us (ns)")
    upper.set_ylabel("outp - outn (V)")
    upper.grid(True, alpha=0.3)

    near = (time >= rise - 1e-9) & (time <= rise + 20e-9)
    limit = band * step * 1e3
    lower.plot((time[near] - rise) * 1e9, (vout[near] - final) * 1e3)
    lower.axhline(limit, color="grey", linestyle=":")
    lower.axhline(-limit, color="grey", linestyle=":")
    lower.axvline(settle * 1e9, color="grey", linewidth=0.8)
    lower.text(settle * 1e9 + 0.3, 3 * limit, f"within {band * 100:g}% after {settle * 1e9:.2f} ns", fontsize=8)
    lower.set_ylim(-5 * limit, 5 * limit)
    lower.set_xlabel("time after the up step (ns)")
    lower.set_ylabel("error of the up step (mV)")
    lower.grid(True, alpha=0.3)
    titled(upper, f"Track-mode response to a {step:g} V differential step, "
                  f"{band * 100:g}% band dotted below",
           source_line(command, "step", folder))
    figure.tight_layout()
    save(figure, out / "datasheet_step.png")


# LOOP GAIN

def window(text):
    start, stop = (float(part) for part in text.split(","))
    return start, stop


def plot_loop(run, command, out):
    folder = bench_folder(run, "loop")
    options = post_options("loop")
    tones = np.array(sorted(float(part) for part in options["tones"].split(",")))
    columns = [f"{name}_{side}" for side in "pn" for name in ("vx", "vy", "ixy", "iyg")]
    voltage_run = datafile.read("loop_v.txt", columns, folder)
    current_run = datafile.read("loop_i.txt", columns, folder)
    if options.get("hold-ac"):
        voltage_ac = datafile.read_phasors("loop_ac_v.txt", columns, folder)
        current_ac = datafile.read_phasors("loop_ac_i.txt", columns, folder)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    margins = []
    for name, marker in (("track", "o-"), ("hold", "s--")):
        if name == "hold" and options.get("hold-ac"):
            gains = {side: loopgain.ac_loop_gains(voltage_ac, current_ac, side, list(tones))[2]
                     for side in "pn"}
        else:
            start, stop = window(options[name])
            gains = {side: loopgain.loop_gains(voltage_run, current_run, side, start, stop, list(tones))[2]
                     for side in "pn"}
        # both buffers are drawn when they differ by more than a line width
        sides = "pn" if np.max(np.abs(20 * np.log10(np.abs(gains["p"] / gains["n"])))) > 0.1 else "p"
        for side in sides:
            label = f"{name}, side {side}" if len(sides) > 1 else f"{name}, both sides"
            upper.semilogx(tones / 1e6, 20 * np.log10(np.abs(gains[side])), marker, label=label, markersize=4)
            lower.semilogx(tones / 1e6, np.degrees(np.unwrap(np.angle(gains[side]))), marker,
                           label=label, markersize=4)
        result = [loopgain.crossover(tones, gains[side]) for side in "pn"]
        if any(item is None for item in result):
            fail(f"the {name} loop gain does not cross 1 between the tones")
        unity, margin = min(result, key=lambda item: item[1])
        margins.append(f"{name}: {margin:.1f} deg at {unity / 1e6:.0f} MHz")
    lower.text(0.02, 0.05, "phase margin, " + ", ".join(margins), transform=lower.transAxes, fontsize=8)
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    upper.grid(True, which="both", alpha=0.3)
    upper.legend(fontsize=8)
    lower.axhline(-180, color="grey", linewidth=0.8)
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (MHz), one point for each injected tone")
    lower.grid(True, which="both", alpha=0.3)
    titled(upper, "Buffer loop gain by double injection at M2's gate, track and hold",
           source_line(command, "loop", folder))
    figure.tight_layout()
    save(figure, out / "datasheet_loop.png")


# HD3 SWEEP RECORD

def record_sweep(folder, command):
    folder = Path(folder)
    result = folder / "sweep.csv"
    if not result.is_file():
        fail(f"{result} not found; the sweep did not finish")
    rows = list(csv.reader(result.read_text().splitlines()))
    if len(rows) < 2 or rows[0] != ["freq_mhz", "hd3_comp_dbc", "hd3_plain_dbc", "hd3_gain_db"]:
        fail(f"{result} has no rows or other columns")
    corner = folder.name
    lines = [
        "# generated by make hd3-sweep from the run below, not edited by hand",
        f"# command: {command}",
        f"# view: {view_of(folder)}, {corner}",
        *(",".join(row) for row in rows),
    ]
    SWEEP.write_text("\n".join(lines) + "\n")
    print(f"wrote {SWEEP}")


# NOISE TABLE

NOISE_FIGURES = ["hold_cap_pf", "buffer_noise_uv", "ktc_noise_uv", "noise_diff_uv", "snr_db",
                 "sampled_noise_uv", "sampled_diff_uv", "snr_sampled_db",
                 "rppd_noise_ratio", "switch_noise_ratio", "switch_on_ohm", "mos_noise_nv"]


def noise_log(log):
    printed = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    figures = {}
    for name in NOISE_FIGURES:
        try:
            figures[name] = float(printed[name])
        except (KeyError, ValueError):
            fail(f"{log} prints no number for {name}")
        if not math.isfinite(figures[name]):
            fail(f"{log}: {name} is not finite")
    return figures


def noise_figures(run):
    """Figures that the noise bench printed at each corner, in the order of the limits file."""
    table = {}
    for corner in corners():
        log = Path(run) / "noise" / corner["name"] / "run.log"
        if not log.is_file():
            fail(f"{log} not found; run the noise bench at every corner")
        table[corner["name"]] = (noise_log(log), view_of(log.parent))
    return table


def noise_figures_2pf(run):
    """Figures of the one noise run at tt with rate high."""
    folders = sorted((Path(run) / "noise").glob(f"{CORNER}_rate_1*"))
    if len(folders) != 1:
        fail(f"{run} needs exactly one noise run at {CORNER} with rate=1, found {len(folders)}")
    log = folders[0] / "run.log"
    if not log.is_file():
        fail(f"{log} not found")
    figures = noise_log(log)
    if not 2.0 < figures["hold_cap_pf"] < 2.5:
        fail(f"{log}: the hold node has {figures['hold_cap_pf']:.3f} pF, so rate was not high")
    return figures, view_of(folders[0])


def list_table(header, rows, title=None):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_noise_table(run, command, run_2pf, command_2pf):
    table = noise_figures(run)
    wide = {**table, f"{CORNER}, 2 pF": noise_figures_2pf(run_2pf)}
    views = {view for _, view in wide.values()}
    if len(views) != 1:
        fail(f"the noise runs mix views: {', '.join(sorted(views))}")
    names = list(table)
    columns = list(wide)

    def row(label, name, digits):
        return [label, *(f"{wide[column][0][name]:.{digits}f}" for column in columns)]

    estimate = list_table(
        ["figure", *columns],
        [row("hold node capacitance (pF)", "hold_cap_pf", 3),
         row("buffer, input-referred, 10 kHz to Nyquist (uV rms)", "buffer_noise_uv", 1),
         row("kT/C of the hold node (uV rms)", "ktc_noise_uv", 1),
         row("differential total (uV rms)", "noise_diff_uv", 1),
         row("SNR at 1 Vpp differential (dB)", "snr_db", 1),
         row("hold node in track, 10 kHz to 10 GHz, per side (uV rms)", "sampled_noise_uv", 1),
         row("the same, differential (uV rms)", "sampled_diff_uv", 1),
         row("SNR with it (dB)", "snr_sampled_db", 1)],
        "Noise estimate, not a simulation of sampled noise")
    check = list_table(
        ["figure", *names],
        [["rppd density over 4kTR", *(f"{table[name][0]['rppd_noise_ratio']:.4f}" for name in names)],
         ["fully-on switch density over 4kTR", *(f"{table[name][0]['switch_noise_ratio']:.4f}" for name in names)],
         ["its on-resistance (ohm)", *(f"{table[name][0]['switch_on_ohm']:.1f}" for name in names)],
         ["saturated sg13_hv_nmos, drain density at 1 MHz (nV/rtHz)",
          *(f"{table[name][0]['mos_noise_nv']:.1f}" for name in names)]],
        "Device noise check at 1 MHz")
    block = [NOISE_BEGIN, "",
             f"Written by ``make datasheet`` from ``{command}``,",
             f"with the 2 pF column from ``{command_2pf}``,",
             f"on the {views.pop()}.", "",
             *estimate, "", *check, "", NOISE_END]

    datafile.rewrite_block(DATASHEET, NOISE_BEGIN, NOISE_END, "\n".join(block))
    print(f"wrote the noise table into {DATASHEET}")


def main():
    parser = argparse.ArgumentParser(description="datasheet curves and noise table")
    modes = parser.add_subparsers(dest="mode", required=True)
    sweep = modes.add_parser("sweep-record", help="write doc/hd3_sweep.csv from a sweep run")
    sweep.add_argument("--folder", required=True, help="corner folder of the hd3_sweep bench")
    sweep.add_argument("--command", required=True, help="the command that made the run")
    plots = modes.add_parser("plots", help="PNG files in doc/ and the noise table")
    plots.add_argument("--run", required=True, help="spec folder of a run with sample, step and loop at tt")
    plots.add_argument("--command", required=True, help="the command that made that run")
    plots.add_argument("--noise-run", required=True, help="spec folder of a noise run at every corner")
    plots.add_argument("--noise-command", required=True, help="the command that made that run")
    plots.add_argument("--noise-2pf-run", required=True, help="spec folder of a noise run at tt with rate=1")
    plots.add_argument("--noise-2pf-command", required=True, help="the command that made that run")
    plots.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args()

    try:
        if args.mode == "sweep-record":
            record_sweep(args.folder, args.command)
            return
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        plot_spectrum(args.run, args.command, out)
        plot_hd3(SWEEP, out)
        plot_step(args.run, args.command, out)
        plot_loop(args.run, args.command, out)
        write_noise_table(args.noise_run, args.noise_command, args.noise_2pf_run, args.noise_2pf_command)
    except datafile.MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
