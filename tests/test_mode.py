"""Tests of the mode-line bench"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import mode
from meas.wave import WaveError, read_wrdata, signal

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def case_levels():
    time, waves = read_wrdata(CASES / "mode_lines.dat")
    return {name: mode.levels(time, signal(waves, f"xfix.xdut.{name}")) for name in ("mode", "mode_b")}


# Check the levels and the polarity of lines that follow mode_in
def test_lines_that_follow_mode_in():
    print("mode low then high, mode_b the other way")
    found = case_levels()
    assert found["mode"] == pytest.approx([0.0, VDD], abs=1e-3)
    assert found["mode_b"] == pytest.approx([VDD, 0.0], abs=1e-3)
    assert mode.polarity(found["mode"], found["mode_b"], VDD) == pytest.approx(1.0, abs=1e-3)


def test_crossed_lines():
    print("the two lines traded")
    found = case_levels()
    assert mode.polarity(found["mode_b"], found["mode"], VDD) == pytest.approx(-1.0, abs=1e-3)


# Check that the worse line sets the figure, whichever it is
@pytest.mark.parametrize("dead", ["mode", "mode_b"])
def test_dead_line_sets_the_figure(dead):
    print(f"{dead} stuck at half the supply, the other line good")
    found = case_levels()
    found[dead] = [VDD / 2, VDD / 2]
    assert mode.polarity(found["mode"], found["mode_b"], VDD) == pytest.approx(0.0, abs=1e-3)
    found[dead] = [VDD * 0.2, VDD * 0.5] if dead == "mode" else [VDD * 0.5, VDD * 0.2]
    assert mode.polarity(found["mode"], found["mode_b"], VDD) == pytest.approx(0.3, abs=1e-3)


def test_short_run_fails():
    print("a run that ends at 3 ns, before its m5 level")
    time, waves = read_wrdata(CASES / "mode_lines.dat")
    inside = time <= 3e-9
    with pytest.raises(WaveError, match="no level"):
        mode.levels(time[inside], signal(waves, "xfix.xdut.mode")[inside])


def test_garbled_or_missing_lines_fail(tmp_path):
    print("a garbled file and a file without mode_b")
    shutil.copy(CASES / "garbled.dat", tmp_path / "mode.dat")
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "mode.dat")
    time, waves = read_wrdata(CASES / "mode_lines.dat")
    del waves["v(xfix.xdut.mode_b)"]
    with pytest.raises(WaveError, match="no vector"):
        signal(waves, "xfix.xdut.mode_b")
    assert np.isfinite(mode.levels(time, signal(waves, "xfix.xdut.mode"))).all()
