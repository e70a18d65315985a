"""Tests of the phase bench's windows and figures"""

import shutil
from pathlib import Path

import pytest

from benches import phase_post
from meas.wave import WaveError, read_wrdata, signal

CASES = Path(__file__).parent / "cases"


def figures(folder):
    path, start, lead = phase_post.start_data(folder)
    time, vectors = read_wrdata(path)
    taps = [signal(vectors, f"xfix.xdut.t{k}") for k in range(12)]
    return start, phase_post.step_errors(time, taps, 0.6, lead)


# Check the windows of each start against the deck's timing
def test_windows_of_each_start():
    print("enable: m3 from 8.5 to 15 ns, m5 from 18 ns; wound: 6.5 ns earlier")
    for lead, end, wanted in ((0.0, 25e-9, [8.5e-9, 15e-9, 18e-9, 25e-9]),
                              (phase_post.WOUND_LEAD, 18.5e-9, [2e-9, 8.5e-9, 11.5e-9, 18.5e-9])):
        (m3, m3_start, m3_stop), (m5, m5_start, m5_stop) = phase_post.windows(lead, end)
        assert (m3, m5) == ("m3", "m5")
        assert [m3_start, m3_stop, m5_start, m5_stop] == pytest.approx(wanted)


# Check both starts on runs whose stretches outside the windows carry larger skews
@pytest.mark.parametrize("folder, start", [("phase_enable", "enable"), ("phase_wound", "wound")])
def test_known_errors_in_each_window(folder, start):
    print(f"{folder}: m3 rising edges 4.2 deg, m5 fundamental 3 deg, 15 and 20 deg outside the windows")
    found, errors = figures(CASES / folder)
    assert found == start
    assert errors["rise_err_m3_deg"] == pytest.approx(4.2, abs=0.05)
    assert errors["fund_err_m3_deg"] < 0.05
    assert errors["step_err_m3_deg"] == errors["rise_err_m3_deg"]
    assert errors["fund_err_m5_deg"] == pytest.approx(3.0, abs=0.05)
    assert errors["rise_err_m5_deg"] < 0.05
    assert errors["step_err_m5_deg"] == errors["fund_err_m5_deg"]


# Check that the windows of the other start read the skews outside them
def test_wrong_lead_reads_other_stretches():
    print("the run from enable read with the windows of a wound start")
    time, vectors = read_wrdata(CASES / "phase_enable" / "phase.dat")
    taps = [signal(vectors, f"xfix.xdut.t{k}") for k in range(12)]
    errors = phase_post.step_errors(time, taps, 0.6, phase_post.WOUND_LEAD)
    assert errors["step_err_m3_deg"] > 10


def test_no_run_file_fails(tmp_path):
    print("a folder with no waveform file")
    with pytest.raises(WaveError, match="0 of the files"):
        phase_post.start_data(tmp_path)


def test_both_run_files_fail(tmp_path):
    print("a folder with the files of both starts")
    shutil.copy(CASES / "phase_enable" / "phase.dat", tmp_path)
    shutil.copy(CASES / "phase_wound" / "phase_wound.dat", tmp_path)
    with pytest.raises(WaveError, match="2 of the files"):
        phase_post.start_data(tmp_path)


def test_garbled_run_file_fails(tmp_path):
    print("a wound run file that is not a table of numbers")
    shutil.copy(CASES / "garbled.dat", tmp_path / "phase_wound.dat")
    with pytest.raises(WaveError):
        figures(tmp_path)


def test_run_ending_before_the_window_fails(tmp_path):
    print("a wound run cut off at 10 ns, before its m5 window opens")
    lines = (CASES / "phase_wound" / "phase_wound.dat").read_text().splitlines()
    (tmp_path / "phase_wound.dat").write_text("\n".join(lines[:1001]) + "\n")
    with pytest.raises(WaveError, match="before the m5 window"):
        figures(tmp_path)
