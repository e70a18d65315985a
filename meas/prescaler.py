"""Read margins of the prescaler state against the fine-phase boundaries"""

import numpy as np

from .mesh import crossings
from .wave import WaveError


def changes(time, bits, level, start, stop):
    """Sorted times at which any of the bits crosses level, either way, inside [start, stop]."""
    found = [crossings(time, volts, level, edge, start, stop) for volts in bits for edge in ("rise", "fall")]
    return np.sort(np.concatenate(found))


def gaps(changes_at, before, after):
    """For each change, the time since the last edge of before and until the next edge of after.

    Changes with no such edge on both sides are left out."""
    since, until = [], []
    for moment in changes_at:
        last = before[before <= moment]
        following = after[after > moment]
        if len(last) and len(following):
            since.append(moment - last[-1])
            until.append(following[0] - moment)
    return np.array(since), np.array(until)


def read_margins(time, t0, t6, s_bits, h_bits, level, start, stop):
    """Gaps in seconds between each prescaler change and the fine-phase boundaries around it.

    s changes after t6 rises and s_half after t6 falls. s_after is how long after the rise
    of t6 that s changed, s_before how long before the next rise of t0, h_after how long
    after the rise of t0 that s_half changed and h_before how long before the next rise of
    t6. The controller reads s up to the rise of t11 (r = 5), a twelfth before t6, and
    s_half from there to the next rise of t0, so its margins at t11 are s_after plus a
    twelfth and h_before less a twelfth."""
    t0_rise = crossings(time, t0, level, "rise", start, stop)
    t6_rise = crossings(time, t6, level, "rise", start, stop)
    t6_fall = crossings(time, t6, level, "fall", start, stop)
    if min(len(t0_rise), len(t6_rise), len(t6_fall)) < 3:
        raise WaveError("fewer than three edges of t0 or t6 to time the prescaler against")
    s_changes = changes(time, s_bits, level, t6_rise[0], t6_rise[-1])
    h_changes = changes(time, h_bits, level, t0_rise[0], t0_rise[-1])
    if len(s_changes) < 2 or len(h_changes) < 2:
        raise WaveError(f"the prescaler changed {len(s_changes)} and {len(h_changes)} times: it does not divide")
    s_after, s_before = gaps(s_changes, t6_rise, t0_rise)
    h_after, h_before = gaps(h_changes, t0_rise, t6_rise)
    period = float(np.mean(np.diff(t6_rise)))
    high = [fall - rise for rise in t6_rise for fall in t6_fall[t6_fall > rise][:1]]
    delay_s = [change - rise for change in s_changes for rise in t6_rise[t6_rise <= change][-1:]]
    delay_h = [change - fall for change in h_changes for fall in t6_fall[t6_fall <= change][-1:]]
    return {
        "period": period,
        "duty": float(np.mean(high)) / period,
        "delay_s": float(np.mean(delay_s)),
        "delay_h": float(np.mean(delay_h)),
        "s_after": float(s_after.min()),
        "s_before": float(s_before.min()),
        "h_after": float(h_after.min()),
        "h_before": float(h_before.min()),
    }


def division(time, clock, output, level, start):
    """Rising clock edges per rising output edge, over whole output periods after start."""
    edges = crossings(time, output, level, "rise", start)
    if len(edges) < 2:
        raise WaveError(f"only {len(edges)} rising output edges after {start:.3g} s")
    clocks = crossings(time, clock, level, "rise", edges[0], edges[-1])
    # An edge of the clock at the first output edge counts, one at the last does not
    clocks = clocks[clocks < edges[-1]]
    return len(clocks) / (len(edges) - 1)
