from pathlib import Path

import numpy as np
import pytest

import polynomial
import turnoff
from datafile import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
TERMS = {"offset": -65e-3, "slope": 2.6e-3, "square": 9e-4, "cubic": 4.9e-3}


def held_transfer(buf):
    x = buf - turnoff.COMMON_MODE
    return buf + TERMS["offset"] + TERMS["slope"] * x + TERMS["square"] * x**2 + TERMS["cubic"] * x**3


def read_levels(path):
    names, *lines = path.read_text().splitlines()
    return [dict(zip(names.split(), map(float, line.split()))) for line in lines]


def test_switch_terms_recover_the_held_transfer(write_turnoff, tmp_path):
    write_turnoff(lambda level, count, buf: held_transfer(buf))
    rows, settle = turnoff.measure(tmp_path, 3.3)
    assert len(rows) == turnoff.LEVELS
    assert settle < 1e-7
    terms = turnoff.switch_terms(rows)
    for name, value in TERMS.items():
        assert terms[name] == pytest.approx(value, rel=1e-3)


def test_held_value_is_averaged_over_the_settled_periods(write_turnoff, tmp_path):
    # the first period after each step is off by 1 mV, the other two by +-5 uV
    scatter = (1e-3, 5e-6, -5e-6)
    write_turnoff(lambda level, count, buf: held_transfer(buf) + scatter[count])

    last, settle = turnoff.measure(tmp_path, 3.3)
    averaged, _ = turnoff.measure(tmp_path, 3.3, average=2)
    assert settle == pytest.approx(10e-6, abs=1e-7)
    assert turnoff.switch_terms(last)["offset"] == pytest.approx(TERMS["offset"] - 5e-6, abs=1e-7)
    assert turnoff.switch_terms(averaged)["offset"] == pytest.approx(TERMS["offset"], abs=1e-7)
    assert averaged[0]["opening_ns"] == last[0]["opening_ns"]


def test_the_period_after_the_step_is_never_averaged(write_turnoff, tmp_path):
    write_turnoff(lambda level, count, buf: held_transfer(buf))
    with pytest.raises(MeasureError, match="cannot average 3 of 3"):
        turnoff.measure(tmp_path, 3.3, average=3)


def test_fitted_terms_give_the_harmonics_of_a_sine_through_the_measured_curve():
    """The least-squares cubic over the levels holds the HD2 and HD3 that a sine of the full swing meets.

    The levels are those of the turn-off deck at tt in the 1 pF mode, averaged
    over the two settled periods, at reltol=1e-5 as the model bench runs it.
    """
    rows = read_levels(CASES / "turnoff_levels_tt.txt")
    terms = turnoff.switch_terms(rows)

    buf = np.array([row["buf_track"] for row in rows]) - turnoff.COMMON_MODE
    error = np.array([row["held"] for row in rows]) - turnoff.COMMON_MODE - buf
    curve = np.polyfit(buf, error, 5)
    phase = 2 * np.pi * np.arange(256) / 256
    sine = turnoff.AMPLITUDE * np.sin(phase)
    through = polynomial.polynomial_terms(sine, sine + np.polyval(curve, sine), 1, 0)
    assert abs(through["cubic"]) == pytest.approx(abs(terms["cubic"]), rel=0.01)
    assert abs(through["quadratic"]) == pytest.approx(abs(terms["square"]), rel=0.01)
    assert turnoff.harmonics_dbc(terms)[1] == pytest.approx(-82.25, abs=0.01)
