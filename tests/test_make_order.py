import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD_STEPS = {
    "virtual environment": "-m venv --system-site-packages build/venv",
    "netlists": "xschem -n",
    "layout": "layout/input_stage.tcl",
    "extraction": "layout/extract.tcl",
}


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("fresh") / "cattail"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return tree


def dry_run(tree, target):
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    process = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True,
                             timeout=60, env=environment)
    assert process.returncode == 0, process.stderr
    return process.stdout.splitlines()


def first_line(lines, text):
    found = [number for number, line in enumerate(lines) if text in line]
    return found[0] if found else None


@pytest.mark.parametrize("target, simulation", [("main", "signoff sim"), ("test", "-m pytest")])
def test_build_before_first_simulation(fresh_tree, target, simulation):
    lines = dry_run(fresh_tree, target)
    start = first_line(lines, simulation)
    assert start is not None, f"make -n {target} lists no '{simulation}'"
    for step, text in BUILD_STEPS.items():
        place = first_line(lines, text)
        assert place is not None, f"make -n {target} does not build the {step}"
        assert place < start, f"make -n {target} builds the {step} after '{simulation}'"
