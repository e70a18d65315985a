"""Tests of the reading bench's paused run"""

import re
from pathlib import Path

import numpy as np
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


# Check the q edges counted on from a shorter first run
def test_counted_edges_of_a_steady_q():
    print("q at 4.87 ns a period from 1.3 ns, fitted over 37 to 52 ns and counted on to 73 ns")
    period = 4.87e-9
    edges = 1.3e-9 + period * np.arange(11)
    counted = reading.counted_edges(edges, 37e-9, 52e-9, 73e-9)
    later = 1.3e-9 + period * np.arange(20)
    assert counted[-1] >= 73e-9
    assert counted == pytest.approx(later[(later >= 37e-9) & (later <= counted[-1] + 1e-12)], abs=1e-15)
    t_a = 62e-9
    wanted = later[later > t_a + reading.LEAD][0] - reading.LEAD - t_a
    assert reading.clock_shift(counted, t_a) == pytest.approx(wanted, abs=1e-15)


def test_counted_edges_follow_the_period():
    print("q at three periods, each fitted and counted on to its own shift")
    t_a = 62e-9
    shifts = []
    for period in (2.9e-9, 4.87e-9, 9.1e-9):
        edges = 0.9e-9 + period * np.arange(int(52e-9 / period) + 1)
        later = 0.9e-9 + period * np.arange(40)
        wanted = later[later > t_a + reading.LEAD][0] - reading.LEAD - t_a
        shift = reading.clock_shift(reading.counted_edges(edges, 32e-9, 52e-9, 80e-9), t_a)
        assert shift == pytest.approx(wanted, abs=1e-15)
        shifts.append(shift)
    assert len({round(shift * 1e12) for shift in shifts}) == 3


def test_counted_edges_average_the_jitter():
    print("q edges with 2 ps of alternating jitter")
    period = 4.87e-9
    index = np.arange(11)
    edges = 1.3e-9 + period * index + 2e-12 * (-1) ** index
    counted = reading.counted_edges(edges, 37e-9, 52e-9, 73e-9)
    assert counted[-1] - (1.3e-9 + period * (len(counted) - 1 + np.searchsorted(edges, 37e-9))) == pytest.approx(0, abs=3e-12)


@pytest.mark.parametrize("edges", [[], [40e-9], [40e-9, 40e-9, 40e-9]])
def test_counted_edges_without_a_period_fail(edges):
    print(f"q edges in the fitted span: {edges}")
    with pytest.raises(simulate.SimulationError):
        reading.counted_edges(np.array(edges), 37e-9, 52e-9, 73e-9)
