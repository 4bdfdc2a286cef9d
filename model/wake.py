# ----------------------------------------------------------------------
# wake.py   wake-up from power-down to a settled period average
# ----------------------------------------------------------------------
import math


def average_settling_time(tau, period, tolerance):
    """Time after the reset ends until the one-period average settles.

    The output rises as V (1 - exp(-t/tau)).  Its average over [t - T, t]
    is V [1 - (tau/T) (exp(T/tau) - 1) exp(-t/tau)], which lies within
    the tolerance once

    t = tau ln((tau/T) (exp(T/tau) - 1) / tolerance)

    and never before one whole period has passed.
    """
    if not tau > 0 or not period > 0 or not 0 < tolerance < 1:
        raise ValueError("tau, period and tolerance out of range")
    spread = tau / period * math.expm1(period / tau)
    return max(period, tau * math.log(spread / tolerance))


def wake_time(reset, bias_start, tau, period, tolerance):
    """t_wake = max(reset, bias start) + settling of the period average.

    The reference starts inside the wake reset, and the loop only begins
    to settle when the reset releases the summing nodes.
    """
    return max(reset, bias_start) + average_settling_time(tau, period, tolerance)
