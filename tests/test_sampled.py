import math

import numpy as np
import pytest

import sampled
from conftest import garble
from datafile import MeasureError

VDD = 3.3
CLOCK = 50e-9
EDGE = 0.3e-9
FREQ = 31 / 128 / CLOCK
AMPLITUDE = 0.25
FALL = CLOCK / 2 + EDGE / 2  # falling clk crossing within each period


def clock_wave(time):
    corners = [0, EDGE, CLOCK / 2, CLOCK / 2 + EDGE, CLOCK]
    return np.interp(time % CLOCK, corners, [0, VDD, VDD, 0, 0])


def time_grid(stop=7.6e-6):
    periods = np.arange(0, stop, CLOCK)
    corners = [periods + offset for offset in (0, EDGE / 2, EDGE, CLOCK / 2, FALL, CLOCK / 2 + EDGE)]
    return np.unique(np.concatenate([np.arange(0, stop, 0.25e-9), *corners, [stop]]))


def signal(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQ * time + 0.3)


def track_and_hold(time, transfer=lambda x, t: x, early=0.0):
    """Ideal track-and-hold of the input, sampling `early` seconds before the falling edge."""
    phase = time % CLOCK
    tracking = (phase >= EDGE / 2) & (phase < FALL)
    last_fall = time - (phase - FALL) % CLOCK
    sampled = last_fall - early
    held = transfer(signal(sampled), sampled)
    followed = transfer(signal(time), time)
    return np.where(tracking, followed, held)


def write_sample(write_data, time, outp, outn):
    return write_data("sample.txt", time, clk=clock_wave(time), outp=1.65 + outp,
                      outn=1.65 + outn, inp=1.65 + signal(time), inn=1.65 - signal(time))


def run_sampled(run_measure, *extra):
    return run_measure("sampled.py", "--vdd", VDD, "--start", 1e-6, *extra)


def test_ideal_track_and_hold(write_data, run_measure):
    time = time_grid()
    held = track_and_hold(time)
    write_sample(write_data, time, held, -held)
    result = run_sampled(run_measure)

    assert result.returncode == 0, result.stderr
    assert result.figures["aperture_ns"] == pytest.approx(0.0, abs=0.02)
    assert result.figures["gain"] == pytest.approx(1.0, abs=1e-4)
    assert result.figures["hold_change_mv"] < 1e-3
    assert result.figures["sfdr_db"] > 100


def test_switch_never_opens(write_data, run_measure):
    time = time_grid()
    write_sample(write_data, time, signal(time), -signal(time))
    result = run_sampled(run_measure)

    assert result.returncode == 0, result.stderr
    assert result.figures["aperture_ns"] == pytest.approx(23.0, abs=0.02)
    assert result.figures["gain"] == pytest.approx(1.0, abs=1e-4)
    assert result.figures["hold_change_mv"] > 100


def test_half_gain_sampled_early(write_data, run_measure):
    time = time_grid()
    held = track_and_hold(time, lambda x, t: 0.5 * x, early=1e-9)
    write_sample(write_data, time, held, -held)
    result = run_sampled(run_measure)

    assert result.returncode == 0, result.stderr
    assert result.figures["gain"] == pytest.approx(0.5, abs=1e-4)
    assert result.figures["aperture_ns"] == pytest.approx(-1.0, abs=0.02)


def test_cubic_and_spur(write_data, run_measure):
    a3 = 6.4e-3
    fundamental = 2 * (AMPLITUDE + 3 * a3 * AMPLITUDE**3 / 4)
    spur = fundamental * 10**(-70 / 20)

    def transfer(x, t):
        return x + a3 * x**3

    def with_spur(x, t):
        return transfer(x, t) + spur * np.cos(2 * np.pi * 45 / 128 / CLOCK * t)

    time = time_grid()
    write_sample(write_data, time, track_and_hold(time, with_spur),
                 track_and_hold(time, lambda x, t: -transfer(x, t)))
    result = run_sampled(run_measure)

    assert result.returncode == 0, result.stderr
    third = 2 * a3 * AMPLITUDE**3 / 4
    assert result.figures["hd3_dbc"] == pytest.approx(20 * math.log10(third / fundamental), abs=0.05)
    assert result.figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)


def test_too_few_edges(write_data, run_measure):
    time = time_grid(4e-6)
    write_sample(write_data, time, signal(time), -signal(time))
    result = run_sampled(run_measure)
    assert result.returncode != 0
    assert "rising clk edges" in result.stderr


def test_missing_file(run_measure):
    result = run_sampled(run_measure)
    assert result.returncode != 0
    assert "sample.txt not found" in result.stderr


def test_missing_column(write_data, run_measure):
    time = time_grid()
    write_data("sample.txt", time, clk=clock_wave(time), outp=signal(time), outn=-signal(time),
               inp=signal(time))
    result = run_sampled(run_measure)
    assert result.returncode != 0
    assert "column 'inn' missing" in result.stderr


def test_garbled_line(write_data, run_measure):
    time = time_grid()
    path = write_sample(write_data, time, signal(time), -signal(time))
    garble(path, 2000, " 1.0e-07 1.0 2.0 3.0 x 4.0 5.0")
    result = run_sampled(run_measure)
    assert result.returncode != 0
    assert "line 2001" in result.stderr


# DUMMY LOAD AGAINST THE OPENING OF MS

def write_switch_nodes(write_data, close_at, falls=(50e-9, 100e-9)):
    """Both sides: the gate falls 3.3 V/ns from each fall, Ms opens when it is 0.7 V over 1.65 V."""
    time = np.arange(0, 150e-9, 0.01e-9)
    boost = np.full(time.size, 4.9)
    holdn = np.zeros(time.size)
    for fall in falls:
        after = (time >= fall) & (time < fall + 25e-9)
        boost[after] = np.clip(4.9 - 3.3e9 * (time[after] - fall), 0, None)
        holdn[after] = 3.3 * np.clip((time[after] - fall - close_at) / 0.2e-9 + 0.5, 0, 1)
    level = np.full(time.size, 1.65)
    vth = np.full(time.size, 0.7)
    columns = {}
    for side in "pn":
        columns |= {f"buf{side}": level, f"out{side}": level, f"boost{side}": boost, f"vth{side}": vth,
                    f"holdn{side}": holdn, f"holdb{side}": 3.3 - holdn}
    return write_data("switch.txt", time, **columns)


def test_dummy_margin_is_close_less_opening(write_data):
    # the gate reaches 2.35 V, 0.7 V over the input, 0.773 ns after each fall
    path = write_switch_nodes(write_data, close_at=1.5e-9)
    margin = sampled.dummy_margin(path, 3.3, np.array([50e-9, 100e-9]))
    assert margin == pytest.approx(1.5e-9 - 2.55 / 3.3e9, abs=2e-12)


def test_dummy_closing_first_gives_a_negative_margin(write_data):
    path = write_switch_nodes(write_data, close_at=0.5e-9)
    assert sampled.dummy_margin(path, 3.3, np.array([50e-9, 100e-9])) < 0


def test_switch_that_never_opens_fails(write_data):
    path = write_switch_nodes(write_data, close_at=1.5e-9, falls=(50e-9,))
    with pytest.raises(MeasureError, match="Ms does not open"):
        sampled.dummy_margin(path, 3.3, np.array([50e-9, 100e-9]))
