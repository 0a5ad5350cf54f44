import numpy as np

import datafile
from datafile import MeasureError
from sampled import crossings
from settling import segment_mean


def pd_edges(time, pd, threshold):
    """Rise and fall of pd, the fall None where pd stays high to the end. A pd that
    is high from the supply ramp rises with it."""
    rises = crossings(time, pd, threshold, rising=True)
    falls = crossings(time, pd, threshold, rising=False)
    if rises.size == 0:
        raise MeasureError("pd never rises")
    rise = rises[0]
    falls = falls[falls > rise]
    return rise, (falls[0] if falls.size else None)


def held_samples(time, clock, output, threshold, start, before):
    """Falling edge and held value of every sample taken after start."""
    rises = crossings(time, clock, threshold, rising=True)
    falls = crossings(time, clock, threshold, rising=False)
    falls = falls[falls > start]
    taken, values = [], []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            break
        taken.append(fall)
        values.append(np.interp(later[0] - before, time, output))
    return np.array(taken), np.array(values)


def wake_time(taken, values, stop, settled_window, band):
    """Settled value and the first sample after which every sample stays in the band."""
    last = taken > stop - settled_window
    if last.sum() < 3:
        raise MeasureError(f"{last.sum()} held samples in the last {settled_window:.3g} s, 3 needed")
    settled = values[last].mean()
    if abs(settled) == 0:
        raise MeasureError("settled held value is zero")
    outside = np.flatnonzero(np.abs(values - settled) > band * abs(settled))
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= len(values) or last[first]:
        raise MeasureError("held samples settle only inside the window that defines the settled value")
    return settled, taken[first]


def pulse_widths(time, values, threshold, start, stop):
    """Start and width of every whole high pulse between start and stop."""
    rises = crossings(time, values, threshold, rising=True)
    falls = crossings(time, values, threshold, rising=False)
    rises = rises[(rises > start) & (rises < stop)]
    starts, widths = [], []
    for rise in rises:
        after = falls[falls > rise]
        if after.size and after[0] < stop:
            starts.append(rise)
            widths.append(after[0] - rise)
    return np.array(starts), np.array(widths)


def average_power(active, sleep, wake_energy, wake, window, frame):
    """Mean power of a frame: wake, the receive window, then sleep for the rest."""
    if not 0 <= wake < frame - window:
        raise MeasureError(f"wake of {wake:.3g} s does not fit a {frame:.3g} s frame")
    return (wake_energy + active * window + sleep * (frame - window - wake)) / frame


def main():
    parser = datafile.ArgumentParser("sleep current, wake time and average power of the sleep deck")
    parser.add_argument("--period", type=datafile.number, default=50e-9, help="clk period, s")
    parser.add_argument("--before", type=datafile.number, default=2e-9,
                        help="read each held sample this long before the rising clk edge, s")
    parser.add_argument("--band", type=datafile.number, default=1e-3,
                        help="wake band as a fraction of the settled held value")
    parser.add_argument("--settled-after", type=datafile.number, default=350e-9,
                        help="the settled value is read from this long after pd falls, s")
    parser.add_argument("--settled", type=datafile.number, default=250e-9,
                        help="over this long, s")
    parser.add_argument("--sleep-after", type=datafile.number, default=0.4e-6,
                        help="sleep current is read from this long after pd rises, s")
    parser.add_argument("--sleep-before", type=datafile.number, default=0.1e-6,
                        help="until this long before pd falls, s")
    parser.add_argument("--active-periods", type=int, default=8)
    parser.add_argument("--active-from", type=datafile.number, default=0.5e-6,
                        help="earliest start of the active window, s")
    parser.add_argument("--window", type=datafile.number, default=100e-6, help="receive window, s")
    parser.add_argument("--frame", type=datafile.number, default=1e-3, help="frame, s")
    parser.add_argument("--iref", type=datafile.number, default=10e-6, help="reference current, A")
    args = parser.parse_args()

    names = ["vdd", "supply", "clk", "pd", "ready", "outp", "outn", "trackp", "trackn"]
    data = datafile.read("sleep.txt", names, args.dir)
    time = data["time"]
    vdd = segment_mean(time, data["vdd"], time[-1] / 2, time[-1])
    threshold = vdd / 2
    power = data["vdd"] * data["supply"]
    figures = {}

    rise, fall = pd_edges(time, data["pd"], threshold)

    # sleep current
    # A run that ends in sleep reads the sleep current up to its end and nothing
    # else. The short row of the power-down fault runs so.
    sleep_start = rise + args.sleep_after
    sleep_stop = time[-1] if fall is None else fall - args.sleep_before
    if sleep_stop - sleep_start < 1e-6:
        raise MeasureError(f"sleep window {sleep_start:.6g} to {sleep_stop:.6g} s is under 1 us")
    sleep_current = segment_mean(time, data["supply"], sleep_start, sleep_stop)
    figures["sleep_current_ua"] = 1e6 * sleep_current
    if fall is None:
        asleep = time > rise + 20e-9
        figures["ready_sleep_max_v"] = data["ready"][asleep].max()
        for side in ("trackp", "trackn"):
            sleeping = pulse_widths(time, data[side], threshold, rise + 20e-9, time[-1])[0]
            if sleeping.size:
                raise MeasureError(f"{side} pulses {sleeping.size} times while pd is high")
        datafile.report(figures)
        return

    # wake
    # The settled value comes from a window that starts after the latest wake
    # the deck allows for, so a later wake fails here in place of a short reading.
    output = data["outp"] - data["outn"]
    taken, values = held_samples(time, data["clk"], output, threshold, fall, args.before)
    settled_stop = fall + args.settled_after + args.settled
    if time[-1] < settled_stop:
        raise MeasureError(f"run ends at {time[-1]:.6g} s, before the settled window ends at {settled_stop:.6g} s")
    kept = taken < settled_stop
    settled, woken = wake_time(taken[kept], values[kept], settled_stop, args.settled, args.band)
    wake = woken - fall
    wake_energy = segment_mean(time, power, fall, woken) * wake
    figures["wake_ns"] = 1e9 * wake
    figures["settled_v"] = settled
    figures["wake_energy_nj"] = 1e9 * wake_energy

    # ready
    asleep = (time > rise + 20e-9) & (time < fall)
    figures["ready_sleep_max_v"] = data["ready"][asleep].max()
    ready_rises = crossings(time, data["ready"], threshold, rising=True)
    ready_rises = ready_rises[ready_rises > fall]
    if ready_rises.size == 0:
        raise MeasureError("ready does not rise after pd falls")
    figures["ready_rise_ns"] = 1e9 * (ready_rises[0] - fall)
    figures["ready_rise_clk_ratio"] = np.interp(ready_rises[0], time, data["clk"]) / vdd
    ready_falls = crossings(time, data["ready"], threshold, rising=False)
    ready_falls = ready_falls[(ready_falls > rise - args.period) & (ready_falls < fall)]
    if np.interp(rise, time, data["ready"]) > threshold:
        if ready_falls.size == 0:
            raise MeasureError("ready stays high after pd rises")
        figures["ready_fall_ns"] = 1e9 * (ready_falls[0] - rise)

    # first track phase after wake against a steady one, each side
    ratios, starts = [], []
    for side in ("trackp", "trackn"):
        sleeping = pulse_widths(time, data[side], threshold, rise + 20e-9, fall)[0]
        if sleeping.size:
            raise MeasureError(f"{side} pulses {sleeping.size} times while pd is high")
        first, width = pulse_widths(time, data[side], threshold, fall, time[-1])
        if width.size < 4:
            raise MeasureError(f"{side} has {width.size} track phases after wake, 4 needed")
        ratios.append(width[0] / np.median(width[-3:]))
        starts.append(first[0])
    figures["first_track_ratio"] = min(ratios)
    figures["first_track_skew_ns"] = 1e9 * abs(starts[0] - starts[1])

    # average power over a frame, with an active window before pd rises
    clock_rises = crossings(time, data["clk"], threshold, rising=True)
    clock_rises = clock_rises[clock_rises < rise]
    active_stop = clock_rises[-1] if clock_rises.size else 0.0
    active_start = active_stop - args.active_periods * args.period
    if active_start >= args.active_from:
        active = segment_mean(time, power, active_start, active_stop)
        figures["active_power_mw"] = 1e3 * active
        figures["average_power_mw"] = 1e3 * average_power(
            active, vdd * sleep_current, wake_energy, wake, args.window, args.frame)
        # stated beside the average, not in it
        figures["reference_power_mw"] = 1e3 * args.iref * vdd

    datafile.report(figures)


if __name__ == "__main__":
    datafile.run(main)
