import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_plots  # noqa: E402
import spectrum  # noqa: E402
import track_variants  # noqa: E402

NOISE_LOG = """Circuit: * run at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
hold_cap_pf = 1.2025880000e+00
rppd_noise_ratio = 1.0000002021e+00
switch_on_ohm = 1.2463548174e+02
switch_noise_ratio = 1.0034462934e+00
mos_noise_nv = 3.6254656153e+01
buffer_noise_uv = 1.8292762125e+01
ktc_noise_uv = 5.8701920068e+01
noise_diff_uv = 8.6954477353e+01
snr_db = 7.2183261149e+01
sampled_noise_uv = 1.1332098723e+02
sampled_diff_uv = 1.6026007704e+02
snr_sampled_db = 6.6872593186e+01
"""


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


# TRACK DECK AT OTHER FREQUENCIES

def test_window_at_track_frequency():
    start, end, step = track_variants.window(4.9e6)
    assert start == pytest.approx(float(track_variants.TRACK_POST[3]), rel=1e-7)
    assert end == pytest.approx(508e-9, rel=1e-3)
    assert step == pytest.approx(0.1e-9)


@pytest.mark.parametrize("freq", [2e6, 40e6])
def test_window_scales(freq):
    start, end, step = track_variants.window(freq)
    assert end - start == pytest.approx(1 / freq)
    assert start - track_variants.TSINE == pytest.approx(1 / freq)
    assert step <= 0.1e-9
    assert step <= 1 / freq / spectrum.MIN_POINTS_PER_PERIOD


def test_deck_at_40mhz(signoff_env):
    track_variants.write_deck(signoff_env, freq=40e6)
    deck = (signoff_env / "run.sp").read_text()
    assert ".param amp=0.25 fin=40000000 tsine=100n" in deck
    assert "tran 1.225e-11 1.8e-07 0 1.225e-11" in deck
    assert "to=508n" not in deck
    assert deck.count("to=1.5e-07") == track_variants.TRACK_DECK.read_text().count("to=508n")
    assert deck.startswith("* cattail track bench")


def test_deck_at_track_frequency_keeps_window(signoff_env):
    track_variants.write_deck(signoff_env)
    deck = (signoff_env / "run.sp").read_text()
    assert track_variants.TRAN_LINE in deck
    assert "fin=4.9e6" in deck


@pytest.mark.parametrize("tight, tran", [(False, "tran 1e-10 7.42244898e-07 0 1e-10"),
                                         (True, "option reltol=1e-5\ntran 5e-11 7.42244898e-07 0 5e-11")])
def test_floor_deck_settles_two_periods(signoff_env, tight, tran):
    track_variants.write_deck(signoff_env, amp=0.125, tight=tight, settle=2)
    deck = (signoff_env / "run.sp").read_text()
    assert tran in deck
    assert track_variants.TRAN_LINE not in deck
    assert "fin=4.9e6" in deck
    assert deck.count("to=7.12244898e-07") == track_variants.TRACK_DECK.read_text().count("to=508n")
    start = track_variants.window(4.9e6, 2)[0]
    assert start == pytest.approx(100e-9 + 2 / 4.9e6)


def test_deck_without_its_lines_fails(signoff_env, monkeypatch):
    changed = signoff_env / "track.sp"
    changed.write_text(track_variants.TRACK_DECK.read_text().replace("to=508n", "to=505n"))
    monkeypatch.setattr(track_variants, "TRACK_DECK", changed)
    with pytest.raises(SystemExit):
        track_variants.write_deck(signoff_env, freq=10e6)


# HD3 SWEEP RECORD

def write_sweep_run(folder, extracted=True):
    folder.mkdir(parents=True)
    mark = datasheet_plots.EXTRACTED_MARK if extracted else "* input_stage"
    (folder / "cells.spice").write_text(f"* The cells of bench hd3_sweep\n{mark}\n")
    (folder / "sweep.csv").write_text(
        "freq_mhz,hd3_comp_dbc,hd3_plain_dbc,hd3_gain_db\n2,-130.000,-105.000,25.000\n"
        "40,-90.000,-80.000,10.000\n")


@pytest.mark.parametrize("extracted, view", [(True, "extracted core"), (False, "schematic")])
def test_sweep_record(tmp_path, monkeypatch, extracted, view):
    monkeypatch.setattr(datasheet_plots, "SWEEP", tmp_path / "hd3_sweep.csv")
    write_sweep_run(tmp_path / "run" / "tt", extracted)
    datasheet_plots.record_sweep(tmp_path / "run" / "tt", "signoff sim x hd3_sweep")

    table, notes = datasheet_plots.read_sweep(tmp_path / "hd3_sweep.csv")
    assert notes["command"] == "signoff sim x hd3_sweep"
    assert notes["view"] == f"{view}, tt"
    assert list(table["freq_mhz"]) == [2, 40]
    assert list(table["hd3_comp_dbc"]) == [-130, -90]
    assert list(table["hd3_plain_dbc"]) == [-105, -80]


def test_sweep_record_without_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_plots, "SWEEP", tmp_path / "hd3_sweep.csv")
    write_sweep_run(tmp_path / "tt")
    (tmp_path / "tt" / "sweep.csv").unlink()
    with pytest.raises(SystemExit):
        datasheet_plots.record_sweep(tmp_path / "tt", "command")
    assert not (tmp_path / "hd3_sweep.csv").exists()


def test_sweep_without_command_fails(tmp_path):
    record = tmp_path / "hd3_sweep.csv"
    record.write_text("# view: extracted core, tt\nfreq_mhz,hd3_comp_dbc,hd3_plain_dbc,hd3_gain_db\n2,-1,-2,1\n")
    with pytest.raises(SystemExit):
        datasheet_plots.read_sweep(record)


# NOISE TABLE

def write_noise_runs(folder, log=NOISE_LOG):
    for corner in datasheet_plots.corners():
        run = folder / "noise" / corner["name"]
        run.mkdir(parents=True)
        (run / "run.log").write_text(log)
        (run / "cells.spice").write_text(f"* The cells of bench noise\n{datasheet_plots.EXTRACTED_MARK}\n")


def test_noise_figures(tmp_path):
    write_noise_runs(tmp_path)
    table = datasheet_plots.noise_figures(tmp_path)
    assert list(table) == [corner["name"] for corner in datasheet_plots.corners()]
    figures, view = table["tt"]
    assert view == "extracted core"
    assert figures["snr_db"] == pytest.approx(72.183261149)
    assert figures["ktc_noise_uv"] == pytest.approx(58.701920068)


@pytest.mark.parametrize("change", [("snr_db = 7.2183261149e+01\n", ""),
                                    ("snr_db = 7.2183261149e+01", "snr_db = nan"),
                                    ("ktc_noise_uv = 5.8701920068e+01", "ktc_noise_uv = 5.87x")])
def test_noise_figure_missing_or_garbled_fails(tmp_path, change):
    write_noise_runs(tmp_path, NOISE_LOG.replace(*change))
    with pytest.raises(SystemExit):
        datasheet_plots.noise_figures(tmp_path)


def test_noise_corner_missing_fails(tmp_path):
    write_noise_runs(tmp_path)
    (tmp_path / "noise" / "slow_hot" / "run.log").unlink()
    with pytest.raises(SystemExit):
        datasheet_plots.noise_figures(tmp_path)


def write_noise_2pf_run(folder, log):
    run = folder / "noise" / "tt_rate_1.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (run / "cells.spice").write_text(f"* The cells of bench noise\n{datasheet_plots.EXTRACTED_MARK}\n")


NOISE_2PF_LOG = NOISE_LOG.replace("hold_cap_pf = 1.2025880000e+00", "hold_cap_pf = 2.2051760000e+00").replace(
    "snr_sampled_db = 6.6872593186e+01", "snr_sampled_db = 6.9900000000e+01")


def test_noise_table_with_2pf_column(tmp_path, monkeypatch):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"before\n\n{datasheet_plots.NOISE_BEGIN}\nstale table\n{datasheet_plots.NOISE_END}\n\nafter\n")
    monkeypatch.setattr(datasheet_plots, "DATASHEET", sheet)
    write_noise_runs(tmp_path / "corners")
    write_noise_2pf_run(tmp_path / "rate", NOISE_2PF_LOG)
    datasheet_plots.write_noise_table(tmp_path / "corners", "corners command", tmp_path / "rate", "rate command")

    text = sheet.read_text()
    assert "stale table" not in text and text.startswith("before") and text.rstrip().endswith("after")
    assert "``rate command``" in text
    assert "     - tt, 2 pF" in text
    assert "     - 2.205" in text and "     - 69.9" in text


def test_noise_2pf_run_at_1pf_fails(tmp_path):
    write_noise_2pf_run(tmp_path, NOISE_LOG)
    with pytest.raises(SystemExit):
        datasheet_plots.noise_figures_2pf(tmp_path)


def test_noise_2pf_run_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_plots.noise_figures_2pf(tmp_path)
