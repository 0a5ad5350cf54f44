import importlib.util
import json
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / ".ci" / "cpu_watch.py"
spec = importlib.util.spec_from_file_location("cpu_watch", SCRIPT)
cpu_watch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_watch)


def test_groups_by_bench_and_fault():
    assert cpu_watch.group("/ci/build/signoff/cattail/spec/track/tt/3", "ngspice -b run.sp") == "cattail track"
    assert cpu_watch.group("/ci/build/signoff/cattail/faults/x/spec/side/tt", "ngspice") == "cattail fault x"
    assert cpu_watch.group("/ci/build/signoff/input_stage/drc", "klayout") == "input_stage drc"
    assert cpu_watch.group("/ci", "magic -dnull") == "build"
    assert cpu_watch.group("/ci", "python3 -m pytest -q tests") == "pytest"


def test_table_sums_minutes(tmp_path):
    record = tmp_path / "cpu.json"
    record.write_text(json.dumps({
        "1:5": [120.0, "/a/build/signoff/cattail/spec/sample/tt", "ngspice -b run.sp"],
        "2:6": [60.0, "/a/build/signoff/cattail/spec/sample/slow_hot", "ngspice -b run.sp"],
        "3:7": [30.0, "/a", "python3 -m pytest -q tests"],
    }))
    output = subprocess.run([sys.executable, str(SCRIPT), "table", str(record)],
                            capture_output=True, text=True, check=True).stdout
    rows = {line[:40].strip(): line[40:].split() for line in output.splitlines()[1:]}
    assert rows["cattail sample"] == ["2", "3.0"]
    assert rows["pytest"] == ["0", "0.5"]
    assert rows["sampled in all"] == ["2", "3.5"]


def test_watch_needs_root(tmp_path):
    process = subprocess.run([sys.executable, str(SCRIPT), "watch", str(tmp_path / "cpu.json")],
                             capture_output=True, text=True)
    assert process.returncode != 0
