import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datafile
import polynomial
import spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
AMPLITUDE = 0.25
COMMON_MODE = 1.65
TRACK = 25e-9


@pytest.fixture(scope="session")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "cattail_tb"
    build = subprocess.run(
        ["verilator", "--cc", "--exe", "--build", "-j", "2", "--Mdir", str(folder / "obj"), "-o", str(binary),
         str(ROOT / "model" / "cattail.sv"), str(ROOT / "model" / "cattail_tb.cpp")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return binary


@pytest.fixture
def run_model(model, tmp_path):
    def run(*options, **parameters):
        text = (CASES / "model_ideal.params").read_text()
        for name, value in parameters.items():
            text, count = re.subn(rf"^{name} = .*$", f"{name} = {value!r}", text, flags=re.M)
            assert count == 1, name
        params = tmp_path / "case.params"
        params.write_text(text)
        held = tmp_path / "held.txt"
        process = subprocess.run([str(model), "--params", str(params), "--out", str(held), *map(str, options)],
                                 capture_output=True, text=True, timeout=120)
        assert process.returncode == 0, process.stderr
        return datafile.read_columns(held, ["time", "outp", "outn"])
    return run


def dbc(harmonic, fundamental):
    return 20 * math.log10(harmonic / fundamental)


# KNOWN ANSWERS

@pytest.mark.parametrize("block", ["buffer", "switch"])
def test_cubic_gives_its_hd3(run_model, block):
    cubic = 0.02
    held = run_model(**{f"{block}_cubic": cubic})
    result = spectrum.Spectrum(held["outp"] - held["outn"], 31)

    expected = dbc(cubic * AMPLITUDE**3 / 4, AMPLITUDE + 3 * cubic * AMPLITUDE**3 / 4)
    assert result.harmonic_dbc(3) == pytest.approx(expected, abs=0.1)
    assert result.sfdr_db() == pytest.approx(-expected, abs=0.1)


def test_time_constant_gives_its_settling_error(run_model):
    tau, step = 10e-9, 0.2
    held = run_model("--amplitude", 0, "--step", step, tau=tau)

    difference = held["outp"] - held["outn"]
    tracked = TRACK * np.arange(1, 6)
    assert difference[:5] == pytest.approx(step * (1 - np.exp(-tracked / tau)), rel=1e-9, abs=1e-12)


def test_without_time_constant_the_step_is_held_at_once(run_model):
    held = run_model("--amplitude", 0, "--step", 0.2)
    assert held["outp"] - held["outn"] == pytest.approx(np.full(128, 0.2), abs=1e-12)


def test_gain_errors_multiply(run_model):
    held = run_model(buffer_gain_error=-0.01, switch_gain_error=0.003)
    result = spectrum.Spectrum(held["outp"] - held["outn"], 31)
    assert result.amplitude(1) == pytest.approx(2 * AMPLITUDE * 0.99 * 1.003, rel=1e-9)


def test_offsets_pass_the_switch_gain_and_cancel_in_the_difference(run_model):
    held = run_model(buffer_offset=2e-3, switch_offset=-5e-3, switch_gain_error=0.01)
    for side in ("outp", "outn"):
        assert np.mean(held[side]) - COMMON_MODE == pytest.approx(1.01 * 2e-3 - 5e-3, abs=1e-12)
    assert np.mean(held["outp"] - held["outn"]) == pytest.approx(0, abs=1e-12)


def test_quadratic_shows_on_each_side_and_cancels_in_the_difference(run_model):
    quadratic = 0.04
    held = run_model(switch_quadratic=quadratic)
    for side in ("outp", "outn"):
        result = spectrum.Spectrum(held[side], 31)
        assert result.harmonic_dbc(2) == pytest.approx(dbc(quadratic * AMPLITUDE / 2, 1), abs=0.01)
    difference = spectrum.Spectrum(held["outp"] - held["outn"], 31)
    assert difference.amplitude(2) < 1e-12


def test_block_terms_come_back_from_the_held_record(run_model):
    held = run_model(switch_offset=-0.06, switch_gain_error=-5e-4, switch_quadratic=2e-3, switch_cubic=1.5e-3)
    index = np.arange(128)
    source = COMMON_MODE + AMPLITUDE * np.sin(2 * np.pi * 31 * index / 128)
    terms = polynomial.polynomial_terms(source, held["outp"], 31, COMMON_MODE)
    assert terms["offset"] == pytest.approx(-0.06, abs=1e-9)
    assert terms["gain_error"] == pytest.approx(-5e-4, abs=1e-9)
    assert terms["quadratic"] == pytest.approx(2e-3, rel=1e-6)
    assert terms["cubic"] == pytest.approx(1.5e-3, rel=1e-6)


def test_noise_gives_its_snr_and_repeats(run_model, tmp_path):
    rms = 100e-6
    options = ("--samples", 8192, "--cycles", 1983, "--noise-rms", rms)
    held = run_model(*options)
    difference = held["outp"] - held["outn"]
    result = spectrum.Spectrum(difference, 1983)

    expected = 10 * math.log10((2 * AMPLITUDE)**2 / 2 / (2 * rms**2))
    assert result.snr_db() == pytest.approx(expected, abs=0.3)
    assert np.std(held["outp"] - (COMMON_MODE + difference / 2)) == pytest.approx(rms / math.sqrt(2), rel=0.05)
    assert np.array_equal(run_model(*options)["outp"], held["outp"])


def test_spectrum_command_prints_the_sfdr(run_model, tmp_path):
    run_model(switch_cubic=0.02)
    process = subprocess.run([sys.executable, str(ROOT / "measure" / "spectrum.py"), str(tmp_path / "held.txt"),
                              "--cycles", "31"], capture_output=True, text=True)
    assert process.returncode == 0, process.stderr
    expected = -dbc(0.02 * AMPLITUDE**3 / 4, AMPLITUDE + 3 * 0.02 * AMPLITUDE**3 / 4)
    assert float(process.stdout.split("sfdr_db = ")[1].split()[0]) == pytest.approx(expected, abs=0.1)


# PARAMETER FILE

@pytest.mark.parametrize("case, message", [
    ("model_missing.params", "cannot read parameter file"),
    ("model_garbled.params", "line 10: value of 'tau' is not a finite number: '0.4 ns'"),
    ("model_incomplete.params", "lacks switch_offset, switch_gain_error, switch_quadratic, switch_cubic"),
])
def test_bad_parameter_file_fails_with_its_message(model, tmp_path, case, message):
    process = subprocess.run([str(model), "--params", str(CASES / case), "--out", str(tmp_path / "held.txt")],
                             capture_output=True, text=True)
    assert process.returncode != 0
    assert message in process.stderr
    assert not (tmp_path / "held.txt").exists()


def test_unknown_parameter_fails(model, tmp_path):
    params = tmp_path / "extra.params"
    params.write_text((CASES / "model_ideal.params").read_text() + "aperture = 1e-12\n")
    process = subprocess.run([str(model), "--params", str(params), "--out", str(tmp_path / "held.txt")],
                             capture_output=True, text=True)
    assert process.returncode != 0
    assert "unknown parameter 'aperture'" in process.stderr
