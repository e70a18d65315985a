"""Reported frequency against the transient"""

WINDOW_TWELFTHS = 12


def reported_frequency(periods_x12, window):
    """Frequency that the controller reports for a count of twelfths in a window of seconds."""
    if window <= 0:
        raise ValueError("the window must be longer than zero")
    return periods_x12 / (WINDOW_TWELFTHS * window)


def error_pct(reported, measured):
    """|reported - measured| in percent of measured."""
    if measured <= 0:
        raise ValueError("the measured frequency must be positive")
    return abs(reported - measured) / measured * 100.0


def word(bits, high=0.6):
    """The integer of a list of bit voltages, least significant first."""
    return sum(1 << n for n, volts in enumerate(bits) if volts > high)
