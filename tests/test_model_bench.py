import importlib.util
import math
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


def side_record(time, tau, buffer_terms):
    """Hold node settling with one time constant, then a buffer polynomial of the sine."""
    before, step = 1.65, bench.STEP_V
    rise = np.clip((time - bench.STEP_MIDDLE) / tau, 0, None)
    out = before + np.where(time < bench.STEP_END, step * (1 - np.exp(-rise)) * (time >= bench.STEP_MIDDLE), 0)
    source = np.where(time >= bench.SINE_START,
                      0.25 * np.sin(2 * np.pi * bench.FREQ * (time - bench.SINE_START)), 0)
    offset, gain_error, quadratic, cubic = buffer_terms
    buffer = 1.65 + offset + (1 + gain_error) * source + quadratic * source**2 + cubic * source**3
    return 1.65 + source, buffer, out


def test_side_run_gives_buffer_terms_and_time_constant(write_data, tmp_path):
    time = np.arange(0, 1.76e-6, 0.02e-9)
    tau, terms = 0.4e-9, (-3e-4, -5e-4, -8e-4, 2e-3)
    source, buffer, out = side_record(time, tau, terms)
    write_data("side.txt", time, **{"in": source, "buf": buffer, "out": out})

    result = bench.buffer_terms_and_tau(tmp_path)
    assert result["tau"] == pytest.approx(tau, rel=2e-3)
    for name, value in zip(("offset", "gain_error", "quadratic", "cubic"), terms):
        assert result[name] == pytest.approx(value, rel=1e-3, abs=1e-9)


def test_unsettled_step_fails(write_data, tmp_path):
    time = np.arange(0, 1.76e-6, 0.02e-9)
    source, buffer, out = side_record(time, 20e-9, (0, 0, 0, 0))
    write_data("side.txt", time, **{"in": source, "buf": buffer, "out": out})
    with pytest.raises(MeasureError, match="did not settle"):
        bench.buffer_terms_and_tau(tmp_path)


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


def test_output_network_from_its_impedance(tmp_path):
    resistance, inductance, capacitance = 320.0, 100e-9, 0.3e-12
    freq = np.logspace(5, 10, 101)
    omega = 2 * math.pi * freq
    impedance = 1 / (1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance)
    np.savetxt(tmp_path / "output.txt", np.column_stack([freq, impedance.real, impedance.imag]),
               header="frequency impedance_real impedance_imag", comments="")

    network = bench.output_impedance(tmp_path)
    assert network["resistance"] == pytest.approx(resistance, rel=1e-6)
    assert network["inductance"] == pytest.approx(inductance, rel=0.01)
    assert network["capacitance"] == pytest.approx(capacitance, rel=0.01)
    assert network["node_capacitance"] == pytest.approx(capacitance, rel=0.01)


def test_drive_lines_replace_both_sources():
    network = {"resistance": 323.2, "inductance": 108e-9, "capacitance": 0.31e-12, "node_capacitance": 0.335e-12}
    rlc = dict(bench.drive_lines("rlc", network))
    assert rlc["rinp sinp inp 100"] == "rinp sinp minp 323.2\nlinp minp inp 1.08e-07\ncinp inp 0 3.1e-13"
    rc = dict(bench.drive_lines("rc", network))
    assert rc["rinn sinn inn 100"] == "rinn sinn inn 323.2\ncinn inn 0 3.35e-13"


def test_side_sine_off_the_record_frequency_fails(write_data, tmp_path):
    """A side deck whose sine is not at the sample record's frequency gives wrong buffer terms."""
    time = np.arange(0, 1.76e-6, 0.02e-9)
    source, buffer, out = side_record(time, 0.4e-9, (0, 0, 0, 0))
    wrong = np.where(time >= bench.SINE_START,
                     0.25 * np.sin(2 * np.pi * 15 * 20e6 / 62 * (time - bench.SINE_START)), 0)
    write_data("side.txt", time, **{"in": 1.65 + wrong, "buf": 1.65 + wrong, "out": out})
    with pytest.raises(MeasureError, match="no sine of"):
        bench.buffer_terms_and_tau(tmp_path)
