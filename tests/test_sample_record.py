import shutil
from pathlib import Path

import pytest

import sample_record

CASES = Path(__file__).resolve().parent / "cases"
RUN_LOG = """Circuit: * cattail sample bench: held samples, SFDR and gain
boost_vgs_max_v = 2.9e+00
stress_vgs_v = 2.9e+00
stress_vgd_v = 2.88e+00
stress_vds_v = 2.25e+00
rail_stress_ratio = 1.11e+00
"""
POST_LOG = """sfdr_db = 80.5
hd3_dbc = -81.25
gain = 1.0012
hold_change_mv = 0.0004
aperture_ns = 0.081
"""
FOLDER = "tt_cycles_31.0_rate_1.0_samples_128.0"


def write_run(root, name=FOLDER, run_log=RUN_LOG, record="record_128_31.txt"):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    (folder / "post.log").write_text(POST_LOG)
    (folder / "cells.spice").write_text(f"* The cells of bench sample\n{sample_record.EXTRACTED_MARK}\n")
    shutil.copy(CASES / record, folder / "record.txt")
    return folder


def test_record_written(tmp_path, run_measure):
    write_run(tmp_path / "sample")
    doc = tmp_path / "design.rst"
    doc.write_text(f"notes\n\n{sample_record.BEGIN}\nstale table\n{sample_record.END}\n\nmore notes\n")
    result = run_measure("sample_record.py", "--doc", doc, "--command", "signoff sim x",
                         directory=tmp_path / "sample")

    assert result.returncode == 0, result.stderr
    assert result.figures["sfdr_db"] == pytest.approx(80.5)
    assert result.figures["rail_stress_ratio"] == pytest.approx(1.11)
    text = doc.read_text()
    assert "stale table" not in text and "more notes" in text
    assert "with 31 cycles in 128 samples, on the extracted input stage at tt" in text
    assert "     - 80.50 dB" in text


def test_run_at_rate_low_fails(tmp_path, run_measure):
    write_run(tmp_path / "sample", name="tt")
    result = run_measure("sample_record.py", directory=tmp_path / "sample")
    assert result.returncode != 0
    assert "rate=1" in result.stderr


def test_two_runs_fail(tmp_path, run_measure):
    write_run(tmp_path / "sample")
    write_run(tmp_path / "sample", name="tt_rate_1")
    result = run_measure("sample_record.py", directory=tmp_path / "sample")
    assert result.returncode != 0
    assert "2 runs at tt" in result.stderr


def test_missing_figure_fails(tmp_path, run_measure):
    write_run(tmp_path / "sample", run_log=RUN_LOG.replace("stress_vds_v = 2.25e+00\n", ""))
    result = run_measure("sample_record.py", directory=tmp_path / "sample")
    assert result.returncode != 0
    assert "stress_vds_v" in result.stderr


@pytest.mark.parametrize("line, expected", [("* input_stage, extracted by the project", "extracted input stage"),
                                            ("* input_stage, extracted by Magic", "extracted input stage"),
                                            ("* input_stage", "schematic")])
def test_view_from_the_cells_header(tmp_path, line, expected):
    (tmp_path / "cells.spice").write_text(f"* The cells of bench sample\n{line}\n")
    assert sample_record.view(tmp_path) == expected
