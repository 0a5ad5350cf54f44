import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import rail_table  # noqa: E402
import sample_record  # noqa: E402

SUPPLY = {"tt": 3.3, "slow_hot": 3.0, "slow_cold": 3.0, "fast_cold": 3.6}


def write_run(folder, peaks, extracted=True):
    folder.mkdir(parents=True)
    lines = ["Circuit: * run", "rail_stress_ratio = 1.1e+00"]
    lines += [f"peak_{name}_v = {value:.10e}" for name, value in peaks.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    mark = sample_record.EXTRACTED_MARK if extracted else "* input_stage"
    (folder / "cells.spice").write_text(f"* The cells of the bench\n{mark}\n")


def device_peaks(corner, mode=0.0):
    supply = SUPPLY[corner]
    peaks = {name: supply - 0.5 for name in rail_table.RATED}
    peaks |= {name: supply for name in rail_table.POWER_DOWN}
    # mi6p and mcancel1p over 3.3 V at fast_cold only, mclamp never
    peaks |= {"mi6p": supply + 0.3 + mode, "mcancel1p": supply + 0.2, "mclamp": 2.9}
    return peaks


def write_spec(spec):
    for corner in SUPPLY:
        write_run(spec / "sample" / corner, device_peaks(corner))
        write_run(spec / "sample" / f"{corner}_rate_1", device_peaks(corner, mode=0.01))
        write_run(spec / "sleep" / corner, device_peaks(corner))


def test_tables_written(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    write_spec(spec)
    review = tmp_path / "review.rst"
    review.write_text("\n".join(["before", rail_table.SAMPLE_BEGIN, "stale", rail_table.SAMPLE_END, "middle",
                                 rail_table.SLEEP_BEGIN, "stale", rail_table.SLEEP_END, "after", ""]))
    monkeypatch.setattr(sys, "argv", ["rail_table.py", "--run", str(spec), "--source", "a test run",
                                      "--doc", str(review)])
    rail_table.main()

    text = review.read_text()
    assert "stale" not in text and text.startswith("before") and text.rstrip().endswith("after")
    sample = text[text.index(rail_table.SAMPLE_BEGIN):text.index(rail_table.SAMPLE_END)]
    # the larger of the two modes
    assert "Mi6p        3.61   3.31      3.31       3.91" in sample
    assert "Mcancel1p   3.50   3.20      3.20       3.80" in sample
    assert "Mclamp" not in sample and "Ms " not in sample and "Mi11p" not in sample
    assert "extracted input stage" in sample and "a test run" in sample
    sleep = text[text.index(rail_table.SLEEP_BEGIN):text.index(rail_table.SLEEP_END)]
    assert sleep.count("\n") > len(rail_table.POWER_DOWN)
    assert "Mo1n        3.30   3.00      3.00       3.60" in sleep


def test_corner_missing_fails(tmp_path):
    write_spec(tmp_path)
    (tmp_path / "sample" / "slow_cold_rate_1" / "run.log").unlink()
    with pytest.raises(SystemExit):
        rail_table.sample_block(tmp_path, "a test run")


@pytest.mark.parametrize("line", ["peak_mi6p_v = 3.9x", "peak_mi6p_v = nan", "peak_mi6p_v = -1.0"])
def test_garbled_peak_fails(tmp_path, line):
    write_spec(tmp_path)
    log = tmp_path / "sample" / "tt" / "run.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(SystemExit):
        rail_table.sample_block(tmp_path, "a test run")


def test_device_missing_fails(tmp_path):
    write_spec(tmp_path)
    log = tmp_path / "sleep" / "fast_cold" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "peak_mo1n_v" not in line))
    with pytest.raises(SystemExit):
        rail_table.sleep_block(tmp_path, "a test run")


def test_views_differ_fails(tmp_path):
    write_spec(tmp_path)
    cells = tmp_path / "sample" / "fast_cold_rate_1" / "cells.spice"
    cells.write_text("* The cells of the bench\n* input_stage\n")
    with pytest.raises(SystemExit):
        rail_table.sample_block(tmp_path, "a test run")
