import math
from pathlib import Path

import numpy as np

import datafile
from datafile import MeasureError
import sampled
from sampled import crossings

COMMON_MODE = 1.65
AMPLITUDE = 0.25
PERIODS = 3      # clock periods at each level
LEVELS = 11
BEFORE = 2e-9    # held value read this long before the rising clk edge
COLUMNS = ["clk", "in", "buf", "out", "top", "bot", "boost", "vth", "holdn", "holdb"]


def fit_terms(vin, error):
    """Offset, slope, square and cubic terms of error against vin about the common mode."""
    x = np.asarray(vin) - COMMON_MODE
    cubic, square, slope, offset = np.polyfit(x, error, 3)
    return {"offset": offset, "slope": slope, "square": square, "cubic": cubic}


def harmonics_dbc(terms):
    """HD2 and HD3 of a sine of AMPLITUDE about the common mode through x + error(x)."""
    fundamental = AMPLITUDE * (1 + terms["slope"]) + 0.75 * terms["cubic"] * AMPLITUDE**3
    second = abs(terms["square"]) * AMPLITUDE**2 / 2
    third = abs(terms["cubic"]) * AMPLITUDE**3 / 4
    return (20 * math.log10(max(second, 1e-30) / fundamental),
            20 * math.log10(max(third, 1e-30) / fundamental))


def at(time, values, instant):
    return float(np.interp(instant, time, values))


def level_figures(data, vdd, fall, rise_after, before):
    """Figures of the falling edge at fall, held until the rising edge at rise_after."""
    time = data["time"]
    edge = fall - 0.5e-9
    turnoff = fall + 5e-9
    buf_before = at(time, data["buf"], edge)
    buf_low, _ = sampled.window(time, data["buf"], fall, turnoff)

    opening = sampled.opening_instant(time, data["buf"], data["out"], data["boost"], data["vth"], fall)
    dummy_close = sampled.dummy_close(time, data["holdn"], data["holdb"], vdd, fall)

    return {
        "in": at(time, data["in"], edge),
        "buf_track": buf_before,
        "out_track": at(time, data["out"], edge),
        "held": at(time, data["out"], rise_after - before),
        "top_fall": at(time, data["top"], edge) - at(time, data["top"], opening),
        "bot_fall": at(time, data["bot"], edge) - at(time, data["bot"], opening),
        "kick": buf_before - buf_low.min(),
        "opening_ns": 1e9 * (opening - fall),
        "buf_at_opening": at(time, data["buf"], opening),
        "out_at_opening": at(time, data["out"], opening),
        "dummy_margin_ns": 1e9 * (dummy_close - opening),
    }


def measure(directory, vdd, periods=PERIODS, levels=LEVELS, before=BEFORE, average=1):
    """Figures of the last period at each level, with the held value averaged over the last `average` periods."""
    if not 1 <= average < periods:
        raise MeasureError(f"cannot average {average} of {periods} periods, the first of which follows the step")
    data = datafile.read("turnoff.txt", COLUMNS, directory)
    time, clock = data["time"], data["clk"]
    falls = crossings(time, clock, vdd / 2, rising=False)
    rises = crossings(time, clock, vdd / 2, rising=True)
    if len(falls) < levels * periods:
        raise MeasureError(f"{len(falls)} falling clk edges, {levels * periods} needed")

    rows = []
    settle = 0.0
    for level in range(levels):
        held = []
        for count in range(periods - max(2, average), periods):
            fall = falls[level * periods + count]
            later = rises[rises > fall]
            if not later.size:
                raise MeasureError(f"no rising clk edge after the falling edge at {fall:.6g} s")
            held.append(level_figures(data, vdd, fall, later[0], before))
        settle = max(settle, abs(held[-1]["held"] - held[-2]["held"]))
        rows.append(held[-1] | {"held": float(np.mean([figures["held"] for figures in held[-average:]]))})
    return rows, settle


def switch_terms(rows):
    """Held value less the buffer output in track, fitted against the buffer output."""
    buf = np.array([row["buf_track"] for row in rows])
    held = np.array([row["held"] for row in rows])
    return fit_terms(buf, held - buf)


def write_table(path, rows):
    names = list(rows[0])
    lines = [" ".join(names)]
    lines += [" ".join(f"{row[name]:.9g}" for name in names) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = datafile.ArgumentParser("held transfer and turn-off figures of one side at DC levels")
    parser.add_argument("--vdd", type=datafile.number, required=True)
    parser.add_argument("--periods", type=int, default=PERIODS, help="clock periods at each level")
    parser.add_argument("--levels", type=int, default=LEVELS)
    parser.add_argument("--before", type=datafile.number, default=BEFORE,
                        help="read the held value this long before the rising edge, s")
    args = parser.parse_args()
    if args.periods < 2 or args.levels < 4:
        parser.error("need at least 2 periods and 4 levels")

    rows, settle = measure(args.dir, args.vdd, args.periods, args.levels, args.before)
    write_table(datafile.data_path("turnoff.txt", args.dir).parent / "turnoff_levels.txt", rows)

    vin = np.array([row["in"] for row in rows])
    held = np.array([row["held"] for row in rows])
    whole = fit_terms(vin, held - vin)
    switch = switch_terms(rows)
    hd2, hd3 = harmonics_dbc(whole)
    switch_hd2, switch_hd3 = harmonics_dbc(switch)
    opening = np.array([row["opening_ns"] for row in rows])
    kick = np.array([row["kick"] for row in rows])
    margin = np.array([row["dummy_margin_ns"] for row in rows])

    for row in rows:
        print(f"level {row['in']:.3f} V: held {1e3 * (row['held'] - row['in']):+.3f} mV, "
              f"top falls {row['top_fall']:.3f} V and bot {row['bot_fall']:.3f} V to the opening, "
              f"kick {1e3 * row['kick']:.1f} mV, Ms opens {row['opening_ns']:.3f} ns, "
              f"hold node {1e3 * (row['out_at_opening'] - row['in']):+.2f} mV at opening")
    datafile.report({
        "pedestal_mv": 1e3 * whole["offset"],
        "slope": whole["slope"],
        "square_per_v": whole["square"],
        "cubic_per_v2": whole["cubic"],
        "hd2_dbc": hd2,
        "hd3_dbc": hd3,
        "switch_pedestal_mv": 1e3 * switch["offset"],
        "switch_slope": switch["slope"],
        "switch_square_per_v": switch["square"],
        "switch_cubic_per_v2": switch["cubic"],
        "switch_hd2_dbc": switch_hd2,
        "switch_hd3_dbc": switch_hd3,
        "kick_min_mv": 1e3 * kick.min(),
        "kick_max_mv": 1e3 * kick.max(),
        "opening_min_ns": opening.min(),
        "opening_max_ns": opening.max(),
        "dummy_margin_ns": margin.min(),
        "settle_uv": 1e6 * settle,
    })


if __name__ == "__main__":
    datafile.run(main)
