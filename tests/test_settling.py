import math

import numpy as np
import pytest

from conftest import garble, nonuniform_grid

RISE_AT, FALL_AT, END = 100e-9, 400e-9, 700e-9


def step_response(time, tau_rise, tau_fall, low=-0.5, high=0.5):
    """First-order response to an up step at RISE_AT and a down step at FALL_AT."""
    vout = np.full_like(time, low)
    rising = (time >= RISE_AT) & (time < FALL_AT)
    vout[rising] = high - (high - low) * np.exp(-(time[rising] - RISE_AT) / tau_rise)
    top = high - (high - low) * math.exp(-(FALL_AT - RISE_AT) / tau_rise)
    falling = time >= FALL_AT
    vout[falling] = low + (top - low) * np.exp(-(time[falling] - FALL_AT) / tau_fall)
    return vout


@pytest.fixture
def time():
    return nonuniform_grid(800e-9, 0.01e-9, 0.03e-9)


def run_settling(run_measure, *extra):
    return run_measure("settling.py", "--rise-at", RISE_AT, "--fall-at", FALL_AT,
                       "--end", END, *extra)


@pytest.mark.parametrize("tau_rise, tau_fall", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_first_order_steps(write_data, run_measure, time, tau_rise, tau_fall):
    write_data("step.txt", time, vout=step_response(time, tau_rise, tau_fall))
    result = run_settling(run_measure)

    assert result.returncode == 0, result.stderr
    assert result.figures["settle_rise_ns"] == pytest.approx(1e9 * tau_rise * math.log(1000), rel=1e-3)
    assert result.figures["settle_fall_ns"] == pytest.approx(1e9 * tau_fall * math.log(1000), rel=1e-3)
    assert result.figures["settle_ns"] == pytest.approx(1e9 * 3e-9 * math.log(1000), rel=1e-3)


def test_band_option(write_data, run_measure, time):
    write_data("step.txt", time, vout=step_response(time, 2e-9, 2e-9))
    result = run_settling(run_measure, "--band", 1e-2)
    assert result.figures["settle_ns"] == pytest.approx(2 * math.log(100), rel=1e-3)


def test_not_settled(write_data, run_measure, time):
    write_data("step.txt", time, vout=step_response(time, 2e-9, 40e-9))
    result = run_settling(run_measure)
    assert result.returncode != 0
    assert "down step" in result.stderr and "band" in result.stderr


def test_step_too_small(write_data, run_measure, time):
    write_data("step.txt", time, vout=step_response(time, 2e-9, 2e-9, -0.2, 0.2))
    result = run_settling(run_measure)
    assert result.returncode != 0
    assert "less than half" in result.stderr


def test_wrong_way(write_data, run_measure, time):
    write_data("step.txt", time, vout=step_response(time, 2e-9, 2e-9, 0.5, -0.5))
    result = run_settling(run_measure)
    assert result.returncode != 0
    assert "up step went the wrong way" in result.stderr


def test_steps_past_data(write_data, run_measure, time):
    write_data("step.txt", time, vout=step_response(time, 2e-9, 2e-9))
    result = run_measure("settling.py", "--rise-at", RISE_AT, "--fall-at", FALL_AT, "--end", 900e-9)
    assert result.returncode != 0
    assert "not covered" in result.stderr


def test_missing_file(run_measure):
    result = run_settling(run_measure)
    assert result.returncode != 0
    assert "step.txt not found" in result.stderr


def test_missing_column(write_data, run_measure, time):
    write_data("step.txt", time, vin=step_response(time, 2e-9, 2e-9))
    result = run_settling(run_measure)
    assert result.returncode != 0
    assert "column 'vout' missing" in result.stderr


def test_garbled_line(write_data, run_measure, time):
    path = write_data("step.txt", time, vout=step_response(time, 2e-9, 2e-9))
    garble(path, 300, " 3.0e-9 0.1 0.2")
    result = run_settling(run_measure)
    assert result.returncode != 0
    assert "line 301" in result.stderr
