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


@pytest.fixture
def write_turnoff(write_data):
    """Writes turnoff.txt as the turn-off deck would, with the held value given at each falling edge.

    held(level, count, buf) is the held value after the falling edge of period
    count at level, whose buffer output in track is buf. The input steps
    through the deck's levels, three periods each, 1.5 ns before a rising edge.
    """
    vdd, period, edge = 3.3, 50e-9, 0.3e-9

    def write(held, periods=3, levels=11, buffer_offset=-0.3e-3):
        stop = (levels * periods + 1) * period
        time = np.arange(0, stop, 0.05e-9)
        starts = (np.arange(1, levels) * periods + 0.5) * period - 1.5e-9
        level_of = np.searchsorted(starts, time)
        vin = 1.40 + 0.05 * level_of
        buf = vin + buffer_offset

        # clk high from period/2 to period, falling crossing 0.15 ns after each period
        phase = np.mod(time, period)
        clk = vdd * np.clip(np.minimum((phase - period / 2) / edge, 1), 0, 1)
        clk = np.where(phase < edge, vdd * (1 - phase / edge), clk)
        clk[time < period / 2] = 0

        # Ms opens 1 ns after each fall, the dummy load closes 2 ns after it
        index = np.floor(time / period).astype(int)
        since_fall = np.where(time >= period, phase, np.inf)
        holding = (since_fall < period / 2) & (index >= 1)
        boost = np.where(holding, np.clip(buf + vdd - (buf + vdd) * since_fall / 1e-9, 0, None), buf + vdd)
        holdn = np.where(holding, vdd * np.clip((since_fall - 1.5e-9) / 1e-9, 0, 1), 0)

        out = buf.copy()
        for fall in range(1, levels * periods + 1):
            level, count = divmod(fall - 1, periods)
            after = holding & (index == fall) & (since_fall > 1e-9)
            out[after] = held(level, count, 1.40 + 0.05 * level + buffer_offset)
        return write_data("turnoff.txt", time, clk=clk, **{"in": vin}, buf=buf, out=out, top=boost,
                          bot=buf, boost=boost, vth=np.full(time.size, 0.7), holdn=holdn, holdb=vdd - holdn)
    return write
