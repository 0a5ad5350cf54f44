import math

import numpy as np
import pytest

from conftest import garble, nonuniform_grid

FREQ = 4.9e6
AMPLITUDE = 0.25


def buffer_output(time, a3, sign):
    x = sign * AMPLITUDE * np.sin(2 * np.pi * FREQ * time)
    return 1.65 + x + a3 * x**3


def expected_dbc(a3):
    return 20 * math.log10((a3 * AMPLITUDE**3 / 4) / (AMPLITUDE + 3 * a3 * AMPLITUDE**3 / 4))


@pytest.fixture
def time():
    return nonuniform_grid(6 / FREQ, 0.05e-9, 0.2e-9)


def run_track(run_measure):
    return run_measure("track.py", "--freq", FREQ, "--start", 1 / FREQ, "--cycles", 4)


@pytest.mark.parametrize("a3_p, a3_n", [(0.02, 0.005), (0.005, 0.02)])
def test_worse_buffer(write_data, run_measure, time, a3_p, a3_n):
    write_data("track.txt", time, outp=buffer_output(time, a3_p, 1),
               outn=buffer_output(time, a3_n, -1))
    result = run_track(run_measure)

    assert result.returncode == 0, result.stderr
    assert result.figures["hd3_p_dbc"] == pytest.approx(expected_dbc(a3_p), abs=0.02)
    assert result.figures["hd3_n_dbc"] == pytest.approx(expected_dbc(a3_n), abs=0.02)
    assert result.figures["hd3_dbc"] == pytest.approx(expected_dbc(0.02), abs=0.02)


def test_window_past_data(write_data, run_measure, time):
    write_data("track.txt", time, outp=buffer_output(time, 0.01, 1),
               outn=buffer_output(time, 0.01, -1))
    result = run_measure("track.py", "--freq", FREQ, "--start", 3 / FREQ, "--cycles", 4)
    assert result.returncode != 0
    assert "not covered" in result.stderr
    assert result.figures == {}


def test_sparse_data(write_data, run_measure):
    time = np.linspace(0, 6 / FREQ, 400)
    write_data("track.txt", time, outp=buffer_output(time, 0.01, 1),
               outn=buffer_output(time, 0.01, -1))
    result = run_track(run_measure)
    assert result.returncode != 0
    assert "too few points" in result.stderr


def test_missing_file(run_measure):
    result = run_track(run_measure)
    assert result.returncode != 0
    assert "track.txt not found" in result.stderr


def test_missing_column(write_data, run_measure, time):
    write_data("track.txt", time, outp=buffer_output(time, 0.01, 1))
    result = run_track(run_measure)
    assert result.returncode != 0
    assert "column 'outn' missing" in result.stderr


def test_garbled_line(write_data, run_measure, time):
    path = write_data("track.txt", time, outp=buffer_output(time, 0.01, 1),
                      outn=buffer_output(time, 0.01, -1))
    garble(path, 100)
    result = run_track(run_measure)
    assert result.returncode != 0
    assert "line 101" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
