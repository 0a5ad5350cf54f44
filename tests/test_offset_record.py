import math

import numpy as np
import pytest

import offset_record

SAMPLES = 40


def write_runs(folder, offsets, corner="tt"):
    for sample, value in enumerate(offsets, start=1):
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir()
        (run / "run.log").write_text(f"Circuit: offset\n\noffset_mv = {value:.9e}\n")


@pytest.fixture
def offsets():
    return np.random.default_rng(3).normal(0.5, 3.0, SAMPLES)


def test_chi2_quantiles():
    # tabulated 5% points of the chi-square distribution
    assert offset_record.chi2_quantile(0.05, 29) == pytest.approx(17.708, rel=1e-3)
    assert offset_record.chi2_quantile(0.05, 199) == pytest.approx(167.361, rel=1e-3)


def test_figures(tmp_path, run_measure, offsets):
    write_runs(tmp_path, offsets)
    result = run_measure("offset_record.py", "--samples", SAMPLES)

    assert result.returncode == 0, result.stderr
    sigma = np.std(offsets, ddof=1)
    assert result.figures["offset_mean_mv"] == pytest.approx(np.mean(offsets), abs=1e-6)
    assert result.figures["offset_sigma_mv"] == pytest.approx(sigma, rel=1e-6)
    assert result.figures["offset_3sigma_mv"] == pytest.approx(3 * sigma, rel=1e-6)
    bound = 3 * sigma * math.sqrt((SAMPLES - 1) / offset_record.chi2_quantile(0.05, SAMPLES - 1))
    assert result.figures["offset_3sigma_upper_mv"] == pytest.approx(bound, rel=1e-6)
    assert result.figures["offset_3sigma_upper_mv"] > result.figures["offset_3sigma_mv"]


def test_missing_sample(tmp_path, run_measure, offsets):
    write_runs(tmp_path, offsets)
    (tmp_path / "tt_sample_7" / "run.log").unlink()
    result = run_measure("offset_record.py", "--samples", SAMPLES)
    assert result.returncode != 0
    assert "tt_sample_7" in result.stderr
    assert result.figures == {}


def test_unprinted_offset(tmp_path, run_measure, offsets):
    write_runs(tmp_path, offsets)
    (tmp_path / "tt_sample_3" / "run.log").write_text("Error: timestep too small\n")
    result = run_measure("offset_record.py", "--samples", SAMPLES)
    assert result.returncode != 0
    assert "no offset_mv" in result.stderr


def test_more_samples_than_asked(tmp_path, run_measure, offsets):
    write_runs(tmp_path, offsets)
    result = run_measure("offset_record.py", "--samples", SAMPLES - 1)
    assert result.returncode != 0
    assert "more than" in result.stderr


def test_rewrites_record(tmp_path, run_measure, offsets):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_runs(runs, offsets)
    doc = tmp_path / "design.rst"
    doc.write_text(f"Offset\n------\n\n{offset_record.BEGIN}\nold figures\n{offset_record.END}\n\nNext\n")
    result = run_measure("offset_record.py", "--samples", SAMPLES, "--doc", doc,
                         "--command", "signoff sim signoff/cattail.toml offset --corner tt --samples 40",
                         directory=runs)

    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    assert "old figures" not in text
    assert "``signoff sim signoff/cattail.toml offset --corner tt --samples 40``" in text
    assert f"{result.figures['offset_sigma_mv']:.2f} mV" in text
    assert text.endswith(f"{offset_record.END}\n\nNext\n")


def test_record_without_markers(tmp_path, run_measure, offsets):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_runs(runs, offsets)
    doc = tmp_path / "design.rst"
    doc.write_text("Offset\n------\n\nNo record here.\n")
    result = run_measure("offset_record.py", "--samples", SAMPLES, "--doc", doc,
                         "--command", "make offset-record", directory=runs)
    assert result.returncode != 0
    assert doc.read_text() == "Offset\n------\n\nNo record here.\n"
