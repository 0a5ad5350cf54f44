import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from datafile import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "model.py"
sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

import side  # noqa: E402

LOW_RATE = bench.Mode(0, 128, 31)
HIGH_RATE = bench.Mode(1, 30, 7)


def side_record(time, tau, buffer_terms, freq=LOW_RATE.freq):
    """Hold node settling with one time constant, then a buffer polynomial of the sine."""
    before, step = 1.65, bench.STEP_V
    rise = np.clip((time - bench.STEP_MIDDLE) / tau, 0, None)
    out = before + np.where(time < bench.STEP_END, step * (1 - np.exp(-rise)) * (time >= bench.STEP_MIDDLE), 0)
    source = np.where(time >= bench.SINE_START,
                      0.25 * np.sin(2 * np.pi * freq * (time - bench.SINE_START)), 0)
    offset, gain_error, quadratic, cubic = buffer_terms
    buffer = 1.65 + offset + (1 + gain_error) * source + quadratic * source**2 + cubic * source**3
    return 1.65 + source, buffer, out


def test_side_run_gives_buffer_terms_and_time_constant(write_data, tmp_path):
    time = np.arange(0, 1.76e-6, 0.02e-9)
    tau, terms = 0.4e-9, (-3e-4, -5e-4, -8e-4, 2e-3)
    source, buffer, out = side_record(time, tau, terms)
    write_data("side.txt", time, **{"in": source, "buf": buffer, "out": out})

    result = bench.buffer_terms_and_tau(tmp_path, LOW_RATE)
    assert result["tau"] == pytest.approx(tau, rel=2e-3)
    for name, value in zip(("offset", "gain_error", "quadratic", "cubic"), terms):
        assert result[name] == pytest.approx(value, rel=1e-3, abs=1e-9)


def test_side_run_in_the_2pf_mode_reads_its_own_sine(write_data, tmp_path):
    time = np.arange(0, 2.87e-6, 0.02e-9)
    tau, terms = 0.8e-9, (-3e-4, -4e-4, -8e-4, 2e-3)
    source, buffer, out = side_record(time, tau, terms, HIGH_RATE.freq)
    write_data("side.txt", time, **{"in": source, "buf": buffer, "out": out})

    result = bench.buffer_terms_and_tau(tmp_path, HIGH_RATE)
    assert result["tau"] == pytest.approx(tau, rel=2e-3)
    assert result["cubic"] == pytest.approx(terms[3], rel=1e-3)
    with pytest.raises(MeasureError, match="no sine of"):
        bench.buffer_terms_and_tau(tmp_path, LOW_RATE)


def test_unsettled_step_fails(write_data, tmp_path):
    time = np.arange(0, 1.76e-6, 0.02e-9)
    source, buffer, out = side_record(time, 20e-9, (0, 0, 0, 0))
    write_data("side.txt", time, **{"in": source, "buf": buffer, "out": out})
    with pytest.raises(MeasureError, match="did not settle"):
        bench.buffer_terms_and_tau(tmp_path, LOW_RATE)


def test_step_alone_gives_the_same_time_constant():
    """The side bench stops at the end of the step, before the sine."""
    tau = 0.4e-9
    whole = np.arange(0, 1.76e-6, 0.02e-9)
    short = whole[whole <= bench.STEP_END]
    whole_out = side_record(whole, tau, (0, 0, 0, 0))[2]
    short_out = side_record(short, tau, (0, 0, 0, 0))[2]
    assert bench.settling_constant(short, short_out) == bench.settling_constant(whole, whole_out)
    assert bench.settling_constant(short, short_out) == pytest.approx(tau, rel=2e-3)


def test_side_run_stops_at_the_end_of_the_step():
    deck = (SCRIPT.parent / "model_side.sp").read_text()
    assert deck.count(side.WHOLE_RUN) == 1
    stop = side.STEP_RUN.split()[2]
    assert stop.endswith("n") and float(stop[:-1]) * 1e-9 == pytest.approx(bench.STEP_END)


def test_side_sine_off_the_record_frequency_fails(write_data, tmp_path):
    """A side deck whose sine is not at the sample record's frequency gives wrong buffer terms."""
    time = np.arange(0, 1.76e-6, 0.02e-9)
    source, buffer, out = side_record(time, 0.4e-9, (0, 0, 0, 0))
    wrong = np.where(time >= bench.SINE_START,
                     0.25 * np.sin(2 * np.pi * 15 * 20e6 / 62 * (time - bench.SINE_START)), 0)
    write_data("side.txt", time, **{"in": 1.65 + wrong, "buf": 1.65 + wrong, "out": out})
    with pytest.raises(MeasureError, match="no sine of"):
        bench.buffer_terms_and_tau(tmp_path, LOW_RATE)


# MODES

def test_mode_follows_the_option_and_signoff():
    assert bench.mode_from(None, {}) == LOW_RATE
    assert bench.mode_from(1, {}) == HIGH_RATE
    assert bench.mode_from(None, {"SIGNOFF_RATE": "1.0"}) == HIGH_RATE
    assert bench.mode_from(1, {"SIGNOFF_RATE": "1"}) == HIGH_RATE
    assert HIGH_RATE.clock == 10e6 and HIGH_RATE.hold_pf == 2
    assert HIGH_RATE.freq == pytest.approx(7 / 30 * 10e6)


def test_record_of_a_mode_may_be_set_with_signoff_at():
    mode = bench.mode_from(None, {"SIGNOFF_CYCLES": "61.0"})
    assert mode == bench.Mode(0, 128, 61)
    assert mode.freq == pytest.approx(9.53125e6)
    assert bench.mode_from(1, {"SIGNOFF_SAMPLES": "32", "SIGNOFF_CYCLES": "15"}) == bench.Mode(1, 32, 15)


@pytest.mark.parametrize("rate, environment, message", [
    (0, {"SIGNOFF_RATE": "1"}, "runs with rate 0"),
    (None, {"SIGNOFF_RATE": "2"}, "rate must be 0 or 1"),
    (None, {"SIGNOFF_RATE": "0.5"}, "not a whole number"),
    (None, {"SIGNOFF_CYCLES": "many"}, "not a number"),
    (None, {"SIGNOFF_CYCLES": "32"}, "no coherent record"),
    (1, {"SIGNOFF_CYCLES": "16"}, "no coherent record"),
])
def test_mode_refuses_what_it_cannot_run(rate, environment, message):
    with pytest.raises(MeasureError, match=message):
        bench.mode_from(rate, environment)


@pytest.mark.parametrize("template", ["benches/sample.sp", "benches/model_side.sp"])
def test_sample_and_side_decks_take_the_mode(template):
    deck = bench.rewrite(template, bench.mode_lines(bench.Mode(1, 32, 15)))
    assert "\n.param rate=1\n" in deck
    assert "\n.param samples=32 cycles=15\n" in deck
    assert ".param rate=0" not in deck


def test_turnoff_deck_takes_the_mode_and_keeps_its_tolerance():
    deck = bench.rewrite("benches/turnoff.sp", bench.turnoff_lines(HIGH_RATE))
    assert "\n.param rate=1 period=" in deck
    assert "\noption reltol=1e-5\n" in deck


def test_model_switch_terms_come_from_the_held_transfer(write_turnoff, tmp_path):
    terms = {"offset": -65e-3, "gain_error": 2.6e-3, "quadratic": 9e-4, "cubic": 4.9e-3}
    scatter = (1e-3, 4e-6, -4e-6)

    def held(level, count, buf):
        x = buf - bench.COMMON_MODE
        return (buf + terms["offset"] + terms["gain_error"] * x + terms["quadratic"] * x**2
                + terms["cubic"] * x**3 + scatter[count])

    write_turnoff(held)
    result = bench.switch_terms(tmp_path, 3.3)
    for name, value in terms.items():
        assert result[name] == pytest.approx(value, rel=1e-3)
    assert (tmp_path / "turnoff_levels.txt").is_file()
