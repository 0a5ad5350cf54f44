import math

import numpy as np

import datafile
import spectrum
from datafile import MeasureError


def crossings(time, values, threshold, rising):
    above = values >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_instants(time, clock, threshold, start, samples, before, after):
    """Read instant, falling edge and hold-check instant of each sample."""
    rises = crossings(time, clock, threshold, rising=True)
    falls = crossings(time, clock, threshold, rising=False)
    rises = rises[rises > start]
    if len(rises) < samples:
        raise MeasureError(f"{len(rises)} rising clk edges after {start:.6g} s, {samples} needed")
    rises = rises[:samples]

    periods = np.diff(rises)
    if periods.max() - periods.min() > 0.01 * periods.mean():
        raise MeasureError(
            f"clk period varies from {periods.min():.6g} to {periods.max():.6g} s")

    previous = np.searchsorted(falls, rises) - 1
    if previous[0] < 0:
        raise MeasureError(f"no falling clk edge before the rising edge at {rises[0]:.6g} s")
    fall = falls[previous]
    read = rises - before
    settled = fall + after
    if np.any(settled >= read) or np.any(read <= fall):
        raise MeasureError("--before and --after leave no hold time between the edges")
    if read[0] < time[0] or rises[-1] > time[-1]:
        raise MeasureError("sample instants are not covered by the data")
    return read, fall, settled, periods.mean()


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no data between {start:.6g} and {stop:.6g} s")
    return values[inside], time[inside]


def opening_instant(time, buf, out, boost, vth, fall):
    """Instant after the falling clk edge at fall at which Ms opens.

    Ms conducts until its gate falls below the lower of its two ends plus its
    threshold, which follows the input through the body effect.
    """
    overdrive = boost - np.minimum(buf, out) - vth
    drive, drive_time = window(time, overdrive, fall - 1e-9, fall + 5e-9)
    off = np.flatnonzero(drive < 0)
    if not off.size or off[0] == 0:
        raise MeasureError(f"Ms does not open within 5 ns of the falling clk edge at {fall:.6g} s")
    first = off[0]
    return drive_time[first - 1] + drive[first - 1] / (drive[first - 1] - drive[first]) * (
        drive_time[first] - drive_time[first - 1])


def dummy_close(time, holdn, holdb, vdd, fall):
    """Instant after the falling clk edge at fall at which the first gate of the dummy load crosses half the supply."""
    rising, rising_time = window(time, holdn, fall, fall + 20e-9)
    falling, falling_time = window(time, holdb, fall, fall + 20e-9)
    closes = [crossings(rising_time, rising, vdd / 2, rising=True),
              crossings(falling_time, falling, vdd / 2, rising=False)]
    if not all(close.size for close in closes):
        raise MeasureError(f"the dummy load does not close within 20 ns of the falling clk edge at {fall:.6g} s")
    return min(close[0] for close in closes)


def dummy_margin(path, vdd, falls):
    """Least time from Ms opening to the dummy load closing over the falling edges, both sides."""
    names = [f"{node}{side}" for side in "pn" for node in ("buf", "out", "boost", "vth", "holdn", "holdb")]
    data = datafile.read_columns(path, ["time", *names])
    time = data["time"]
    margins = []
    for side in "pn":
        for fall in falls:
            opening = opening_instant(time, data[f"buf{side}"], data[f"out{side}"], data[f"boost{side}"],
                                      data[f"vth{side}"], fall)
            margins.append(dummy_close(time, data[f"holdn{side}"], data[f"holdb{side}"], vdd, fall) - opening)
    return min(margins)


def parse_record(path):
    """Lines 'samples N' and 'cycles M', and optionally 'start S' in seconds, of a deck's record file."""
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ("samples", "cycles", "start") or fields[0] in found:
            raise MeasureError(f"{path.name} line {number}: expected 'samples N', 'cycles M' "
                               "and optionally 'start S' once each")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {fields[1]}")
        if fields[0] == "start":
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{path.name} line {number}: start must be a positive time in s")
            found["start"] = value
            continue
        if value != round(value) or value < 1:
            raise MeasureError(f"{path.name} line {number}: {fields[0]} must be a positive whole number")
        found[fields[0]] = int(value)
    missing = [name for name in ("samples", "cycles") if name not in found]
    if missing:
        raise MeasureError(f"{path.name} gives no {' or '.join(missing)}")
    if math.gcd(found["samples"], found["cycles"]) != 1:
        raise MeasureError(f"{path.name}: {found['cycles']} cycles in {found['samples']} samples "
                           "repeat the same sample instants")
    return found


def read_record(path):
    """Sample count and signal periods of a deck's record file."""
    found = parse_record(path)
    return found["samples"], found["cycles"]


def main():
    parser = datafile.ArgumentParser("SFDR, gain and aperture of the held differential samples")
    parser.add_argument("--vdd", type=datafile.number, required=True, help="supply, V")
    parser.add_argument("--start", type=datafile.number,
                        help="first rising clk edge after this time, s; a 'start' line of the record may "
                             "give it in place of this option")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--cycles", type=int, help="signal periods in the record")
    parser.add_argument("--record", help="file of the deck giving samples and cycles in place of the options")
    parser.add_argument("--before", type=datafile.number, default=2e-9,
                        help="read this long before each rising edge, s")
    parser.add_argument("--after", type=datafile.number, default=5e-9,
                        help="hold check this long after the falling edge, s")
    parser.add_argument("--margin", help="file of the switch nodes for the time from Ms opening to the "
                                         "dummy load closing")
    args = parser.parse_args()
    if args.record:
        if args.samples is not None or args.cycles is not None:
            parser.error("give --record or --samples and --cycles, not both")
        record = parse_record(datafile.data_path(args.record, args.dir))
        args.samples, args.cycles = record["samples"], record["cycles"]
        if "start" in record:
            if args.start is not None and not math.isclose(args.start, record["start"], rel_tol=1e-9):
                parser.error(f"--start {args.start:g} differs from the start {record['start']:g} of the record")
            args.start = record["start"]
    else:
        args.samples = 128 if args.samples is None else args.samples
        args.cycles = 31 if args.cycles is None else args.cycles
    if args.start is None:
        parser.error("give --start, or a record whose file has a 'start' line")

    data = datafile.read("sample.txt", ["clk", "outp", "outn", "inp", "inn"], args.dir)
    time = data["time"]
    read, fall, settled, clock_period = sample_instants(
        time, data["clk"], args.vdd / 2, args.start, args.samples, args.before, args.after)

    output = data["outp"] - data["outn"]
    source = data["inp"] - data["inn"]
    held = np.interp(read, time, output)
    held_early = np.interp(settled, time, output)
    output_spectrum = spectrum.Spectrum(held, args.cycles)
    input_spectrum = spectrum.Spectrum(np.interp(read, time, source), args.cycles)

    # Effective sampling instant
    freq = args.cycles / (args.samples * clock_period)
    period = 1 / freq
    delay = (input_spectrum.phase() - output_spectrum.phase()) / (2 * math.pi * freq)
    delay = period / 2 - (period / 2 - delay) % period
    aperture = np.mean(read - delay - fall)

    figures = {
        "sfdr_db": output_spectrum.sfdr_db(),
        "hd3_dbc": output_spectrum.harmonic_dbc(3),
        "gain": output_spectrum.amplitude(1) / input_spectrum.amplitude(1),
        "hold_change_mv": 1e3 * np.max(np.abs(held - held_early)),
        "aperture_ns": 1e9 * aperture,
    }
    if args.margin:
        figures["dummy_margin_ns"] = 1e9 * dummy_margin(datafile.data_path(args.margin, args.dir), args.vdd, fall)
    datafile.report(figures)


if __name__ == "__main__":
    datafile.run(main)
