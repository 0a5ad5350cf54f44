import math

import numpy as np
import pytest

import spectrum
from conftest import nonuniform_grid
from datafile import MeasureError


def cubic_hd3_dbc(a1, a3, amplitude):
    third = a3 * amplitude**3 / 4
    fundamental = a1 * amplitude + 3 * a3 * amplitude**3 / 4
    return 20 * math.log10(third / fundamental)


def test_cubic_term_on_nonuniform_grid():
    freq, a1, a3, amplitude = 4.9e6, 0.98, 0.02, 0.25
    time = nonuniform_grid(6 / freq, 0.05e-9, 0.2e-9)
    x = amplitude * np.cos(2 * np.pi * freq * time + 0.7)
    result = spectrum.waveform_spectrum(time, 1.65 + a1 * x + a3 * x**3, 1 / freq, 4, freq)

    expected = cubic_hd3_dbc(a1, a3, amplitude)
    assert expected == pytest.approx(20 * math.log10(a3 * amplitude**2 / (4 * a1)), abs=0.01)
    assert result.harmonic_dbc(3) == pytest.approx(expected, abs=0.01)
    assert result.amplitude(1) == pytest.approx(a1 * amplitude + 3 * a3 * amplitude**3 / 4, rel=1e-4)


def test_exact_sfdr_and_folded_harmonic():
    count, cycles = 128, 31
    index = np.arange(count)
    spur_bin, third_bin = 45, 128 - 93
    samples = (0.5 * np.cos(2 * np.pi * cycles * index / count)
               + 0.5e-3 * np.cos(2 * np.pi * third_bin * index / count + 1.0)
               + 0.5 * 10**(-70 / 20) * np.sin(2 * np.pi * spur_bin * index / count)
               + 0.2)
    result = spectrum.Spectrum(samples, cycles)

    assert result.harmonic_bin(3) == third_bin
    assert result.amplitudes[0] == pytest.approx(0.2, abs=1e-12)
    assert result.harmonic_dbc(3) == pytest.approx(-60.0, abs=1e-9)
    assert result.sfdr_db() == pytest.approx(60.0, abs=1e-9)

    samples -= 0.5e-3 * np.cos(2 * np.pi * third_bin * index / count + 1.0)
    assert spectrum.Spectrum(samples, cycles).sfdr_db() == pytest.approx(70.0, abs=1e-9)


def test_phase_of_fundamental():
    index = np.arange(64)
    result = spectrum.Spectrum(np.cos(2 * np.pi * 5 * index / 64 - 0.4), 5)
    assert result.phase() == pytest.approx(-0.4, abs=1e-12)


def test_tone_phasors():
    time = nonuniform_grid(2e-6, 0.05e-9, 0.2e-9)
    values = 2e-3 * np.cos(2 * np.pi * 3e6 * time + 0.5) + 1e-3 * np.sin(2 * np.pi * 20e6 * time)
    phasors = spectrum.tone_phasors(time, values, 0.5e-6, 1.5e-6, [3e6, 20e6])

    reference = np.exp(-2j * np.pi * np.array([3e6, 20e6]) * 0.5e-6)
    expected = np.array([2e-3 * np.exp(0.5j), 1e-3 * np.exp(-0.5j * np.pi)]) * reference
    assert np.allclose(phasors, expected, rtol=1e-3, atol=1e-7)


def test_window_checks():
    time = nonuniform_grid(1e-6, 0.1e-9, 0.2e-9)
    values = np.sin(2 * np.pi * 4.9e6 * time)
    with pytest.raises(MeasureError, match="not covered"):
        spectrum.waveform_spectrum(time, values, 0.5e-6, 4, 4.9e6)
    with pytest.raises(MeasureError, match="too few points"):
        spectrum.waveform_spectrum(time[::20], values[::20], 0.1e-6, 4, 4.9e6)
    with pytest.raises(MeasureError, match="not a whole number"):
        spectrum.tone_phasors(time, values, 0.1e-6, 0.6e-6, [4.9e6, 10e6])
