import math
import shutil
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
VDD = 3.3
CLOCK = 100e-9
EDGE = 0.3e-9
SAMPLES = 64
CYCLES = 15
FREQ = CYCLES / SAMPLES / CLOCK
AMPLITUDE = 0.25
FALL = CLOCK / 2 + EDGE / 2
A3 = 6.4e-3


def clock_wave(time):
    corners = [0, EDGE, CLOCK / 2, CLOCK / 2 + EDGE, CLOCK]
    return np.interp(time % CLOCK, corners, [0, VDD, VDD, 0, 0])


def time_grid(stop=7.5e-6):
    periods = np.arange(0, stop, CLOCK)
    corners = [periods + offset for offset in (0, EDGE / 2, EDGE, CLOCK / 2, FALL, CLOCK / 2 + EDGE)]
    return np.unique(np.concatenate([np.arange(0, stop, 0.25e-9), *corners, [stop]]))


def signal(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQ * time + 0.3)


def held_cubic(time):
    """Ideal track-and-hold at 10 MS/s with a cubic term."""
    phase = time % CLOCK
    tracking = (phase >= EDGE / 2) & (phase < FALL)
    last_fall = time - (phase - FALL) % CLOCK
    held = signal(last_fall)
    value = np.where(tracking, signal(time), held)
    return value + A3 * value**3


@pytest.fixture
def record_run(write_data, run_measure, tmp_path):
    time = time_grid()
    output = held_cubic(time)
    write_data("sample.txt", time, clk=clock_wave(time), outp=1.65 + output, outn=1.65 - output,
               inp=1.65 + signal(time), inn=1.65 - signal(time))

    def run(case, *extra):
        shutil.copy(CASES / case, tmp_path / "record.txt")
        return run_measure("sampled.py", "--vdd", VDD, "--start", 1e-6, "--record", "record.txt", *extra)
    return run


def test_record_of_rate_high(record_run):
    result = record_run("record_rate_high.txt")
    assert result.returncode == 0, result.stderr
    fundamental = 2 * (AMPLITUDE + 3 * A3 * AMPLITUDE**3 / 4)
    third = 2 * A3 * AMPLITUDE**3 / 4
    assert result.figures["hd3_dbc"] == pytest.approx(20 * math.log10(third / fundamental), abs=0.05)
    assert result.figures["gain"] == pytest.approx(fundamental / (2 * AMPLITUDE), abs=1e-4)
    assert result.figures["aperture_ns"] == pytest.approx(0.0, abs=0.05)


def test_record_and_options_together(record_run):
    result = record_run("record_rate_high.txt", "--samples", 64)
    assert result.returncode != 0
    assert "not both" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("record_repeating.txt", "repeat the same sample instants"),
    ("record_fraction.txt", "positive whole number"),
    ("record_incomplete.txt", "gives no cycles"),
])
def test_bad_record(record_run, case, message):
    result = record_run(case)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_record(write_data, run_measure):
    time = time_grid()
    write_data("sample.txt", time, clk=clock_wave(time), outp=1.65 + signal(time),
               outn=1.65 - signal(time), inp=1.65 + signal(time), inn=1.65 - signal(time))
    result = run_measure("sampled.py", "--vdd", VDD, "--start", 1e-6, "--record", "record.txt")
    assert result.returncode != 0
    assert "record.txt not found" in result.stderr


def test_start_from_the_record(write_data, run_measure, tmp_path):
    time = time_grid()
    output = held_cubic(time)
    write_data("sample.txt", time, clk=clock_wave(time), outp=1.65 + output, outn=1.65 - output,
               inp=1.65 + signal(time), inn=1.65 - signal(time))
    shutil.copy(CASES / "record_with_start.txt", tmp_path / "record.txt")
    result = run_measure("sampled.py", "--vdd", VDD, "--record", "record.txt")
    assert result.returncode == 0, result.stderr
    with_option = run_measure("sampled.py", "--vdd", VDD, "--start", 1e-6, "--record", "record.txt")
    assert with_option.returncode == 0, with_option.stderr
    assert result.figures == with_option.figures


def test_start_of_the_record_against_the_option(record_run):
    result = record_run("record_with_start.txt", "--start", 2e-6)
    assert result.returncode != 0
    assert "differs from the start" in result.stderr


def test_bad_start_in_the_record(record_run):
    result = record_run("record_bad_start.txt")
    assert result.returncode != 0
    assert "start must be a positive time" in result.stderr


def test_no_start_anywhere(write_data, run_measure, tmp_path):
    time = time_grid()
    write_data("sample.txt", time, clk=clock_wave(time), outp=1.65 + signal(time),
               outn=1.65 - signal(time), inp=1.65 + signal(time), inn=1.65 - signal(time))
    shutil.copy(CASES / "record_rate_high.txt", tmp_path / "record.txt")
    result = run_measure("sampled.py", "--vdd", VDD, "--record", "record.txt")
    assert result.returncode != 0
    assert "give --start" in result.stderr
