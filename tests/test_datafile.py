import numpy as np
import pytest

import datafile
from conftest import garble
from datafile import MeasureError


@pytest.fixture
def sample_file(write_data):
    time = np.linspace(0, 1e-6, 11)
    return write_data("data.txt", time, outp=np.sin(time * 1e6), outn=np.cos(time * 1e6))


def test_columns_by_name(sample_file):
    columns = datafile.read_columns(sample_file, ["time", "outn"])
    assert columns["time"][-1] == pytest.approx(1e-6)
    assert columns["outn"][0] == pytest.approx(1.0)


def test_voltage_vector_name(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time  v(outp)\n 0.0  1.0\n 1.0e-9  2.0\n")
    assert datafile.read_columns(path, ["outp"])["outp"][1] == 2.0


def test_directory_from_environment(sample_file, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(sample_file.parent))
    assert datafile.read("data.txt", ["outp"])["outp"].size == 11
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        datafile.read("data.txt", ["outp"])


@pytest.mark.parametrize("line, message", [
    (" 1.0e-07  0.5", "2 fields, header has 3"),
    (" 1.0e-07  0.5  abc", "not a number"),
    (" 1.0e-07  nan  0.5", "not finite"),
    (" 1.0e-09  0.5  0.5", "time goes backwards"),
])
def test_garbled_lines(sample_file, line, message):
    garble(sample_file, 5, line)
    with pytest.raises(MeasureError, match=message):
        datafile.read_columns(sample_file, ["outp"])


def test_missing_file_and_column(sample_file):
    with pytest.raises(MeasureError, match="not found"):
        datafile.read("other.txt", ["outp"], sample_file.parent)
    with pytest.raises(MeasureError, match="column 'inp' missing"):
        datafile.read_columns(sample_file, ["inp"])


def test_too_few_rows(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time  outp\n 0.0  1.0\n")
    with pytest.raises(MeasureError, match="too few points"):
        datafile.read_columns(path, ["outp"])


def test_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  vx  vx  v(vy)  v(vy)\n 1e6  1  2  3  -4\n 2e6  5  6  7  8\n")
    columns = datafile.read_phasors("ac.txt", ["vx", "vy"], tmp_path)
    assert columns["frequency"][1] == 2e6
    assert columns["vx"][0] == 1 + 2j
    assert columns["vy"][0] == 3 - 4j


def test_complex_frequency_order(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  vx  vx\n 2e6  1  2\n 1e6  5  6\n")
    with pytest.raises(MeasureError, match="frequency does not rise"):
        datafile.read_phasors("ac.txt", ["vx"], tmp_path)
