"""Frequency, phase and settling of the mesh taps"""

import cmath
import math

import numpy as np

from .wave import WaveError

TAPS = 12
LAG_DEG = 210
# Rising edges a node needs before its settling can be judged: three whole periods
MIN_EDGES = 4


def wanted_order():
    """Taps sorted by phase lag in the wound state: n0, n7, n2, n9, n4, n11, n6, n1, n8, n3, n10, n5."""
    lag = {k: (LAG_DEG * k) % 360 for k in range(TAPS)}
    return sorted(range(TAPS), key=lag.get)


def crossings(time, volts, level, edge="rise", start=None, stop=None):
    """Interpolated times at which volts crosses level in the direction of edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge}")
    above = volts > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = volts[index], volts[index + 1]
    times = time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(time, volts, level, start, stop):
    """Mean frequency from the first to the last rising crossing inside [start, stop]."""
    edges = crossings(time, volts, level, "rise", start, stop)
    if len(edges) < 3:
        raise WaveError(f"only {len(edges)} rising crossings of {level:.3g} V between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def whole_periods(time, reference, level, start, stop):
    """The span from the first to the last rising crossing of the reference in [start, stop], and its frequency."""
    edges = crossings(time, reference, level, "rise", start, stop)
    if len(edges) < 3:
        raise WaveError(f"only {len(edges)} rising crossings of the reference between {start:.3g} and {stop:.3g} s")
    return edges[0], edges[-1], (len(edges) - 1) / (edges[-1] - edges[0])


def fundamental_lag(time, volts, freq, first, last):
    """Phase lag in degrees of the fundamental at freq over [first, last], a whole number of periods."""
    inside = (time >= first) & (time <= last)
    t = np.concatenate(([first], time[inside], [last]))
    v = np.interp(t, time, volts)
    kernel = v * np.exp(-2j * math.pi * freq * (t - first))
    coefficient = np.sum((kernel[1:] + kernel[:-1]) / 2 * np.diff(t))
    if abs(coefficient) < 1e-30:
        raise WaveError("the signal has no fundamental")
    # A delayed sine sin(w(t - d)) has angle -w d - 90 deg, so the lag is minus the angle less 90 deg.
    return (-math.degrees(cmath.phase(coefficient)) - 90.0) % 360.0


def edge_lag(time, volts, level, freq, first, last, edge="rise"):
    """Phase lag in degrees of the mean crossing of edge over [first, last], against time first."""
    times = crossings(time, volts, level, edge, first, last)
    if len(times) < 2:
        raise WaveError(f"only {len(times)} {edge} crossings to take a phase from")
    angles = np.exp(1j * 2 * math.pi * freq * (times - first))
    return math.degrees(cmath.phase(np.mean(angles))) % 360.0


def relative(lags, reference=0):
    """Lags against that of tap reference, in 0 to 360 deg."""
    return [(lag - lags[reference]) % 360.0 for lag in lags]


def step_errors(lags):
    """(worst |step - 30 deg|, taps sorted by lag, steps) for the 12 taps' lags."""
    if len(lags) != TAPS:
        raise WaveError(f"{len(lags)} lags given, {TAPS} wanted")
    rel = relative(lags)
    order = sorted(range(TAPS), key=lambda k: rel[k])
    steps = [(rel[order[(n + 1) % TAPS]] - rel[order[n]]) % 360.0 for n in range(TAPS)]
    return max(abs(step - 360.0 / TAPS) for step in steps), order, steps


def order_error(lags, order=None):
    """Worst |step - 30 deg| along order (default: the wanted order), each step taken as 0 to 360 deg.

    A tap out of its place gives a step near 330 deg, so a wrong winding reads as a large error."""
    order = order or wanted_order()
    rel = relative(lags)
    steps = [(rel[order[(n + 1) % TAPS]] - rel[order[n]]) % 360.0 for n in range(TAPS)]
    return max(abs(step - 360.0 / TAPS) for step in steps)


def wound(lags, tolerance=15.0):
    """Whether the taps show the wanted winding: lag 210 deg a stage, each within tolerance."""
    rel = relative(lags)
    return all(abs((rel[k] - LAG_DEG * k + 180.0) % 360.0 - 180.0) <= tolerance for k in range(TAPS))


def settle_time(time, nodes, level, swing, start, tolerance=0.02, settled_periods=3):
    """Time after start from which every node runs at one common frequency at full swing.

    nodes is a list of voltage arrays. A period counts as settled when its length is within
    tolerance of the common final period and the node spans at least swing over it. The result
    is the end of the last unsettled period of any node, or nan if some node never settles or
    shows fewer than settled_periods periods after it."""
    finals = []
    periods = []
    for volts in nodes:
        edges = crossings(time, volts, level, "rise", start)
        if len(edges) < MIN_EDGES:
            return math.nan
        periods.append(edges)
        finals.append(np.median(np.diff(edges[-5:])))
    common = float(np.median(finals))
    if max(abs(final - common) / common for final in finals) > tolerance:
        return math.nan
    latest = start
    for volts, edges in zip(nodes, periods):
        for a, b in zip(edges[:-1], edges[1:]):
            inside = (time >= a) & (time <= b)
            span = volts[inside].max() - volts[inside].min() if inside.any() else 0.0
            if abs((b - a) - common) / common > tolerance or span < swing:
                latest = max(latest, b)
        if edges[-1] - latest < settled_periods * common:
            return math.nan
    return latest - start


def tap_lags(time, taps, level, start, stop, kind="fundamental"):
    """Lags of every tap over the whole periods of the first tap in [start, stop], by fundamental or rising edge."""
    first, last, freq = whole_periods(time, taps[0], level, start, stop)
    if kind == "fundamental":
        return [fundamental_lag(time, tap, freq, first, last) for tap in taps]
    if kind == "rise":
        return [edge_lag(time, tap, level, freq, first, last) for tap in taps]
    raise ValueError(f"kind is fundamental or rise, not {kind}")
