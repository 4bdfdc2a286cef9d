# ----------------------------------------------------------------------
# offset.py   residual input offset of the chopped amplifier
# ----------------------------------------------------------------------


def chin_injection_offset(f_chop, source_resistance, charge_mismatch):
    """V = f_chop R_s dq

    dq is the charge that the input chopper pushes back into the bridge in
    one period, out of INP less out of INN, at a balanced input.  Each
    plate sees its pin through R_s (bridge and switch) in either phase, so
    the average drop f_chop R_s dq stands at the input as a DC error.
    """
    return f_chop * source_resistance * charge_mismatch


def chmid_injection_offset(f_chop, charge_mismatch, gm1):
    """V = 2 f_chop dq / gm1

    Charge injected by CHmid into the first-stage outputs, demodulated
    twice a period, is a current that the pair must cancel.
    """
    return 2.0 * f_chop * charge_mismatch / gm1


def stage2_offset(vos_stage2_input):
    """The second stage's offset, referred to the input through A1.

    CHmid sits ahead of the second stage, so this term is not chopped.
    The bench hands it over already divided by A1.
    """
    return vos_stage2_input


def duty_offset(vos_ota, duty):
    """V = 1.1 Vos (2D - 1)

    The summing nodes have no DC restore, so a clock duty D other than
    one half leaves a fraction of the OTA offset at the input.
    """
    return 1.1 * vos_ota * (2.0 * duty - 1.0)


def residual_offset(terms):
    """Sum of the terms above, with their signs."""
    return sum(terms)
