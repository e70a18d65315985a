"""Tests of the prescaler division count"""

import numpy as np
import pytest

from meas.prescaler import division
from meas.wave import WaveError


def square(time, freq, delay=0.0):
    return np.where(((time - delay) * freq) % 1.0 < 0.5, 1.2, 0.0)


TIME = np.arange(0, 40e-9, 1e-12)
CLOCK = square(TIME, 1e9, 0.3e-9)


def test_divide_by_four():
    print("division of a 1 GHz clock by a 250 MHz output")
    assert division(TIME, CLOCK, square(TIME, 0.25e9, 0.45e-9), 0.6, 2e-9) == pytest.approx(4.0)


def test_divide_by_two_is_seen():
    print("division by 2 reads 2, not 4")
    assert division(TIME, CLOCK, square(TIME, 0.5e9, 0.45e-9), 0.6, 2e-9) == pytest.approx(2.0)


def test_stuck_output_fails():
    print("an output that never rises fails")
    with pytest.raises(WaveError):
        division(TIME, CLOCK, np.zeros_like(TIME), 0.6, 2e-9)
