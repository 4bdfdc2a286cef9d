# ----------------------------------------------------------------------
# evaluate.py   model figures from one parameter set
# ----------------------------------------------------------------------
from . import gain, noise, offset, power, ripple, rrl, wake

# the offset deck reads its ripple at rest this many periods after RRLEN
RIPPLE_READ_PERIODS = 6

# ---- keys of a sample run: ripple against swing ----
RIPPLE_KEYS = [
    "f_chop_hz", "cin_f", "cfb_f", "cp_f", "gbw_hz",
    "vos_ota_v", "swing_high_v", "swing_low_v", "full_scale_out_v",
    "k_rrl_per_period", "drift_rrl_v", "vos3_v", "gm4_ratio",
]

# ---- keys of a nominal run ----
REQUIRED = RIPPLE_KEYS + [
    "duty", "vdd_v", "a0_v_per_v", "cgd_net_f", "a1_v_per_v", "gm1_s", "c_d1_f",
    "r_bridge_ohm", "r_chin_ohm", "c_in_charge_f", "r_chfb_ohm", "c_fb_charge_f",
    "vos_stage2_v", "dq_chin_c", "vn_white_v_per_rthz", "vn_corner_hz",
    "reset_max_s", "bias_start_s", "settle_tolerance",
    "i_active_a", "i_powerdown_a", "awake_s", "window_s",
    "temperature_k", "i_rrl_block_a", "i_tail4_a",
]


def evaluate_ripple(p):
    period = 1.0 / p["f_chop_hz"]
    # The first stage's gain has fallen to a few tens at the loop's
    # crossover, so the pair's Miller term is left out of the loop's beta.
    beta = gain.feedback_factor(p["cin_f"], p["cfb_f"], p["cp_f"])
    tau = ripple.loop_time_constant(beta, p["gbw_hz"])
    peak = ripple.ripple_peak(p["vos_ota_v"], beta, period, tau)
    # The output carries the uncorrected peak until the RRL has acted,
    # so the swing margin stays on it.
    margin = ripple.swing_margin(p["swing_high_v"], p["swing_low_v"], p["full_scale_out_v"], peak)

    # ---- ripple-reduction loop ----
    k_rrl = p["k_rrl_per_period"]
    tau_rrl = rrl.time_constant(k_rrl, rrl.ripple_factor(beta, period, tau), p["gm4_ratio"])
    injection = rrl.injection_ripple(p["drift_rrl_v"], k_rrl, p["vos3_v"])
    floor = rrl.ripple_floor(p["vos3_v"], injection)
    read = rrl.ripple_after_loop(peak, floor, RIPPLE_READ_PERIODS, tau_rrl)
    return {"beta": beta, "tau_s": tau, "ripple_peak_v": peak, "swing_margin_v": margin,
            "tau_rrl_periods": tau_rrl, "injection_v": injection, "ripple_floor_v": floor,
            "ripple_read_v": read}


def evaluate(p):
    figures = evaluate_ripple(p)
    f_chop = p["f_chop_hz"]
    period = 1.0 / f_chop

    # ---- gain ----
    a1 = gain.chopped_first_stage_gain(p["a1_v_per_v"], p["gm1_s"], f_chop, p["c_d1_f"])
    a0 = p["a0_v_per_v"] * a1 / p["a1_v_per_v"]
    held = gain.held_gain(p["cin_f"], p["cfb_f"], p["cp_f"], a0, p["cgd_net_f"], a1)
    input_loss = gain.switched_capacitor_loss(f_chop, p["r_bridge_ohm"] + p["r_chin_ohm"],
                                              p["c_in_charge_f"])
    feedback_loss = gain.switched_capacitor_loss(f_chop, p["r_chfb_ohm"], p["c_fb_charge_f"])
    chopped = gain.chopped_gain(held, input_loss, feedback_loss)
    figures.update({
        "a1_chopped": a1,
        "settled_gain_db": gain.to_db(held),
        "input_loss": input_loss,
        "feedback_loss": feedback_loss,
        "gain_db": gain.to_db(chopped),
    })

    # ---- residual offset ----
    terms = [offset.chin_injection_offset(f_chop, p["r_bridge_ohm"] + p["r_chin_ohm"], p["dq_chin_c"]),
             offset.stage2_offset(p["vos_stage2_v"]),
             offset.duty_offset(p["vos_ota_v"], p["duty"])]
    figures["vos_residual_v"] = offset.residual_offset(terms)

    # ---- noise ----
    figures["vn_chopped_v_per_rthz"] = float(noise.chopped_density(
        [10.0], p["vn_white_v_per_rthz"], p["vn_corner_hz"], f_chop)[0] ** 0.5)

    # ---- wake-up ----
    figures["t_wake_s"] = wake.wake_time(p["reset_max_s"], p["bias_start_s"],
                                         figures["tau_s"], period, p["settle_tolerance"])

    # The held noise deck holds the RRL in its reset, so its white level
    # already carries Gm4. Gm4's part is a figure of its own.
    vn_gm4 = rrl.gm4_input_noise_bound(p["gm4_ratio"], p["gm1_s"], p["temperature_k"])
    figures["vn_gm4_v_per_rthz"] = vn_gm4
    figures["gm4_noise_share"] = rrl.noise_share(vn_gm4, p["vn_white_v_per_rthz"])

    # ---- power ----
    figures["p_active_w"] = p["vdd_v"] * p["i_active_a"]
    figures["i_rrl_a"] = rrl.rrl_current(p["i_rrl_block_a"], p["i_tail4_a"])
    figures["p_rrl_w"] = rrl.rrl_power(p["vdd_v"], figures["i_rrl_a"])
    figures["p_window_w"] = power.window_power(p["vdd_v"], p["i_active_a"], p["i_powerdown_a"],
                                               p["awake_s"], p["window_s"])
    return figures
