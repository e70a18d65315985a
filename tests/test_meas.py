"""Tests of the mesh and reading measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from meas import mesh, reading, supply
from meas.wave import WaveError, read_wrdata, signal

CASES = Path(__file__).parent / "cases"
FREQ = 1.1e9


def lags_of(name, kind="fundamental"):
    time, vectors = read_wrdata(CASES / name)
    reference = signal(vectors, "t0")
    first, last, freq = mesh.whole_periods(time, reference, 0.6, 0.5e-9, time[-1])
    lags = []
    for k in range(12):
        volts = signal(vectors, f"t{k}")
        if kind == "fundamental":
            lags.append(mesh.fundamental_lag(time, volts, freq, first, last))
        else:
            lags.append(mesh.edge_lag(time, volts, 0.6, freq, first, last))
    return freq, lags


def test_frequency_of_known_taps():
    time, vectors = read_wrdata(CASES / "taps_wound.dat")
    print("frequency of a 1.1 GHz tap")
    assert mesh.frequency(time, signal(vectors, "t3"), 0.6, 0, time[-1]) == pytest.approx(FREQ, rel=1e-4)


def test_wound_taps_sort_in_the_wanted_order():
    freq, lags = lags_of("taps_wound.dat")
    worst, order, steps = mesh.step_errors(lags)
    assert freq == pytest.approx(FREQ, rel=1e-4)
    assert order == [0, 7, 2, 9, 4, 11, 6, 1, 8, 3, 10, 5] == mesh.wanted_order()
    assert worst < 0.05
    assert mesh.wound(lags)


def test_lag_has_the_sign_of_a_delay():
    freq, lags = lags_of("taps_wound.dat")
    rel = mesh.relative(lags)
    assert rel[1] == pytest.approx(210.0, abs=0.05)
    assert rel[7] == pytest.approx(30.0, abs=0.05)


def test_reverse_winding_is_refused():
    _, lags = lags_of("taps_reversed.dat")
    worst, order, _ = mesh.step_errors(lags)
    assert worst < 0.05
    assert order != mesh.wanted_order()
    assert not mesh.wound(lags)
    assert mesh.order_error(lags) > 250


@pytest.mark.parametrize("name", ["taps_wound.dat", "taps_skew_first.dat", "taps_skew_last.dat"])
def test_order_error_matches_sorted_error_when_wound(name):
    _, lags = lags_of(name)
    assert mesh.order_error(lags) == pytest.approx(mesh.step_errors(lags)[0], abs=1e-9)


@pytest.mark.parametrize("name", ["taps_skew_first.dat", "taps_skew_last.dat"])
def test_worst_step_is_the_larger_skew_in_either_order(name):
    _, lags = lags_of(name)
    worst, _, _ = mesh.step_errors(lags)
    assert worst == pytest.approx(5.0, abs=0.05)


def test_threshold_skew_shows_on_rising_edges_only():
    _, fundamental = lags_of("taps_threshold.dat")
    _, rising = lags_of("taps_threshold.dat", "rise")
    assert mesh.step_errors(fundamental)[0] < 0.1
    assert mesh.step_errors(rising)[0] == pytest.approx(4.2, abs=0.05)
    assert mesh.relative(rising)[7] == pytest.approx(32.1, abs=0.05)
    assert mesh.relative(rising)[2] == pytest.approx(57.9, abs=0.05)


def test_settle_time_of_a_late_start():
    time, vectors = read_wrdata(CASES / "start_late.dat")
    running = [signal(vectors, f"n{k}") for k in range(3)]
    settled = mesh.settle_time(time, running, 0.6, 1.0, 0.0)
    assert 2.9e-9 < settled < 4.0e-9
    stuck = running + [signal(vectors, "n3")]
    assert math.isnan(mesh.settle_time(time, stuck, 0.6, 1.0, 0.0))


def test_reading_error():
    assert reading.reported_frequency(2640, 200e-9) == pytest.approx(1.1e9)
    assert reading.error_pct(1.1022e9, 1.1e9) == pytest.approx(0.2)
    assert reading.error_pct(1.0978e9, 1.1e9) == pytest.approx(0.2)
    assert reading.word([1.2, 0.0, 1.1, 0.1]) == 5
    with pytest.raises(ValueError):
        reading.error_pct(1e9, 0)


def test_missing_file_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "no_such_case.dat")


def test_garbled_file_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "garbled.dat")


def test_missing_vector_fails():
    _, vectors = read_wrdata(CASES / "taps_wound.dat")
    with pytest.raises(WaveError):
        signal(vectors, "t12")


def test_static_node_has_no_frequency():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(WaveError):
        mesh.frequency(time, np.full_like(time, 0.6), 0.6, 0, 10e-9)


def test_tap_lags_by_kind():
    time, vectors = read_wrdata(CASES / "taps_threshold.dat")
    taps = [signal(vectors, f"t{k}") for k in range(12)]
    rising = mesh.tap_lags(time, taps, 0.6, 0.5e-9, time[-1], "rise")
    fundamental = mesh.tap_lags(time, taps, 0.6, 0.5e-9, time[-1])
    assert mesh.relative(rising)[7] - mesh.relative(fundamental)[7] == pytest.approx(2.1, abs=0.05)
    with pytest.raises(ValueError):
        mesh.tap_lags(time, taps, 0.6, 0.5e-9, time[-1], "fall")


def test_mean_draw_of_a_load_is_positive():
    time = np.linspace(0, 10e-9, 10001)
    # A load of 1 mA mean with a 2 mA ripple at 1 GHz, seen as a source current into the positive node
    current = -(1e-3 + 2e-3 * np.sin(2 * math.pi * 1e9 * time))
    assert supply.mean_draw(time, current, 2e-9, 7e-9) == pytest.approx(1e-3, rel=1e-3)
    assert supply.mean_draw(time, -current, 2e-9, 7e-9) == pytest.approx(-1e-3, rel=1e-3)
    with pytest.raises(WaveError):
        supply.mean_draw(time, current, 5e-9, 5e-9)


def test_rms_of_a_sine_and_a_constant():
    time = np.linspace(0, 10e-9, 10001)
    sine = 2e-5 * np.sin(2 * math.pi * 1e9 * time)
    assert supply.rms(time, sine, 1e-9, 9e-9) == pytest.approx(2e-5 / math.sqrt(2), rel=1e-3)
    assert supply.rms(time, np.full_like(time, -3e-6), 1e-9, 9e-9) == pytest.approx(3e-6, rel=1e-6)
    with pytest.raises(WaveError):
        supply.rms(time, sine, 9e-9, 1e-9)


def test_settle_time_needs_three_periods():
    time = np.linspace(0, 4e-9, 4001)
    # Three whole periods at 1 GHz after 0.5 ns, and then one fewer
    running = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * 1e9 * (time - 0.25e-9)))
    assert not math.isnan(mesh.settle_time(time, [running], 0.6, 1.0, 0.0))
    assert math.isnan(mesh.settle_time(time[time < 3.2e-9], [running[time < 3.2e-9]], 0.6, 1.0, 0.0))
