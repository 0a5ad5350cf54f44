import numpy as np

import datafile
from datafile import MeasureError

FINAL_FRACTION = 0.2


def segment_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    trace = np.interp(grid, time, values)
    return np.sum((trace[1:] + trace[:-1]) / 2 * np.diff(grid)) / (stop - start)


def settle_time(time, values, start, stop, step, band, label):
    """Time from start to the last exit from the band around the final value."""
    final_start = stop - FINAL_FRACTION * (stop - start)
    final = segment_mean(time, values, final_start, stop)
    initial = np.interp(start, time, values)
    moved = final - initial
    if np.sign(moved) != np.sign(step):
        raise MeasureError(f"{label} step went the wrong way ({moved:+.4g} V)")
    if abs(moved) < abs(step) / 2:
        raise MeasureError(f"{label} step moved the output by {moved:+.4g} V, "
                           f"less than half of {step:g} V")

    inside = np.flatnonzero((time >= start) & (time < stop))
    error = np.abs(values[inside] - final) - abs(band * step)
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = inside[outside[-1]]
    if last == inside[-1]:
        raise MeasureError(f"{label} step has not settled by {stop:.6g} s")
    # Interpolate the band crossing between the last point outside and the next one
    over = error[outside[-1]]
    under = error[outside[-1] + 1]
    crossing = time[last] + over / (over - under) * (time[last + 1] - time[last])
    if crossing > final_start:
        raise MeasureError(f"{label} step is still outside the band after {final_start:.6g} s")
    return crossing - start


def main():
    parser = datafile.ArgumentParser("track-mode settling of an up and a down step")
    parser.add_argument("--rise-at", type=datafile.number, required=True, help="up step start, s")
    parser.add_argument("--fall-at", type=datafile.number, required=True, help="down step start, s")
    parser.add_argument("--end", type=datafile.number, required=True, help="down step end, s")
    parser.add_argument("--step", type=datafile.number, default=1.0, help="step size, V")
    parser.add_argument("--band", type=datafile.number, default=1e-3,
                        help="settling band as a fraction of the step")
    args = parser.parse_args()
    if not args.rise_at < args.fall_at < args.end:
        parser.error("need --rise-at < --fall-at < --end")
    if args.step <= 0 or args.band <= 0:
        parser.error("--step and --band must be positive")

    data = datafile.read("step.txt", ["vout"], args.dir)
    time, vout = data["time"], data["vout"]
    if args.rise_at < time[0] or args.end > time[-1]:
        raise MeasureError(f"steps {args.rise_at:.6g} to {args.end:.6g} s are not covered "
                           f"by the data ({time[0]:.6g} to {time[-1]:.6g} s)")

    rise = settle_time(time, vout, args.rise_at, args.fall_at, args.step, args.band, "up")
    fall = settle_time(time, vout, args.fall_at, args.end, -args.step, args.band, "down")
    datafile.report({
        "settle_rise_ns": 1e9 * rise,
        "settle_fall_ns": 1e9 * fall,
        "settle_ns": 1e9 * max(rise, fall),
    })


if __name__ == "__main__":
    datafile.run(main)
