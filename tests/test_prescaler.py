"""Tests of the prescaler read margins"""

import numpy as np
import pytest

from meas import prescaler
from meas.wave import WaveError

PERIOD = 1e-9
STEP = 1e-12
VDD = 1.2


def square(time, edges_up, edges_down, slope=20e-12):
    """A rail-to-rail wave with linear edges of slope centred on the given times."""
    volts = np.zeros_like(time)
    for up in edges_up:
        volts += np.clip((time - up) / slope + 0.5, 0, 1)
    for down in edges_down:
        volts -= np.clip((time - down) / slope + 0.5, 0, 1)
    return VDD * volts


def taps_and_state(delay_s, delay_h, duty=0.5, periods=12):
    """t0, t6, the Johnson state bits clocked on t6 rising and their copy clocked on t6 falling.

    delay_s and delay_h are sequences taken in turn, so the delays can alternate."""
    time = np.arange(0, periods * PERIOD, STEP)
    t0_up = np.arange(periods) * PERIOD + 0.2e-9
    t6_up = t0_up + PERIOD / 2
    t6_down = t6_up + duty * PERIOD
    t0 = square(time, t0_up, t0_up + PERIOD / 2)
    t6 = square(time, t6_up, t6_down)
    state = [(1, 1), (1, 0), (0, 0), (0, 1)]
    s_edges = [[[], []], [[], []]]
    h_edges = [[[], []], [[], []]]
    for n in range(periods - 1):
        old, new = state[n % 4], state[(n + 1) % 4]
        for bit in (0, 1):
            if old[bit] != new[bit]:
                s_edges[bit][new[bit] == 0].append(t6_up[n] + delay_s[n % len(delay_s)])
                h_edges[bit][new[bit] == 0].append(t6_down[n] + delay_h[n % len(delay_h)])
    start = [VDD if level else 0.0 for level in state[0]]
    s_bits = [start[bit] + square(time, *s_edges[bit]) for bit in (0, 1)]
    h_bits = [start[bit] + square(time, *h_edges[bit]) for bit in (0, 1)]
    return time, t0, t6, s_bits, h_bits


def margins(delay_s, delay_h, duty=0.5):
    time, t0, t6, s_bits, h_bits = taps_and_state(delay_s, delay_h, duty)
    return prescaler.read_margins(time, t0, t6, s_bits, h_bits, VDD / 2, 0, time[-1])


def test_known_delays_at_53_percent_duty():
    print("prescaler margins: s 100 ps, s_half 150 ps, 53% duty")
    found = margins([100e-12], [150e-12], 0.53)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-3)
    assert found["duty"] == pytest.approx(0.53, abs=2e-3)
    assert found["delay_s"] == pytest.approx(100e-12, abs=2e-12)
    assert found["delay_h"] == pytest.approx(150e-12, abs=2e-12)
    assert found["s_after"] == pytest.approx(100e-12, abs=2e-12)
    assert found["s_before"] == pytest.approx(400e-12, abs=2e-12)
    assert found["h_after"] == pytest.approx(180e-12, abs=2e-12)
    assert found["h_before"] == pytest.approx(320e-12, abs=2e-12)


def test_the_two_copies_are_not_exchanged():
    print("prescaler margins: s 150 ps, s_half 100 ps, 47% duty")
    found = margins([150e-12], [100e-12], 0.47)
    assert found["s_after"] == pytest.approx(150e-12, abs=2e-12)
    assert found["s_before"] == pytest.approx(350e-12, abs=2e-12)
    assert found["h_after"] == pytest.approx(70e-12, abs=2e-12)
    assert found["h_before"] == pytest.approx(430e-12, abs=2e-12)


@pytest.mark.parametrize("delays", [[100e-12, 130e-12], [130e-12, 100e-12]])
def test_the_worst_change_is_taken_in_either_order(delays):
    print(f"prescaler margins: s delays alternating {delays}")
    found = margins(delays, [150e-12])
    assert found["s_after"] == pytest.approx(100e-12, abs=2e-12)
    assert found["s_before"] == pytest.approx(370e-12, abs=2e-12)


def test_a_prescaler_that_never_changes_fails():
    print("prescaler margins: state stuck")
    time, t0, t6, s_bits, h_bits = taps_and_state([100e-12], [150e-12])
    stuck = [np.full_like(time, VDD), np.zeros_like(time)]
    with pytest.raises(WaveError):
        prescaler.read_margins(time, t0, t6, stuck, stuck, VDD / 2, 0, time[-1])


def test_a_missing_tap_fails():
    print("prescaler margins: t6 flat")
    time, t0, t6, s_bits, h_bits = taps_and_state([100e-12], [150e-12])
    with pytest.raises(WaveError):
        prescaler.read_margins(time, t0, np.zeros_like(time), s_bits, h_bits, VDD / 2, 0, time[-1])
