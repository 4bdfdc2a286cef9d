# ----------------------------------------------------------------------
# gain.py   closed-loop gain of the chopped capacitive amplifier
# ----------------------------------------------------------------------
import math


def summing_capacitance(cin, cfb, cp, cgd_net, a1):
    """Total capacitance at a summing node at the loop's DC.

    C_sum = Cin + Cfb + Cp + Cgd_net * A1

    Cp is the node's own capacitance with the first-stage outputs held.
    Cgd_net is the gate-drain capacitance of the input pair less that of
    its cross-coupled neutralisation, and the first stage multiplies it by
    its gain A1 (Miller).  An over-neutralised pair has Cgd_net < 0.
    """
    return cin + cfb + cp + cgd_net * a1


def feedback_factor(cin, cfb, cp, cgd_net=0.0, a1=0.0):
    """beta = Cfb / C_sum"""
    return cfb / summing_capacitance(cin, cfb, cp, cgd_net, a1)


def held_gain(cin, cfb, cp, a0, cgd_net=0.0, a1=0.0):
    """Gain with the choppers held.

    G = (Cin / Cfb) / (1 + 1 / (A0 beta))
    """
    beta = feedback_factor(cin, cfb, cp, cgd_net, a1)
    return (cin / cfb) / (1.0 + 1.0 / (a0 * beta))


def chopped_first_stage_gain(a1, gm1, f_chop, c_d1):
    """First-stage gain with CHmid reversing its outputs.

    A1' = gm1 / (gm1 / A1 + 4 f_chop C_D1)

    Each edge reverses the first-stage outputs, so the charge 2 V_D C_D1
    is drawn twice a period.  To the first stage this is a resistance of
    1 / (4 f_chop C_D1) beside its own output resistance A1 / gm1.  The
    open-loop gain A0 falls in the same ratio.
    """
    return gm1 / (gm1 / a1 + 4.0 * f_chop * c_d1)


def switched_capacitor_loss(f_chop, resistance, charge_capacitance):
    """Fraction of a plate's period-averaged level lost at the chopper edges.

    eps = 4 f_chop R C

    Each edge reverses the plate's level by 2 V, so the charge 2 V C
    flows through R, twice a period.  Averaged over whole periods the
    plate then stands R 4 f_chop C V below its source.  This is the drop
    of V across R over the switched-capacitor resistance 1 / (4 f_chop C),
    however fast the plate settles.
    """
    return 4.0 * f_chop * resistance * charge_capacitance


def chopped_gain(held, input_loss, feedback_loss):
    """Gain averaged over whole chopper periods.

    G_chop = G_held (1 - eps_in) / (1 - eps_fb)

    eps_in: the input plates (AP, AN) lag the bridge, which lowers the
    charge on Cin.  eps_fb: the feedback plates (FP, FN) lag the output,
    which lowers the charge on Cfb, so the output rises to make up.
    """
    return held * (1.0 - input_loss) / (1.0 - feedback_loss)


def to_db(ratio):
    if not ratio > 0:
        raise ValueError(f"gain {ratio:g} is not positive")
    return 20.0 * math.log10(ratio)
