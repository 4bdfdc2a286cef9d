# ----------------------------------------------------------------------
# power.py   average supply power of a duty-cycled window
# ----------------------------------------------------------------------


def window_power(vdd, active_current, powerdown_current, awake, window):
    """P = VDD (I_active t_awake + I_pd (T_window - t_awake)) / T_window"""
    if not 0 < awake <= window:
        raise ValueError("the awake time must lie within the window")
    return vdd * (active_current * awake + powerdown_current * (window - awake)) / window
