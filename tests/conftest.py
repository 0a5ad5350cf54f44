import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MEASURE = Path(__file__).resolve().parent.parent / "measure"
sys.path.insert(0, str(MEASURE))


class Result:
    def __init__(self, process):
        self.returncode = process.returncode
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            name, value = line.split(" = ")
            self.figures[name] = float(value)


@pytest.fixture
def write_data(tmp_path):
    """Writes a file the way ngspice wrdata does with wr_vecnames and wr_singlescale."""
    def write(name, time, **columns):
        names = ["time", *columns]
        table = np.column_stack([time, *columns.values()])
        header = " " + "".join(f"{column:<16}" for column in names)
        np.savetxt(tmp_path / name, table, fmt=" %.8e", delimiter=" ", header=header,
                   comments="")
        return tmp_path / name
    return write


@pytest.fixture
def run_measure(tmp_path):
    def run(script, *arguments, directory=tmp_path):
        command = [sys.executable, str(MEASURE / script), *map(str, arguments)]
        if directory is not None:
            command += ["--dir", str(directory)]
        process = subprocess.run(command, capture_output=True, text=True, timeout=60)
        return Result(process)
    return run


def nonuniform_grid(stop, smallest, largest, seed=1):
    """Time grid from 0 to stop with steps drawn between smallest and largest."""
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(stop / smallest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def garble(path, line_number, text="1.0e-09 0.5 garbage"):
    lines = path.read_text().splitlines()
    lines[line_number] = text
    path.write_text("\n".join(lines) + "\n")
