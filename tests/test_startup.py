"""Run lengths of the start-up bench"""

import math

import pytest

from benches import startup


# Check that the lengths follow the period of the start from enable
def test_run_lengths_scale_with_period():
    print("run lengths at 1 and 2 ns periods")
    random_stop, named_stop = startup.run_lengths(1.0e-9)
    assert random_stop == pytest.approx(8e-9)
    assert named_stop == pytest.approx(9e-9)
    slow_random, slow_named = startup.run_lengths(2.0e-9)
    assert slow_random == pytest.approx(2 * random_stop)
    assert slow_named > slow_random


# Check that ss_hot keeps about its fixed lengths
def test_run_lengths_at_ss_hot():
    print("run lengths at 0.577 GHz")
    random_stop, named_stop = startup.run_lengths(1 / 0.577e9)
    assert random_stop == pytest.approx(startup.STOP_STATE, rel=0.02)
    assert named_stop == pytest.approx(startup.STOP_ENABLE, rel=0.03)


# Check that a start from enable without a period leaves the fixed lengths
def test_run_lengths_without_period():
    print("run lengths without a settled start from enable")
    assert startup.run_lengths(math.nan) == (startup.STOP_STATE, startup.STOP_ENABLE)
