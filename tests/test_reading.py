"""Tests of the reading bench's paused run"""

import re
from pathlib import Path

import pytest

from benches import reading, simulate

CASES = Path(__file__).parent / "cases"
STOP = 40e-9
# The case deck steps at 10 ps at most
STEP = 10e-12


def deck(folder, name, run):
    path = folder / f"{name}.sp"
    path.write_text((CASES / "reading_progress.sp").read_text().format(run=run, name=name))
    return path


def test_paused_run_reports_and_keeps_the_waveforms(tmp_path, capsys):
    print("a 40 ns run paused nine times against the same run in one piece, time steps included")
    reading.run_reporting(deck(tmp_path, "plain", "run"), "m3: plain run", STOP)
    reading.run_reporting(deck(tmp_path, "paused", reading.paused_run(STOP, STEP)), "m3: paused run", STOP)
    printed = capsys.readouterr().out
    reached = [float(value) for value in re.findall(r"paused run at (\d+) of 40 ns", printed)]
    assert len(reached) == 9
    assert reached == sorted(reached) and 2 <= reached[0] <= 4 and 30 <= reached[-1] <= 36
    assert "plain run at" not in printed
    plain = (tmp_path / "plain.dat").read_text()
    assert len(plain.splitlines()) > 1000
    assert (tmp_path / "paused.dat").read_text() == plain
    assert (tmp_path / "paused.log").is_file()


def test_paused_run_lines():
    print("one stop, echo and delete for each of the first nine tenths of the 4000 points, then a last resume")
    lines = reading.paused_run(STOP, STEP).splitlines()
    assert lines[0] == "stop after 400"
    assert lines[-6] == "stop after 3600"
    assert lines[1] == "run" and lines[-1] == "resume"
    assert lines.count("delete all") == 9 and lines.count("resume") == 9
    assert reading.paused_run(STOP, STEP, reports=1) == "run"
    assert reading.paused_run(STOP, 2 * STEP).splitlines()[0] == "stop after 200"


def test_failed_run_raises(tmp_path):
    print("a deck with an instance of a subcircuit that does not exist")
    path = deck(tmp_path, "broken", reading.paused_run(STOP, STEP))
    path.write_text(path.read_text().replace(".tran", "xbroken a 0 no_such_cell\n.tran", 1))
    with pytest.raises(simulate.SimulationError, match="broken.sp failed"):
        reading.run_reporting(path, "m3: broken run", STOP)
