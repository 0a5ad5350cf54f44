import re
import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
sys.path.insert(0, str(LAYOUT))

import rule_layouts  # noqa: E402
import rules  # noqa: E402

SCRIPT = LAYOUT / "rules.py"
CASES = {case.name: case for case in rule_layouts.cases()}
DBU = 0.001  # um, as the cases are written


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                          timeout=120)


def rule_line(stdout, rule):
    lines = [line for line in stdout.splitlines() if line.split()[:1] == [rule]]
    assert len(lines) == 1, stdout
    return lines[0]


def figure(line):
    match = re.search(r"(largest|smallest) (\d+\.\d+) um", line)
    return float(match.group(2)) if match else None


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("rule_layouts")


@pytest.mark.parametrize("name", CASES)
def test_case(folder, name):
    case = CASES[name]
    path = rule_layouts.write(folder, case)
    result = run(path)

    assert result.returncode == (1 if case.broken else 0), result.stdout + result.stderr
    line = rule_line(result.stdout, case.rule)
    if case.figure is None:
        assert case.note in line
        assert figure(line) is None
    else:
        assert figure(line) == pytest.approx(case.figure, abs=DBU + 1e-9)
    assert line.endswith("BROKEN") == case.broken

    # a class without a line prints a note, never a zero
    assert not re.search(r"\b0\.0+ um", result.stdout)
    if case.broken:
        assert f"{name} {case.rule}" in result.stderr


def test_every_rule_has_cases():
    for rule in ["LU.b"] + [rule.name for rule in rules.SPACING_RULES]:
        verdicts = {case.broken for case in CASES.values() if case.rule == rule and case.figure is not None}
        assert verdicts == {False, True}, rule


def test_several_files(folder):
    met = rule_layouts.write(folder, CASES["m2_e_meets"])
    broken = rule_layouts.write(folder, CASES["lu_b_strip_breaks"])
    result = run(met, broken)
    assert result.returncode == 1
    assert "cell m2_e_meets" in result.stdout and "cell lu_b_strip_breaks" in result.stdout
    assert "lu_b_strip_breaks LU.b" in result.stderr
    assert "m2_e_meets" not in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stderr
    assert result.stdout == ""


def test_not_a_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("LU.b 20 um\n" * 20)
    result = run(path)
    assert result.returncode == 2
    assert "text.gds: not a GDS file" in result.stderr


def test_truncated_gds(folder, tmp_path):
    whole = rule_layouts.write(folder, CASES["m1_e_meets"]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2 + 1])
    result = run(path)
    assert result.returncode == 2
    assert "truncated.gds: not a readable GDS" in result.stderr
    assert "smallest" not in result.stdout
