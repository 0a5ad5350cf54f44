import numpy as np
import pytest

import sleep
from datafile import MeasureError

VDD = 3.3
PERIOD = 50e-9
RISE, FALL, STOP = 1.0125e-6, 2.7e-6, 3.31e-6
READY_RISE = 2.9375e-6
FIRST_TRACK = 2.95e-6
WOKEN = 2.975e-6
GOOD_FROM = 2.99e-6
ACTIVE, SLEEP, WAKE = 3e-3, 0.5e-6, 4e-3
SETTLED = 0.5


def grid(edges):
    """A fine grid with a point just either side of every edge."""
    time = np.linspace(0, STOP, round(STOP / 0.05e-9) + 1)
    extra = np.concatenate([np.asarray(edges) - 1e-13, np.asarray(edges) + 1e-13])
    return np.unique(np.concatenate([time, extra]))


def clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)


def case(pd_start=False, fall=FALL, late_track=0.0, sleeping_track=False, good_from=GOOD_FROM):
    clock_edges = np.arange(0, STOP, PERIOD / 2)
    time = grid([RISE, RISE + 3e-9, fall, READY_RISE, good_from, FIRST_TRACK + late_track, *clock_edges, 2.9e-6])
    clk = clock(time)
    asleep = (time > (0 if pd_start else RISE)) & (time < fall)
    pd = np.where(asleep, VDD, 0.0)
    if pd_start:
        pd[time < 100e-9] = VDD * time[time < 100e-9] / 100e-9
    awake = (time > READY_RISE) | ((time < RISE) & (not pd_start))
    ready = np.where(awake | ((time < RISE + 3e-9) & (not pd_start)), VDD, 0.0)
    supply = np.where(asleep, SLEEP, ACTIVE)
    supply[(time > fall) & (time < WOKEN)] = WAKE

    # held value inside the band right after wake, out of it from 2.9 us
    error = np.where((time > 2.9e-6) & (time < good_from), 0.01, 0.0)
    outp = 1.65 + (SETTLED + error) / 2
    outn = 1.65 - (SETTLED + error) / 2

    trackp = np.where(awake, clk, 0.0)
    trackn = np.where(awake & ((time < RISE) | (time > FIRST_TRACK + late_track)), clk, 0.0)
    if sleeping_track:
        trackp[(time > 2.0e-6) & (time < 2.01e-6)] = VDD
    return dict(time=time, vdd=np.full_like(time, VDD), supply=supply, clk=clk, pd=pd,
                ready=ready, outp=outp, outn=outn, trackp=trackp, trackn=trackn)


def run(write_data, run_measure, columns):
    columns = dict(columns)
    time = columns.pop("time")
    write_data("sleep.txt", time, **columns)
    return run_measure("sleep.py")


def before(columns, stop):
    kept = columns["time"] < stop
    return {name: values[kept] for name, values in columns.items()}


def test_known_answers(write_data, run_measure):
    result = run(write_data, run_measure, case(late_track=5e-9))
    assert result.returncode == 0, result.stderr
    figures = result.figures
    wake = WOKEN - FALL
    assert figures["sleep_current_ua"] == pytest.approx(SLEEP * 1e6, rel=1e-6)
    assert figures["wake_ns"] == pytest.approx(wake * 1e9, abs=1e-3)
    assert figures["settled_v"] == pytest.approx(SETTLED, rel=1e-9)
    energy = VDD * WAKE * wake
    assert figures["wake_energy_nj"] == pytest.approx(energy * 1e9, rel=1e-4)
    assert figures["active_power_mw"] == pytest.approx(VDD * ACTIVE * 1e3, rel=1e-9)
    expected = (energy + VDD * ACTIVE * 100e-6 + VDD * SLEEP * (1e-3 - 100e-6 - wake)) / 1e-3
    assert figures["average_power_mw"] == pytest.approx(expected * 1e3, rel=1e-4)
    assert figures["reference_power_mw"] == pytest.approx(10e-6 * VDD * 1e3)
    assert figures["ready_fall_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["ready_rise_ns"] == pytest.approx((READY_RISE - FALL) * 1e9, abs=1e-3)
    assert figures["ready_rise_clk_ratio"] == pytest.approx(0.0)
    assert figures["ready_sleep_max_v"] == pytest.approx(0.0)
    assert figures["first_track_ratio"] == pytest.approx(20 / 25, abs=1e-3)
    assert figures["first_track_skew_ns"] == pytest.approx(5.0, abs=1e-3)


def test_average_power_arithmetic():
    assert sleep.average_power(10e-3, 3e-6, 5e-9, 500e-9, 100e-6, 1e-3) == pytest.approx(
        (5e-9 + 1e-6 + 3e-6 * (900e-6 - 500e-9)) / 1e-3)
    with pytest.raises(MeasureError):
        sleep.average_power(10e-3, 3e-6, 5e-9, 1e-3, 100e-6, 1e-3)


def test_pd_high_from_the_supply_ramp(write_data, run_measure):
    result = run(write_data, run_measure, case(pd_start=True))
    assert result.returncode == 0, result.stderr
    assert "average_power_mw" not in result.figures
    assert "ready_fall_ns" not in result.figures
    assert result.figures["sleep_current_ua"] == pytest.approx(SLEEP * 1e6, rel=1e-6)


def test_short_sleep_fails(write_data, run_measure):
    result = run(write_data, run_measure, case(fall=2.3e-6))
    assert result.returncode != 0
    assert "under 1 us" in result.stderr


def test_track_pulse_in_sleep_fails(write_data, run_measure):
    result = run(write_data, run_measure, case(sleeping_track=True))
    assert result.returncode != 0
    assert "while pd is high" in result.stderr


def test_settling_in_the_last_window_fails():
    taken = np.arange(20) * PERIOD
    values = np.full(20, SETTLED)
    values[:-2] += 0.01
    with pytest.raises(MeasureError):
        sleep.wake_time(taken, values, taken[-1], 250e-9, 1e-3)


def test_run_ending_in_sleep(write_data, run_measure):
    result = run(write_data, run_measure, before(case(pd_start=True), FALL - PERIOD))
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"sleep_current_ua", "ready_sleep_max_v"}
    assert result.figures["sleep_current_ua"] == pytest.approx(SLEEP * 1e6, rel=1e-6)


def test_run_ending_in_sleep_with_a_track_pulse_fails(write_data, run_measure):
    result = run(write_data, run_measure, before(case(pd_start=True, sleeping_track=True), FALL - PERIOD))
    assert result.returncode != 0
    assert "while pd is high" in result.stderr


def test_wake_after_the_settled_window_starts_fails(write_data, run_measure):
    result = run(write_data, run_measure, case(good_from=3.09e-6))
    assert result.returncode != 0
    assert "settle only inside the window" in result.stderr


def test_run_ending_before_the_settled_window_fails(write_data, run_measure):
    result = run(write_data, run_measure, before(case(), FALL + 500e-9))
    assert result.returncode != 0
    assert "before the settled window ends" in result.stderr
