#!/usr/bin/env python3
# ----------------------------------------------------------------------
# post.py   figures of the feschop transient benches
# ----------------------------------------------------------------------
"""Reads wave.dat and params.txt that a bench deck wrote in its run folder
and prints the bench's figures.  Usage: post.py BENCH [RUN_FOLDER]."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import fesmeas  # noqa: E402
from fesmeas import MeasurementError, print_figure  # noqa: E402

NOMINAL_GAIN = 100.0     # Cin over Cfb, refers the output offset to the input
WAKE_BUDGET = 50e-6      # read point after power-down release
SETTLE_BAND = 0.01       # wake-up band, a fraction of the final output
CONVERGENCE_READS = 3    # periods between the two ripple reads of the offset deck
CONVERGENCE_FLOOR = 1e-3 # ripple a settled loop may keep, V


def open_circuit(params, reversed_bridge=False):
    upper, lower = params["r_upper"], params["r_lower"]
    reference_upper, reference_lower = params["r_ref_upper"], params["r_ref_lower"]
    if reversed_bridge:
        upper, lower = lower, upper
        reference_upper, reference_lower = reference_lower, reference_upper
    return fesmeas.bridge_open_circuit(params["vdd_bench"], upper, lower,
                                       reference_upper, reference_lower)


def ripple_figures(time, outd, end, period, suffix):
    """Ripple peak of the period that ends at 'end', and its square-wave part.

    The peak holds the glitch at each chopper edge as well as the square
    wave in step with the phases. The square-wave part is half the
    difference of the two half-period averages, which is what an OTA
    offset leaves and what the ripple-reduction loop removes.
    """
    peak = fesmeas.ripple_peak(time, outd, end, period)
    print_figure(f"ripple{suffix}_mv", peak * 1e3)
    print_figure(f"ripple_square{suffix}_mv", square_ripple(time, outd, end, period) * 1e3)
    return peak


def square_ripple(time, outd, end, period):
    """Half the difference of the two half-period averages."""
    first = fesmeas.window_average(time, outd, end - period, end - period / 2)
    second = fesmeas.window_average(time, outd, end - period / 2, end)
    return abs(first - second) / 2


def segment(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise MeasurementError(f"no data between {start:g} and {stop:g}")
    return time[keep], values[keep]


def first_fall(time, values, threshold, after):
    """Time of the first falling crossing of threshold after 'after'."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if values[index - 1] >= threshold > values[index]:
            fraction = (values[index - 1] - threshold) / (values[index - 1] - values[index])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise MeasurementError(f"no falling crossing of {threshold:g} after {after:g}")


def first_rise(time, values, threshold, after):
    return first_fall(time, -values, -threshold, after)


def nearest(time, moment):
    return min(range(len(time)), key=lambda i: abs(time[i] - moment))


def release_figures(time, wave, release, stop, period, half, suffix=""):
    """Wake-up time and the read at the wake-up budget for one release."""
    seg_time, seg_out = segment(time, wave["outd"], release - period, stop)
    settle, _ = fesmeas.settling_time(seg_time, seg_out, release, period, SETTLE_BAND)
    read = fesmeas.period_average(time, wave["outd"], release + WAKE_BUDGET, period)
    reset_end = first_fall(time, wave["rst"], half, release)
    print_figure(f"t_wake{suffix}_us", settle * 1e6)
    print_figure(f"reset{suffix}_us", (reset_end - release) * 1e6)
    return settle, read


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------
def wake(folder):
    names = ["outd", "sumcm", "rst", "outp", "outn", "pairvsd"]
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", names)
    params = fesmeas.read_params(folder / "params.txt",
                                 ["t_rel_a", "t_off_a", "t_rel_b", "t_period", "vdd_bench",
                                  "r_upper", "r_lower", "r_ref_upper", "r_ref_lower"])
    period = params["t_period"]
    half = params["vdd_bench"] / 2

    releases = {"a": (params["t_rel_a"], params["t_off_a"]),
                "b": (params["t_rel_b"], time[-1])}
    settle = {}
    reads = {}
    for phase, (release, stop) in releases.items():
        settle[phase], reads[phase] = release_figures(time, wave, release, stop, period, half,
                                                      f"_{phase}")
        reset_end = first_fall(time, wave["rst"], half, release)
        index = nearest(time, reset_end)
        print_figure(f"sum_cm_release_{phase}_mv", wave["sumcm"][index] * 1e3)
        print_figure(f"pair_vsd_release_{phase}_mv", wave["pairvsd"][index] * 1e3)

    print_figure("t_wake_us", fesmeas.worst(settle["a"], settle["b"]) * 1e6)
    print_figure("read_gain_db", fesmeas.gain_db(reads["a"], reads["b"],
                                                 open_circuit(params), open_circuit(params, True)))


def wake_release(folder):
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", ["outd", "rst", "outp", "outn"])
    params = fesmeas.read_params(folder / "params.txt", ["t_rel", "t_period", "vdd_bench"])
    period = params["t_period"]
    release = params["t_rel"]
    release_figures(time, wave, release, time[-1], period, params["vdd_bench"] / 2)
    _, outp = segment(time, wave["outp"], release + WAKE_BUDGET, time[-1])
    _, outn = segment(time, wave["outn"], release + WAKE_BUDGET, time[-1])
    print_figure("out_high_v", max(outp.max(), outn.max()))
    print_figure("out_low_v", min(outp.min(), outn.min()))


def gain(folder):
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", ["outd", "outp", "outn", "crd"])
    params = fesmeas.read_params(folder / "params.txt",
                                 ["t_rel", "t_flip", "t_period", "vdd_bench",
                                  "r_upper", "r_lower", "r_ref_upper", "r_ref_lower"])
    period = params["t_period"]
    positive = fesmeas.period_average(time, wave["outd"], params["t_flip"], period, 2)
    negative = fesmeas.period_average(time, wave["outd"], time[-1], period, 2)
    vin_positive = open_circuit(params)
    vin_negative = open_circuit(params, True)
    _, outp = segment(time, wave["outp"], params["t_rel"] + 4 * period, time[-1])
    _, outn = segment(time, wave["outn"], params["t_rel"] + 4 * period, time[-1])
    ripple_positive = ripple_figures(time, wave["outd"], params["t_flip"], period, "_pos")
    ripple_negative = ripple_figures(time, wave["outd"], time[-1], period, "_neg")

    print_figure("vin_oc_mv", vin_positive * 1e3)
    print_figure("out_high_v", max(outp.max(), outn.max()))
    print_figure("out_low_v", min(outp.min(), outn.min()))
    print_figure("crd_pos_mv", fesmeas.period_average(time, wave["crd"], params["t_flip"], period) * 1e3)
    print_figure("crd_neg_mv", fesmeas.period_average(time, wave["crd"], time[-1], period) * 1e3)
    print_figure("ripple_fs_mv", fesmeas.worst(ripple_positive, ripple_negative) * 1e3)
    print_figure("gain_db", fesmeas.gain_db(positive, negative, vin_positive, vin_negative))


def offset(folder):
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", ["outd", "outp", "outn", "rrlen"])
    params = fesmeas.read_params(folder / "params.txt", ["t_rel", "t_period", "vdd_bench"])
    period = params["t_period"]
    average = fesmeas.period_average(time, wave["outd"], time[-1], period, 4)
    _, outp = segment(time, wave["outp"], time[-1] - 4 * period, time[-1])
    _, outn = segment(time, wave["outn"], time[-1] - 4 * period, time[-1])
    vos = average / NOMINAL_GAIN

    # the two reads sit 3 and 6 periods after RRLEN rises
    enable = first_rise(time, wave["rrlen"], params["vdd_bench"] / 2, params["t_rel"])
    early_end = time[-1] - CONVERGENCE_READS * period
    if early_end < enable + 2 * period:
        raise MeasurementError(f"RRLEN rises at {enable:g}, too late for the early ripple read")
    ripple_figures(time, wave["outd"], early_end, period, "_early")
    ripple_figures(time, wave["outd"], time[-1], period, "_rest")
    # The loop acts on the square-wave part. The glitch at each edge has
    # one sign at both edges of a period, so no loop on the chopper phases
    # can reach it, and it would hold the ratio near 1 in a settled loop.
    early = square_ripple(time, wave["outd"], early_end, period)
    late = square_ripple(time, wave["outd"], time[-1], period)

    print_figure("vos_uv", vos * 1e6)
    print_figure("rrlen_us", (enable - params["t_rel"]) * 1e6)
    print_figure("out_high_v", max(outp.max(), outn.max()))
    print_figure("out_low_v", min(outp.min(), outn.min()))
    print_figure("convergence", fesmeas.convergence_ratio(early, late, CONVERGENCE_FLOOR))
    print_figure("vos_abs_uv", abs(vos) * 1e6)


def power(folder):
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", ["i_ip", "i_bridge"])
    params = fesmeas.read_params(folder / "params.txt", ["t_rel", "t_period", "vdd_bench"])
    period = params["t_period"]
    vdd = params["vdd_bench"]
    active = fesmeas.period_average(time, wave["i_ip"], time[-1], period, 4)
    down = fesmeas.window_average(time, wave["i_ip"], params["t_rel"] - period, params["t_rel"] - 1e-9)
    bridge = fesmeas.period_average(time, wave["i_bridge"], time[-1], period, 4)

    print_figure("i_ip_ua", active * 1e6)
    print_figure("i_bridge_ua", bridge * 1e6)
    print_figure("i_pd_na", down * 1e9)
    print_figure("p_active_uw", active * vdd * 1e6)


def testgain(folder):
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", ["outd", "busy", "atest", "apan"])
    params = fesmeas.read_params(folder / "params.txt",
                                 ["t_rel", "t_strobe", "t_period", "hold", "vdd_bench",
                                  "r_upper", "r_lower", "r_ref_upper", "r_ref_lower"])
    period = params["t_period"]
    hold = params["hold"] * period
    step = open_circuit(params)

    # the sequence starts where busy rises after the strobe
    start = first_rise(time, wave["busy"], params["vdd_bench"] / 2, params["t_strobe"])
    normal = fesmeas.period_average(time, wave["outd"], params["t_strobe"], period)
    shorted = fesmeas.period_average(time, wave["outd"], start + hold, period)
    stopped = fesmeas.window_average(time, wave["outd"], start + 2 * hold - period / 2, start + 2 * hold)
    stepped = fesmeas.window_average(time, wave["outd"], start + 3 * hold - period / 2, start + 3 * hold)
    atest_stop = fesmeas.window_average(time, wave["atest"], start + 2 * hold - period / 2, start + 2 * hold)
    atest_step = fesmeas.window_average(time, wave["atest"], start + 3 * hold - period / 2, start + 3 * hold)
    residual = fesmeas.window_average(time, wave["apan"], start + 2 * hold - period / 2, start + 2 * hold)

    normal_db = fesmeas.gain_db(normal, shorted, step, 0.0)
    test_db = fesmeas.gain_db(stepped, stopped, step, 0.0)
    print_figure("vin_step_mv", step * 1e3)
    print_figure("strobe_to_busy_us", (start - params["t_strobe"]) * 1e6)
    print_figure("normal_gain_db", normal_db)
    print_figure("test_gain_db", test_db)
    # ATEST carries OUTP alone, which moves by half of the differential step
    print_figure("atest_gain_db", fesmeas.gain_db(2 * atest_step, 2 * atest_stop, step, 0.0))
    print_figure("ap_an_stop_pct", residual / step * 100)
    print_figure("delta_db", abs(test_db - normal_db))


def window(folder):
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", ["outd", "i_ip"])
    params = fesmeas.read_params(folder / "params.txt",
                                 ["t_rel_1", "t_rel_2", "t_off_2", "t_period", "vdd_bench",
                                  "r_upper", "r_lower", "r_ref_upper", "r_ref_lower"])
    period = params["t_period"]
    first = fesmeas.period_average(time, wave["outd"], params["t_rel_1"] + WAKE_BUDGET, period)
    second = fesmeas.period_average(time, wave["outd"], params["t_rel_2"] + WAKE_BUDGET, period)
    vin_first = open_circuit(params, True)
    vin_second = open_circuit(params)
    duty_cycled = fesmeas.window_average(time, wave["i_ip"], params["t_rel_2"], time[-1])

    print_figure("read_first_mv", first * 1e3)
    print_figure("read_second_mv", second * 1e3)
    print_figure("p_window_uw", duty_cycled * params["vdd_bench"] * 1e6)
    print_figure("read_gain_db", fesmeas.gain_db(second, first, vin_second, vin_first))


BENCHES = {"wake": wake, "wake_release": wake_release, "gain": gain, "offset": offset, "power": power,
           "testgain": testgain, "window": window}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"post.py: no run folder '{folder}'", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
