"""Tests of the start-up bench's runs that end once settled"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import simulate, startup
from meas import mesh

CASES = Path(__file__).parent / "cases"
FREQ = 1e9
VDD = 1.2
# Each node swings 0.4 V until this time, then the whole supply
WEAK_UNTIL = 3e-9


def nodes_of(lag_step, stop=20e-9):
    """12 outer nodes, one loop net and 12 taps of a mesh that runs at 1 GHz from time 0,
    with lag_step deg a stage, at a weak swing until WEAK_UNTIL."""
    time = np.arange(0, stop, 5e-12)
    outer = []
    for k in range(12):
        wave = np.sin(2 * math.pi * FREQ * time - math.radians(lag_step * k))
        amplitude = np.where(time < WEAK_UNTIL, 0.2, VDD / 2)
        outer.append(VDD / 2 + amplitude * np.tanh(3 * wave) / np.tanh(3))
    return time, outer + [outer[4]] + outer


def cut(time, nodes, until):
    inside = time <= until
    return time[inside], [volts[inside] for volts in nodes]


# Check the end of a run against its settle point on a known start
def test_run_ends_counted_periods_after_settling():
    time, nodes = nodes_of(210)
    settle = mesh.settle_time(time, nodes, VDD / 2, startup.SWING * VDD, 0.0)
    print(f"weak swing until 3 ns: settle {settle * 1e9:.3f} ns, end {startup.PERIODS_AFTER_SETTLE} periods later")
    assert WEAK_UNTIL <= settle <= WEAK_UNTIL + 1 / FREQ
    end = settle + startup.PERIODS_AFTER_SETTLE / FREQ

    # Look again while the measure still lacks its settled periods
    early = startup.next_look(*cut(time, nodes, settle + 2 / FREQ), VDD, 0.0)
    assert early > settle + 2 / FREQ

    # Look again at the end once the settle point is known
    assert startup.next_look(*cut(time, nodes, end - 0.5 / FREQ), VDD, 0.0) == pytest.approx(end, abs=0.02 / FREQ)

    # End once the counted periods have run, with the settle time of the whole run
    short_time, short_nodes = cut(time, nodes, end + 0.1 / FREQ)
    assert startup.next_look(short_time, short_nodes, VDD, 0.0) is None
    short_settle, wound, _ = startup.judge(short_time, short_nodes, VDD, 0.0)
    assert wound
    assert short_settle == pytest.approx(settle, abs=1e-12)


# Check that a settled start with the wrong winding runs its whole length
def test_reverse_winding_never_ends_early():
    print("a mesh settled at -210 deg a stage")
    time, nodes = nodes_of(-210)
    assert not math.isnan(mesh.settle_time(time, nodes, VDD / 2, startup.SWING * VDD, 0.0))
    assert startup.next_look(time, nodes, VDD, 0.0) > time[-1]


# Check that the settle measure's own count of settled periods still holds
def test_settled_periods_of_the_measure():
    time, nodes = nodes_of(210)
    settle = mesh.settle_time(time, nodes, VDD / 2, startup.SWING * VDD, 0.0)
    print("three settled periods wanted after the settle point, none when settled_periods is 0")
    short_time, short_nodes = cut(time, nodes, settle + 2.5 / FREQ)
    assert math.isnan(mesh.settle_time(short_time, short_nodes, VDD / 2, startup.SWING * VDD, 0.0))
    assert mesh.settle_time(short_time, short_nodes, VDD / 2, startup.SWING * VDD, 0.0, settled_periods=0) == pytest.approx(settle)


def plain_run(folder):
    path = folder / "plain.sp"
    text = (CASES / "pause_rc.sp").read_text()
    control = ".control\nset wr_singlescale\nset wr_vecnames\nsave v(b) v(a)\nrun\nwrdata plain.dat v(b) v(a)\n.endc\n.end"
    path.write_text(text.replace(".end", control))
    simulate.run(path)
    return (folder / "plain.dat").read_text().splitlines()


# Check that a paused run takes the time steps of one run in one piece
def test_paused_run_is_the_start_of_a_whole_run(tmp_path):
    print("a 40 ns RC run ended by its look after 20 ns, against the same run in one piece")
    shutil.copy(CASES / "pause_rc.sp", tmp_path)
    looks = []

    def look(time, waves):
        looks.append(time[-1])
        return None if time[-1] >= 20e-9 else time[-1] + 3e-9

    _, time, waves = simulate.run_until(tmp_path / "pause_rc.sp", "v(b) v(a)", "paused.dat", look, 5e-9)
    assert 20e-9 <= time[-1] < 24e-9
    assert len(looks) >= 5 and looks == sorted(looks) and 5e-9 <= looks[0] < 7e-9
    paused = (tmp_path / "paused.dat").read_text().splitlines()
    plain = plain_run(tmp_path)
    assert len(plain) > len(paused) > 1000
    assert paused == plain[:len(paused)]
    assert (tmp_path / "pause_rc.log").is_file()


# Check that a run whose look never ends it runs to its stop
def test_paused_run_goes_to_its_stop(tmp_path):
    print("a 40 ns RC run that no look ends")
    shutil.copy(CASES / "pause_rc.sp", tmp_path)
    _, time, _ = simulate.run_until(tmp_path / "pause_rc.sp", "v(b) v(a)", "paused.dat", lambda time, waves: time[-1] + 4e-9, 5e-9)
    assert time[-1] == pytest.approx(40e-9)
    assert (tmp_path / "paused.dat").read_text().splitlines() == plain_run(tmp_path)


def test_failed_paused_run_raises(tmp_path):
    print("a deck with an instance of a subcircuit that does not exist")
    path = tmp_path / "broken.sp"
    path.write_text((CASES / "pause_rc.sp").read_text().replace(".tran", "xbroken a 0 no_such_cell\n.tran", 1))
    with pytest.raises(simulate.SimulationError, match="broken.sp failed"):
        simulate.run_until(path, "v(b) v(a)", "broken.dat", lambda time, waves: None, 5e-9)


def test_spice_numbers():
    print("scale suffixes of the .tran line")
    assert simulate.spice_number("40n") == pytest.approx(40e-9)
    assert simulate.spice_number("1.5e-8") == pytest.approx(15e-9)
    assert simulate.spice_number("2meg") == pytest.approx(2e6)
    assert simulate.spice_number("10ps") == pytest.approx(10e-12)
    with pytest.raises(simulate.SimulationError):
        simulate.spice_number("{stop}")
