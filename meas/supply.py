"""Supply current"""

import numpy as np

from .wave import WaveError


def mean_draw(time, source_current, first, last):
    """Mean current that a load draws from a voltage source over [first, last].

    ngspice gives a source's current into its positive node, so a load draws a negative one."""
    if last <= first:
        raise WaveError("the span to average over is empty")
    inside = (time > first) & (time < last)
    t = np.concatenate(([first], time[inside], [last]))
    i = np.interp(t, time, source_current)
    return -float(np.trapezoid(i, t)) / (last - first)


def rms(time, values, first, last):
    """Root mean square of values over [first, last]."""
    if last <= first:
        raise WaveError("the span to average over is empty")
    inside = (time > first) & (time < last)
    t = np.concatenate(([first], time[inside], [last]))
    v = np.interp(t, time, values)
    return float(np.sqrt(np.trapezoid(v * v, t) / (last - first)))
