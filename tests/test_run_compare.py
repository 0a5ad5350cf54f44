import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "doc" / "run_compare.py"


def compare(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def table_rows(text):
    lines = [line.strip() for line in text.splitlines() if line.startswith('   "')]
    return {tuple(cells[:2]): cells[2:] for cells in csv.reader(lines, skipinitialspace=True)}


def test_figures_side_by_side():
    result = compare(CASES / "values_before.csv", CASES / "values_after.csv", "--source", "two runs")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(".. Written by doc/run_compare.py, not by hand, from two runs.")
    rows = table_rows(result.stdout)
    assert rows[("``sfdr``", "tt")] == ["82.445", "82.445", "+0 (+0.00%)"]
    assert rows[("``sfdr``", "slow_hot")][2].startswith("-0.872")
    assert rows[("``offset``", "3-sigma ends (lowest, highest)")][:2] == ["-6.1933, 7.4116", "-6.1931, 7.4113"]
    assert rows[("``hd3_mismatch``", "samples (lowest, highest)")][:2] == ["-121.5, -107.8", "-121.3, -107.9"]
    assert rows[("``sleep_current_ramp``", "tt pd_start=1 stop=1.5e-06")][0] == "not run"


def test_missing_run_fails(tmp_path):
    result = compare(tmp_path / "values.csv", CASES / "values_after.csv")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_unreadable_figure_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nsfdr,tt,n/a,dB,schematic\n")
    result = compare(bad, CASES / "values_after.csv")
    assert result.returncode != 0
    assert "unreadable line" in result.stderr
