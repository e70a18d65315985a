"""Tests of the standby bench's measurements"""

import numpy as np
import pytest

from benches import standby
from meas.wave import WaveError

def test_draw_after_a_step_is_the_settled_one():
    print("mean of the last 100 ns after a step at 150 ns")
    time = np.linspace(0, 300e-9, 3001)
    current = np.where(time < 150e-9, -40e-6, -5e-6)
    assert standby.settled_draw(time, current, 100e-9) == pytest.approx(5e-6, rel=1e-3)


def test_draw_has_the_sign_of_a_load():
    print("a source that takes current in gives a negative draw")
    time = np.linspace(0, 300e-9, 301)
    assert standby.settled_draw(time, np.full(time.size, 2e-6), 100e-9) == pytest.approx(-2e-6)


def test_draw_over_a_ramp_is_its_mean():
    print("a ramp from 0 to 10 uA over the window averages 5 uA")
    time = np.linspace(200e-9, 300e-9, 101)
    current = -(time - 200e-9) / 100e-9 * 10e-6
    assert standby.settled_draw(time, current, 100e-9) == pytest.approx(5e-6, rel=1e-6)


def test_short_run_fails():
    print("a run shorter than the window is refused")
    time = np.linspace(0, 50e-9, 51)
    with pytest.raises(WaveError):
        standby.settled_draw(time, np.zeros(time.size), 100e-9)


def test_empty_span_fails():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(WaveError):
        standby.settled_draw(time, np.zeros(time.size), 0)
