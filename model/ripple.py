# ----------------------------------------------------------------------
# ripple.py   chopper ripple and the output swing it leaves
# ----------------------------------------------------------------------
import math


def loop_time_constant(beta, gbw):
    """tau = 1 / (2 pi beta GBW), the closed loop's single pole."""
    if not beta > 0 or not gbw > 0:
        raise ValueError("beta and GBW must be positive")
    return 1.0 / (2.0 * math.pi * beta * gbw)


def ripple_peak(vos, beta, period, tau):
    """Peak of the offset ripple about the output's average.

    V_peak = (|Vos| / beta) tanh(T / (4 tau))

    CHmid demodulates the OTA offset Vos into a square wave of +-Vos/beta
    at the output, and the loop filters it with its time constant tau.  In
    steady state a half period of length T/2 swings the output between
    +-V tanh(T / (4 tau)).
    """
    return abs(vos) / beta * math.tanh(period / (4.0 * tau))


def swing_margin(swing_high, swing_low, full_scale, ripple):
    """Room left between the output and the narrower side of its swing.

    margin = min(V_high, -V_low) - (V_fs + V_ripple)

    V_high and V_low are the differential output levels at which the
    transistors stop following, V_fs the full-scale output.
    """
    if not swing_high > 0 or not swing_low < 0:
        raise ValueError("the swing must straddle zero")
    return min(swing_high, -swing_low) - (full_scale + ripple)
