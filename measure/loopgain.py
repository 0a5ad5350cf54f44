import argparse
import math
import sys

import numpy as np

import datafile
import spectrum
from datafile import MeasureError

WINDOWS = ("track", "hold")
GAIN_TONE = 4.9e6


def tone_list(text):
    try:
        tones = sorted(datafile.number(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma list of numbers: {text}")
    if len(tones) < 2 or tones[0] <= 0 or len(set(tones)) != len(tones):
        raise argparse.ArgumentTypeError("need at least two distinct positive tones")
    return tones


def window(text):
    try:
        start, stop = (datafile.number(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not START,STOP: {text}")
    if not stop > start:
        raise argparse.ArgumentTypeError(f"window ends before it starts: {text}")
    return start, stop


def side_list(text):
    sides = text.split(",")
    if not sides or any(side not in ("p", "n") for side in sides) or len(set(sides)) != len(sides):
        raise argparse.ArgumentTypeError(f"sides must be p, n or p,n, got {text}")
    return sides


def combine(voltage_gain, current_gain):
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def crossover(tones, gain):
    """Unity-gain frequency and phase margin, or None where |gain| does not fall through 1."""
    magnitude = np.log(np.abs(gain))
    frequency = np.log(tones)
    falling = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if falling.size == 0:
        return None
    index = falling[0]
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_unity = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margin = 180 + np.interp(log_unity, frequency, phase)
    return math.exp(log_unity), margin


def loop_gains(voltage_run, current_run, side, start, stop, tones):
    """Tv, Ti and the combined T at each tone."""
    def phasors(run, name):
        return spectrum.tone_phasors(run["time"], run[f"{name}_{side}"], start, stop, tones)

    voltage_gain = -phasors(voltage_run, "vx") / phasors(voltage_run, "vy")
    current_gain = -phasors(current_run, "ixy") / phasors(current_run, "iyg")
    return voltage_gain, current_gain, combine(voltage_gain, current_gain)


def tone_rows(frequency, tones):
    rows = []
    for tone in tones:
        match = np.flatnonzero(np.abs(frequency - tone) <= 1e-6 * tone)
        if match.size == 0:
            raise MeasureError(f"the AC run holds no point at {tone:.6g} Hz")
        rows.append(match[0])
    return np.array(rows)


def ac_loop_gains(voltage_run, current_run, side, tones):
    """Tv, Ti and the combined T at each tone, from the two AC runs."""
    voltage_rows = tone_rows(voltage_run["frequency"], tones)
    current_rows = tone_rows(current_run["frequency"], tones)
    voltage_gain = -voltage_run[f"vx_{side}"][voltage_rows] / voltage_run[f"vy_{side}"][voltage_rows]
    current_gain = -current_run[f"ixy_{side}"][current_rows] / current_run[f"iyg_{side}"][current_rows]
    return voltage_gain, current_gain, combine(voltage_gain, current_gain)


def main():
    parser = datafile.ArgumentParser("loop gain by double injection, track and hold")
    parser.add_argument("--tones", type=tone_list, required=True, help="comma list, Hz")
    parser.add_argument("--hold", type=window, help="hold window START,STOP in s")
    parser.add_argument("--hold-ac", action="store_true",
                        help="hold loop gain from the AC runs in loop_ac_v.txt and loop_ac_i.txt")
    parser.add_argument("--track", type=window, help="track window START,STOP in s")
    parser.add_argument("--sides", type=side_list, default=["p", "n"])
    args = parser.parse_args()
    if args.hold and args.hold_ac:
        parser.error("give --hold or --hold-ac, not both")
    windows = {name: getattr(args, name) for name in WINDOWS if getattr(args, name)}
    if args.hold_ac:
        windows["hold"] = None
    if not windows:
        parser.error("give --track, --hold or --hold-ac")

    columns = [f"{name}_{side}" for side in args.sides for name in ("vx", "vy", "ixy", "iyg")]
    if any(windows.values()):
        voltage_run = datafile.read("loop_v.txt", columns, args.dir)
        current_run = datafile.read("loop_i.txt", columns, args.dir)
    if args.hold_ac:
        voltage_ac = datafile.read_phasors("loop_ac_v.txt", columns, args.dir)
        current_ac = datafile.read_phasors("loop_ac_i.txt", columns, args.dir)
    tones = np.array(args.tones)

    figures, gains_4m9 = {}, []
    for name, span in windows.items():
        margins, unity, single = {}, {}, {"v": {}, "i": {}}
        for side in args.sides:
            if span is None:
                voltage_gain, current_gain, gain = ac_loop_gains(
                    voltage_ac, current_ac, side, args.tones)
            else:
                voltage_gain, current_gain, gain = loop_gains(
                    voltage_run, current_run, side, *span, args.tones)
            result = crossover(tones, gain)
            if result is None:
                raise MeasureError(
                    f"{name} loop gain of side {side} does not cross 1 between "
                    f"{tones[0]:.4g} and {tones[-1]:.4g} Hz (|T| from "
                    f"{abs(gain[0]):.3g} to {abs(gain[-1]):.3g})")
            unity[side], margins[side] = result
            for reading, single_gain in (("v", voltage_gain), ("i", current_gain)):
                single[reading][side] = crossover(tones, single_gain)
            if name == "track":
                nearest = np.argmin(np.abs(tones - GAIN_TONE))
                gains_4m9.append(20 * math.log10(abs(gain[nearest])))

        worst = min(margins, key=margins.get)
        figures[f"pm_{name}_deg"] = margins[worst]
        figures[f"ugf_{name}_mhz"] = unity[worst] / 1e6
        for side in args.sides:
            figures[f"pm_{name}_{side}_deg"] = margins[side]
        for reading, results in single.items():
            if any(result is None for result in results.values()):
                print(f"loopgain.py: the {reading} injection alone does not cross 1 in {name}, "
                      f"pm_{name}_{reading}_deg not given", file=sys.stderr)
                continue
            figures[f"pm_{name}_{reading}_deg"] = min(result[1] for result in results.values())

    if gains_4m9:
        figures["gain_4m9_db"] = min(gains_4m9)
    datafile.report(figures)


if __name__ == "__main__":
    datafile.run(main)
