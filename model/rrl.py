# ----------------------------------------------------------------------
# rrl.py   ripple-reduction loop time constant, floor, noise and power
# ----------------------------------------------------------------------
import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def ripple_factor(beta, period, tau):
    """g / beta = tanh(T / (4 tau)) / beta

    Peak output ripple per volt of OTA offset, the ripple peak of the
    main loop (ripple.ripple_peak) taken for 1 V.
    """
    if not beta > 0 or not tau > 0:
        raise ValueError("beta and tau must be positive")
    return math.tanh(period / (4.0 * tau)) / beta


def time_constant(k_rrl, ripple_gain, gm4_ratio):
    """tau_rrl = 1 / (k_rrl (g/beta) (gm4/gm1)), in chopper periods

    k_rrl is the integrator's change of CRP-CRN in one period per volt of
    differential square-wave ripple amplitude (4 Cs/Cint by design).  A
    change dV of CRP-CRN moves the offset that the pair sees by
    (gm4/gm1) dV, and the ripple by (g/beta) times that, so the ripple
    falls by the fraction 1/tau_rrl in each period.
    """
    loop = k_rrl * ripple_gain * gm4_ratio
    if not loop > 0:
        raise ValueError("the loop gain a period must be positive")
    return 1.0 / loop


def injection_ripple(drift, k_rrl, vos3):
    """V_inj = dV_0 / k_rrl - V_os3

    dV_0 is the integrator's change of CRP-CRN in one period with no
    ripple at its input.  Gm3's offset V_os3 alone gives k_rrl V_os3 (CHr
    moves Cs between inputs that sit V_os3 apart), and what is left is
    CHr's injection, here referred to a ripple amplitude the same way.
    """
    if not k_rrl > 0:
        raise ValueError("k_rrl must be positive")
    return drift / k_rrl - vos3


def ripple_floor(vos3, injection):
    """V_floor = |V_os3 + V_inj|

    The loop settles where the ripple's drive on the integrator cancels
    the drift of Gm3's offset and CHr's injection, with their signs.
    """
    return abs(vos3 + injection)


def ripple_after_loop(peak, floor, periods, tau_rrl):
    """V(n) = V_floor + (V_0 - V_floor) exp(-n / tau_rrl)

    Ripple peak n periods after RRLEN rises, from the uncorrected peak V_0
    down to the floor.  V_0 and V_floor are magnitudes.  Their relative
    sign is not known, and the same sign is the larger of the two while
    V_0 exceeds the floor.
    """
    if not tau_rrl > 0 or periods < 0:
        raise ValueError("tau_rrl must be positive and the read may not precede RRLEN")
    if peak < 0 or floor < 0:
        raise ValueError("peak and floor are magnitudes")
    return floor + (peak - floor) * math.exp(-periods / tau_rrl)


def degenerated_current_noise(gm, resistance, gamma, temperature):
    """i_n^2 = 4 k T (gamma gm + gm^2 R) / (1 + gm R)^2, A^2/Hz, one side

    Channel noise 4 k T gamma gm and the degeneration resistor's
    4 k T / R both reach the drain through the source feedback.  With
    G = gm / (1 + gm R) this is 4 k T G (gamma + gm R) / (1 + gm R).
    """
    if not gm > 0 or resistance < 0:
        raise ValueError("gm must be positive and R not negative")
    loop = 1.0 + gm * resistance
    return 4.0 * BOLTZMANN * temperature * (gamma * gm + gm**2 * resistance) / loop**2


def gm4_input_noise(current_noise, gm1):
    """v_n4 = sqrt(2 i_n^2) / gm1, V/rtHz at the amplifier's input

    The two sides of Gm4 add their noise at D1P and D1N, where the input
    pair turns a differential input v into a current gm1 v.
    """
    if not gm1 > 0:
        raise ValueError("gm1 must be positive")
    return math.sqrt(2.0 * current_noise) / gm1


def gm4_input_noise_bound(gm4_ratio, gm1, temperature):
    """v_n4^2 <= 8 k T (gm4/gm1) / gm1

    With gamma at most 1, the factor (gamma + gm R)/(1 + gm R) is at most
    one, so each side's noise is at most 4 k T G with G = (gm4/gm1) gm1.
    This bound needs only the measured ratio.
    """
    if not gm4_ratio > 0:
        raise ValueError("gm4/gm1 must be positive")
    return gm4_input_noise(4.0 * BOLTZMANN * temperature * gm4_ratio * gm1, gm1)


def noise_share(part, total):
    """Share of the power density: (v_part / v_total)^2"""
    if not total > 0:
        raise ValueError("the total density must be positive")
    return (part / total) ** 2


def rrl_current(block_current, gm4_tail):
    """I_RRL = I_fes_rrl + I_tail4, fes_rrl's supply and Gm4's tail in fes_ota"""
    return block_current + gm4_tail


def rrl_power(vdd, current):
    """P_RRL = VDD I_RRL"""
    return vdd * current
