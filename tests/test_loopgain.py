import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import loopgain
from conftest import garble, nonuniform_grid

DECK = Path(__file__).parent / "cases" / "two_pole_loop.sp"
AC_DECK = Path(__file__).parent / "cases" / "two_pole_loop_ac.sp"
TONES = np.array([1, 2, 5, 10, 14, 17, 19, 21, 23, 26, 32, 45, 70]) * 1e6
HOLD, TRACK = (0.5e-6, 1.5e-6), (1.5e-6, 2.5e-6)


class TwoStage:
    """gm1 into R1||C1, then gm2 into Ro||Co, broken at a gate of capacitance ci."""

    def __init__(self, gm1, r1, c1, gm2, ro, co, ci):
        self.gm1, self.r1, self.c1, self.gm2, self.ro, self.co, self.ci = (
            gm1, r1, c1, gm2, ro, co, ci)

    def parts(self, freq):
        s = 2j * np.pi * np.asarray(freq)
        transconductance = self.gm1 * self.r1 / (1 + s * self.r1 * self.c1) * self.gm2
        output = self.ro / (1 + s * self.ro * self.co)
        gate = 1 / (s * self.ci)
        return transconductance, output, gate

    def loop(self, freq):
        transconductance, output, gate = self.parts(freq)
        return transconductance * output * gate / (output + gate)

    def margin(self):
        low, high = math.log(1e5), math.log(1e10)
        for _ in range(100):
            middle = (low + high) / 2
            if abs(self.loop(math.exp(middle))) > 1:
                low = middle
            else:
                high = middle
        unity = math.exp(low)
        return unity, 180 + math.degrees(np.angle(self.loop(unity)))


def single_injection_margin(gain):
    return loopgain.crossover(TONES, gain)[1]


def test_combination_convention():
    rng = np.random.default_rng(3)
    transconductance, output, gate = (rng.normal(size=20) + 1j * rng.normal(size=20)
                                      for _ in range(3))
    voltage_gain = transconductance * output + output / gate
    current_gain = transconductance * gate + gate / output
    expected = transconductance * output * gate / (output + gate)
    assert np.allclose(loopgain.combine(voltage_gain, current_gain), expected, rtol=1e-12)


def injected(model, frequency, vy, iyg):
    """Phasors of the voltage run (vy injected) and the current run (iyg injected) of one side."""
    transconductance, output, gate = model.parts(frequency)
    voltage = {"vx": -(transconductance * output + output / gate) * vy, "vy": vy,
               "ixy": vy / gate, "iyg": vy / gate}
    current = {"vx": iyg * gate, "vy": iyg * gate,
               "ixy": -(transconductance * gate + gate / output) * iyg, "iyg": iyg}
    return voltage, current


def injection_runs(stages):
    """Both runs of every side as waveforms built from the phasors at each tone."""
    time = nonuniform_grid(2.6e-6, 0.1e-9, 0.25e-9)
    voltage_run, current_run = {}, {}
    for side, model in stages.items():
        phase = np.exp(1j * np.arange(len(TONES)))
        voltage, current = injected(model, TONES, 1e-3 * phase, 1e-6 * phase)
        for run, phasors in ((voltage_run, voltage), (current_run, current)):
            for name, values in phasors.items():
                run[f"{name}_{side}"] = np.real(
                    values[None, :] * np.exp(2j * np.pi * TONES[None, :] * time[:, None])).sum(axis=1)
    return time, voltage_run, current_run


def injection_phasors(stages, frequency):
    """Both AC runs of every side at each frequency, 1 V and 1 A injected."""
    voltage_run, current_run = {}, {}
    for side, model in stages.items():
        ones = np.ones(len(frequency), complex)
        voltage, current = injected(model, frequency, ones, ones)
        for run, phasors in ((voltage_run, voltage), (current_run, current)):
            for name, values in phasors.items():
                run[f"{name}_{side}"] = values
    return voltage_run, current_run


@pytest.fixture
def write_phasors(tmp_path):
    """Writes an AC file the way ngspice wrdata does, each complex vector as two columns."""
    def write(name, frequency, **columns):
        header = " frequency       " + "".join(f"{column:<16}{column:<16}" for column in columns)
        parts = [frequency]
        for values in columns.values():
            parts += [np.real(values), np.imag(values)]
        np.savetxt(tmp_path / name, np.column_stack(parts), fmt=" %.10e", header=header, comments="")
        return tmp_path / name
    return write


def run_loopgain(run_measure, *extra):
    return run_measure("loopgain.py", "--tones", ",".join(f"{tone:g}" for tone in TONES),
                       "--hold", "%g,%g" % HOLD, "--track", "%g,%g" % TRACK, *extra)


@pytest.fixture
def loops():
    return {"low": TwoStage(1e-3, 1e3, 6e-12, 0.2e-3, 1e6, 1e-12, 0.4e-12),
            "high": TwoStage(1e-3, 1e3, 4e-12, 0.25e-3, 1e6, 1.2e-12, 0.48e-12)}


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worse_buffer(write_data, run_measure, loops, worse):
    better = "n" if worse == "p" else "p"
    stages = {worse: loops["low"], better: loops["high"]}
    time, voltage_run, current_run = injection_runs(stages)
    write_data("loop_v.txt", time, **voltage_run)
    write_data("loop_i.txt", time, **current_run)
    result = run_loopgain(run_measure)
    assert result.returncode == 0, result.stderr

    unity, margin = loops["low"].margin()
    for window in ("track", "hold"):
        assert result.figures[f"pm_{window}_deg"] == pytest.approx(margin, abs=0.1)
        assert result.figures[f"ugf_{window}_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
        assert result.figures[f"pm_{window}_{worse}_deg"] == pytest.approx(margin, abs=0.1)
        assert result.figures[f"pm_{window}_{better}_deg"] == pytest.approx(
            loops["high"].margin()[1], abs=0.1)
    transconductance, output, gate = loops["low"].parts(TONES)
    assert result.figures["pm_hold_v_deg"] == pytest.approx(
        single_injection_margin(transconductance * output + output / gate), abs=0.1)
    assert result.figures["gain_4m9_db"] == pytest.approx(
        20 * math.log10(abs(loops["low"].loop(5e6))), abs=0.01)


def test_loop_not_crossing(write_data, run_measure, loops):
    time, voltage_run, current_run = injection_runs({"p": loops["low"], "n": loops["high"]})
    write_data("loop_v.txt", time, **voltage_run)
    write_data("loop_i.txt", time, **current_run)
    result = run_measure("loopgain.py", "--tones", "1e6,2e6,5e6,10e6", "--hold", "%g,%g" % HOLD)
    assert result.returncode != 0
    assert "does not cross 1" in result.stderr
    assert result.figures == {}


def test_window_not_whole_cycles(write_data, run_measure, loops):
    time, voltage_run, current_run = injection_runs({"p": loops["low"], "n": loops["high"]})
    write_data("loop_v.txt", time, **voltage_run)
    write_data("loop_i.txt", time, **current_run)
    result = run_measure("loopgain.py", "--tones", "1e6,17e6,23e6,45e6", "--hold", "0.5e-6,1.25e-6")
    assert result.returncode != 0
    assert "not a whole number" in result.stderr


def test_missing_file(write_data, run_measure, loops):
    time, voltage_run, _ = injection_runs({"p": loops["low"], "n": loops["high"]})
    write_data("loop_v.txt", time, **voltage_run)
    result = run_loopgain(run_measure)
    assert result.returncode != 0
    assert "loop_i.txt not found" in result.stderr


def test_missing_column(write_data, run_measure, loops):
    time, voltage_run, current_run = injection_runs({"p": loops["low"], "n": loops["high"]})
    del current_run["iyg_n"]
    write_data("loop_v.txt", time, **voltage_run)
    write_data("loop_i.txt", time, **current_run)
    result = run_loopgain(run_measure)
    assert result.returncode != 0
    assert "column 'iyg_n' missing" in result.stderr


def test_garbled_line(write_data, run_measure, loops):
    time, voltage_run, current_run = injection_runs({"p": loops["low"], "n": loops["high"]})
    write_data("loop_v.txt", time, **voltage_run)
    garble(write_data("loop_i.txt", time, **current_run), 5000, " 5.0e-7 1 2 3 4 5 6 7 ,8")
    result = run_loopgain(run_measure)
    assert result.returncode != 0
    assert "loop_i.txt line 5001" in result.stderr


# HOLD FROM TWO AC RUNS

AC_GRID = np.arange(1, 71) * 1e6


@pytest.mark.parametrize("worse", ["p", "n"])
def test_hold_from_ac(write_data, write_phasors, run_measure, loops, worse):
    better = "n" if worse == "p" else "p"
    stages = {worse: loops["low"], better: loops["high"]}
    time, voltage_run, current_run = injection_runs(stages)
    write_data("loop_v.txt", time, **voltage_run)
    write_data("loop_i.txt", time, **current_run)
    voltage_ac, current_ac = injection_phasors(stages, AC_GRID)
    write_phasors("loop_ac_v.txt", AC_GRID, **voltage_ac)
    write_phasors("loop_ac_i.txt", AC_GRID, **current_ac)
    transient = run_loopgain(run_measure)
    result = run_measure("loopgain.py", "--tones", ",".join(f"{tone:g}" for tone in TONES),
                         "--track", "%g,%g" % TRACK, "--hold-ac")
    assert result.returncode == 0, result.stderr

    assert set(result.figures) == set(transient.figures)
    for name, value in transient.figures.items():
        assert result.figures[name] == pytest.approx(value, abs=0.01), name
    unity, margin = loops["low"].margin()
    assert result.figures["pm_hold_deg"] == pytest.approx(margin, abs=0.1)
    assert result.figures["ugf_hold_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert result.figures[f"pm_hold_{better}_deg"] == pytest.approx(loops["high"].margin()[1], abs=0.1)


def test_hold_ac_alone(write_phasors, run_measure, loops):
    voltage_ac, current_ac = injection_phasors({"p": loops["low"], "n": loops["high"]}, AC_GRID)
    write_phasors("loop_ac_v.txt", AC_GRID, **voltage_ac)
    write_phasors("loop_ac_i.txt", AC_GRID, **current_ac)
    result = run_measure("loopgain.py", "--tones", ",".join(f"{tone:g}" for tone in TONES), "--hold-ac")
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_hold_deg"] == pytest.approx(loops["low"].margin()[1], abs=0.1)
    assert "pm_track_deg" not in result.figures
    assert "gain_4m9_db" not in result.figures


def test_ac_tone_missing(write_phasors, run_measure, loops):
    grid = AC_GRID[AC_GRID != 23e6]
    voltage_ac, current_ac = injection_phasors({"p": loops["low"], "n": loops["high"]}, grid)
    write_phasors("loop_ac_v.txt", grid, **voltage_ac)
    write_phasors("loop_ac_i.txt", grid, **current_ac)
    result = run_measure("loopgain.py", "--tones", ",".join(f"{tone:g}" for tone in TONES), "--hold-ac")
    assert result.returncode != 0
    assert "no point at 2.3e+07 Hz" in result.stderr


def test_hold_twice(run_measure):
    result = run_measure("loopgain.py", "--tones", "1e6,2e6", "--hold", "%g,%g" % HOLD, "--hold-ac")
    assert result.returncode != 0
    assert "not both" in result.stderr


def test_ac_column_not_complex(tmp_path, run_measure):
    (tmp_path / "loop_ac_v.txt").write_text(" frequency vx_p vy_p\n 1e6 1 2\n")
    (tmp_path / "loop_ac_i.txt").write_text(" frequency vx_p vy_p\n 1e6 1 2\n")
    result = run_measure("loopgain.py", "--tones", "1e6,2e6", "--hold-ac", "--sides", "p")
    assert result.returncode != 0
    assert "not a complex column" in result.stderr


# DESIGN-REVIEW CASE

def deck_loops(deck=DECK):
    text = deck.read_text()
    values = dict(re.findall(r"(\w+)=([-+0-9.e]+)", " ".join(
        line for line in text.splitlines() if line.startswith(".param"))))
    names = ("gm1", "r1", "c1", "gm2", "ro", "co", "ci")
    tones = [float(tone) for tone in re.findall(r"sin\(twopi\*([0-9.e]+)\*t\)", text)]
    return {side: TwoStage(*(float(values[f"{name}_{side}"]) for name in names))
            for side in ("p", "n")}, tones


def test_two_pole_loop_deck(tmp_path, run_measure):
    stages, tones = deck_loops()
    assert np.allclose(tones, TONES)
    assert stages["p"].ci / stages["p"].co == pytest.approx(0.4)
    unity, margin = stages["p"].margin()
    assert margin == pytest.approx(55, abs=1)
    assert stages["n"].margin()[1] > margin

    subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, check=True,
                   timeout=60)
    result = run_loopgain(run_measure)
    assert result.returncode == 0, result.stderr

    for window in ("track", "hold"):
        assert result.figures[f"pm_{window}_deg"] == pytest.approx(margin, abs=1)
        assert result.figures[f"pm_{window}_p_deg"] == pytest.approx(margin, abs=1)
        assert result.figures[f"pm_{window}_n_deg"] == pytest.approx(stages["n"].margin()[1], abs=1)
        assert result.figures[f"ugf_{window}_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
        assert result.figures[f"pm_{window}_v_deg"] - margin > 10


def test_two_pole_loop_ac_deck(tmp_path, run_measure):
    stages, _ = deck_loops(AC_DECK)
    assert all(vars(stages[side]) == vars(deck_loops()[0][side]) for side in "pn")
    unity, margin = stages["p"].margin()

    subprocess.run(["ngspice", "-b", str(AC_DECK)], cwd=tmp_path, capture_output=True, check=True,
                   timeout=60)
    result = run_measure("loopgain.py", "--tones", ",".join(f"{tone:g}" for tone in TONES), "--hold-ac")
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_hold_deg"] == pytest.approx(margin, abs=1)
    assert result.figures["pm_hold_p_deg"] == pytest.approx(margin, abs=1)
    assert result.figures["pm_hold_n_deg"] == pytest.approx(stages["n"].margin()[1], abs=1)
    assert result.figures["ugf_hold_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert result.figures["pm_hold_v_deg"] - margin > 10
