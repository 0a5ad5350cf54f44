import numpy as np
import pytest

import polynomial

AMPLITUDE = 0.25
COMMON_MODE = 1.65


def record(cubic, quadrature, cycles=31, samples=128):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    source = AMPLITUDE * np.sin(phase)
    output = source - 2e-3 * source**2 + cubic * source**3 + quadrature * np.cos(3 * phase)
    return COMMON_MODE + source, COMMON_MODE + output


@pytest.mark.parametrize("cubic", [4.9e-3, -4.9e-3])
def test_harmonic_in_quadrature_is_left_out(cubic):
    source, output = record(cubic, 5e-5)
    terms = polynomial.polynomial_terms(source, output, 31, COMMON_MODE)
    assert terms["cubic"] == pytest.approx(cubic, rel=1e-9)
    assert terms["quadratic"] == pytest.approx(-2e-3, rel=1e-9)


def test_harmonic_wholly_in_quadrature_gives_no_term():
    source, output = record(0, 5e-5)
    assert polynomial.polynomial_terms(source, output, 31, COMMON_MODE)["cubic"] == pytest.approx(0, abs=1e-12)
