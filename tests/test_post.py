# ----------------------------------------------------------------------
# test_post.py   bench figures from synthetic waveforms
# ----------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402

PERIOD = 10e-6
VDD = 1.08
LOWER = 10e3 * (0.5 + 5e-3 / VDD)
UPPER = 10e3 - LOWER


def chopped(time, ripple):
    phase = np.floor(time / (PERIOD / 2)).astype(int) % 2
    return ripple * np.where(phase == 0, 1.0, -1.0)


def settle(time, start, tau):
    return np.where(time > start, 1.0 - np.exp(-(time - start) / tau), 0.0)


def write_run(folder, time, columns, params):
    rows = []
    for index, moment in enumerate(time):
        fields = []
        for values in columns:
            fields += [f"{moment:.12e}", f"{values[index]:.12e}"]
        rows.append(" ".join(fields))
    (folder / "wave.dat").write_text("\n".join(rows) + "\n")
    (folder / "params.txt").write_text(
        "".join(f"{name} = {value:.10e}\n" for name, value in params.items()))


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def bridge(params):
    params.update(vdd_bench=VDD, r_upper=UPPER, r_lower=LOWER, r_ref_upper=5e3, r_ref_lower=5e3)
    return params


def test_gain_of_known_waveform(tmp_path, capsys):
    time = np.linspace(0, 220e-6, 44001)
    flip = 120e-6
    level = 0.48 * settle(time, 20e-6, 3e-6) - 0.96 * settle(time, flip, 3e-6)
    # ripple 0.1 V before the flip, 1 mV at the end
    outd = level + chopped(time, np.where(time < flip, 0.1, 1e-3))
    crd = np.where(time < flip, 0.02, -0.03)
    write_run(tmp_path, time, [outd, 0.55 + outd / 2, 0.55 - outd / 2, crd],
              bridge({"t_rel": 20e-6, "t_flip": flip, "t_period": PERIOD}))
    assert post.main(["post.py", "gain", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["vin_oc_mv"] == pytest.approx(5.0, rel=1e-9)
    # 0.96 V for 10 mV is a gain of 96
    assert result["gain_db"] == pytest.approx(20 * np.log10(96.0), abs=2e-3)
    assert result["out_high_v"] == pytest.approx(0.55 + 0.29, abs=2e-3)
    assert result["ripple_pos_mv"] == pytest.approx(100.0, abs=0.5)
    assert result["ripple_square_pos_mv"] == pytest.approx(100.0, abs=0.5)
    assert result["ripple_neg_mv"] == pytest.approx(1.0, abs=0.05)
    assert result["ripple_fs_mv"] == pytest.approx(100.0, abs=0.5)
    assert result["crd_pos_mv"] == pytest.approx(20.0, abs=0.05)
    assert result["crd_neg_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_gain_ripple_worst_in_either_order(tmp_path, capsys):
    time = np.linspace(0, 220e-6, 44001)
    flip = 120e-6
    level = 0.48 * settle(time, 20e-6, 3e-6) - 0.96 * settle(time, flip, 3e-6)
    outd = level + chopped(time, np.where(time < flip, 1e-3, 0.1))
    write_run(tmp_path, time, [outd, 0.55 + outd / 2, 0.55 - outd / 2, np.zeros_like(time)],
              bridge({"t_rel": 20e-6, "t_flip": flip, "t_period": PERIOD}))
    assert post.main(["post.py", "gain", str(tmp_path)]) == 0
    assert figures(capsys)["ripple_fs_mv"] == pytest.approx(100.0, abs=0.5)


def test_gain_with_swapped_output_fails(tmp_path, capsys):
    time = np.linspace(0, 220e-6, 44001)
    outd = -(0.48 * settle(time, 20e-6, 3e-6) - 0.96 * settle(time, 120e-6, 3e-6))
    write_run(tmp_path, time, [outd, outd, outd, outd],
              bridge({"t_rel": 20e-6, "t_flip": 120e-6, "t_period": PERIOD}))
    assert post.main(["post.py", "gain", str(tmp_path)]) == 1


def offset_run(folder, ripple, enable=60e-6):
    time = np.linspace(0, 120e-6, 24001)
    outd = -3.0e-3 + chopped(time, ripple(time))
    rrlen = np.where(time > enable, VDD, 0.0)
    write_run(folder, time, [outd, 0.55 + outd / 2, 0.55 - outd / 2, rrlen],
              {"t_rel": 20e-6, "t_period": PERIOD, "vdd_bench": VDD})
    return post.main(["post.py", "offset", str(folder)])


def test_offset_of_known_waveform(tmp_path, capsys):
    # ripple 20 mV until 80 us, then 0.5 mV
    assert offset_run(tmp_path, lambda time: np.where(time < 80e-6, 20e-3, 0.5e-3)) == 0
    result = figures(capsys)
    assert result["vos_uv"] == pytest.approx(-30.0, abs=0.5)
    assert result["vos_abs_uv"] == pytest.approx(30.0, abs=0.5)
    assert result["rrlen_us"] == pytest.approx(40.0, abs=0.01)
    assert result["ripple_early_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["ripple_rest_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["ripple_square_rest_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["convergence"] == pytest.approx(0.5 / 1.25, abs=0.01)


def test_offset_growing_ripple_fails_convergence(tmp_path, capsys):
    assert offset_run(tmp_path, lambda time: np.where(time < 95e-6, 3e-3, 6e-3)) == 0
    result = figures(capsys)
    assert result["ripple_early_mv"] == pytest.approx(3.0, abs=0.01)
    assert result["ripple_rest_mv"] == pytest.approx(6.0, abs=0.01)
    assert result["convergence"] > 1


def test_offset_convergence_ignores_edge_glitch(tmp_path, capsys):
    # a settled square wave of 0.2 mV under a 3 mV glitch after each edge
    def ripple(time):
        return 0.2e-3 + 0.0 * time

    time = np.linspace(0, 120e-6, 24001)
    glitch = np.where((time % (PERIOD / 2)) < 0.2e-6, 3e-3, 0.0)
    outd = -3.0e-3 + chopped(time, ripple(time)) + glitch
    rrlen = np.where(time > 60e-6, VDD, 0.0)
    write_run(tmp_path, time, [outd, 0.55 + outd / 2, 0.55 - outd / 2, rrlen],
              {"t_rel": 20e-6, "t_period": PERIOD, "vdd_bench": VDD})
    assert post.main(["post.py", "offset", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["ripple_rest_mv"] > 2.5
    assert result["ripple_square_rest_mv"] == pytest.approx(0.2, abs=0.01)
    assert result["convergence"] == pytest.approx(0.2 / 1.1, abs=0.01)


def test_offset_without_rrlen_rise_fails(tmp_path):
    assert offset_run(tmp_path, lambda time: np.full_like(time, 1e-3), enable=200e-6) == 1


def test_offset_with_late_rrlen_fails(tmp_path):
    assert offset_run(tmp_path, lambda time: np.full_like(time, 1e-3), enable=85e-6) == 1


def test_wake_takes_the_slower_release(tmp_path, capsys):
    time = np.linspace(0, 270e-6, 54001)
    release_a, off_a, release_b = 20e-6 + 1e-9, 131e-6, 160e-6 - 1e-9
    tau_a, tau_b = 4e-6, 2e-6
    reset_a, reset_b = 40e-6, 170e-6
    outd = np.where(time <= off_a, 0.5 * settle(time, reset_a, tau_a),
                    -0.5 * settle(time, reset_b, tau_b)) + chopped(time, 0.05)
    rst = np.where((time < reset_a) | ((time > off_a) & (time < reset_b)), VDD, 0.0)
    pair_vsd = 0.3 - 0.1 * (time > 100e-6)
    write_run(tmp_path, time, [outd, 0 * time, rst, outd, outd, pair_vsd],
              bridge({"t_rel_a": release_a, "t_off_a": off_a, "t_rel_b": release_b,
                      "t_period": PERIOD}))
    assert post.main(["post.py", "wake", str(tmp_path)]) == 0
    result = figures(capsys)
    tau_settle = {tau: tau * np.log(tau * (np.exp(PERIOD / tau) - 1) / (PERIOD * 0.01))
                  for tau in (tau_a, tau_b)}
    assert result["t_wake_a_us"] == pytest.approx((reset_a - release_a + tau_settle[tau_a]) * 1e6, abs=0.3)
    assert result["t_wake_b_us"] == pytest.approx((reset_b - release_b + tau_settle[tau_b]) * 1e6, abs=0.3)
    assert result["t_wake_us"] == max(result["t_wake_a_us"], result["t_wake_b_us"])
    assert result["reset_a_us"] == pytest.approx(20.0, abs=0.05)
    assert result["reset_b_us"] == pytest.approx(10.0, abs=0.05)
    assert result["pair_vsd_release_a_mv"] == pytest.approx(300.0, abs=1e-6)
    assert result["pair_vsd_release_b_mv"] == pytest.approx(200.0, abs=1e-6)
    def mean_settle(start, tau, release):
        low, high = release + 40e-6 - start, release + 50e-6 - start
        return 1 - tau / (high - low) * (np.exp(-low / tau) - np.exp(-high / tau))

    read_a = 0.5 * mean_settle(reset_a, tau_a, release_a)
    read_b = -0.5 * mean_settle(reset_b, tau_b, release_b)
    assert result["read_gain_db"] == pytest.approx(20 * np.log10((read_a - read_b) / 10e-3), abs=2e-3)


def test_wake_release_of_known_waveform(tmp_path, capsys):
    time = np.linspace(0, 131e-6, 26201)
    release, reset, tau = 20e-6 + 1e-9, 40e-6, 3e-6
    outd = 0.5 * settle(time, reset, tau) + chopped(time, 0.05)
    rst = np.where(time < reset, VDD, 0.0)
    outp = 0.6 + outd / 2
    outn = 0.6 - outd / 2
    write_run(tmp_path, time, [outd, rst, outp, outn],
              {"t_rel": release, "t_period": PERIOD, "vdd_bench": VDD})
    assert post.main(["post.py", "wake_release", str(tmp_path)]) == 0
    result = figures(capsys)
    tau_settle = tau * np.log(tau * (np.exp(PERIOD / tau) - 1) / (PERIOD * 0.01))
    assert result["t_wake_us"] == pytest.approx((reset - release + tau_settle) * 1e6, abs=0.3)
    assert result["reset_us"] == pytest.approx(20.0, abs=0.05)
    assert result["out_high_v"] == pytest.approx(0.6 + 0.275, abs=1e-3)
    assert result["out_low_v"] == pytest.approx(0.6 - 0.275, abs=1e-3)


def test_wake_release_that_never_settles_fails(tmp_path):
    time = np.linspace(0, 131e-6, 26201)
    outd = 0.5 * settle(time, 40e-6, 3e-6) + 1e3 * time
    rst = np.where(time < 40e-6, VDD, 0.0)
    write_run(tmp_path, time, [outd, rst, outd, outd],
              {"t_rel": 20e-6, "t_period": PERIOD, "vdd_bench": VDD})
    assert post.main(["post.py", "wake_release", str(tmp_path)]) == 1


def test_testgain_of_known_sequence(tmp_path, capsys):
    time = np.linspace(0, 260e-6, 52001)
    strobe, start, hold = 102e-6, 130e-6, 40e-6
    normal_out, test_out = 0.245, 0.25 * 10 ** (0.2 / 20)
    outd = np.full_like(time, normal_out) + chopped(time, 0.05)
    outd[(time > start) & (time <= start + hold)] = chopped(time, 0.05)[(time > start) & (time <= start + hold)]
    stop = (time > start + hold) & (time <= start + 2 * hold)
    step = (time > start + 2 * hold) & (time <= start + 3 * hold)
    outd[stop] = 0.1
    outd[step] = 0.1 + test_out
    busy = np.where((time > start) & (time < start + 3 * hold + 20e-6), VDD, 0.0)
    apan = np.where(stop, 1e-6, 0.0)
    params = bridge({"t_rel": 20e-6, "t_strobe": strobe, "t_period": PERIOD, "hold": 4})
    params["r_lower"] = 10e3 * (0.5 + 2.5e-3 / VDD)
    params["r_upper"] = 10e3 - params["r_lower"]
    write_run(tmp_path, time, [outd, busy, outd / 2, apan], params)
    assert post.main(["post.py", "testgain", str(tmp_path)]) == 0
    result = figures(capsys)
    assert result["normal_gain_db"] == pytest.approx(20 * np.log10(normal_out / 2.5e-3), abs=1e-3)
    assert result["delta_db"] == pytest.approx(abs(20 * np.log10(test_out / normal_out)), abs=3e-3)
    assert result["ap_an_stop_pct"] == pytest.approx(0.04, abs=1e-3)


def test_missing_run_folder_fails(tmp_path):
    assert post.main(["post.py", "gain", str(tmp_path / "absent")]) == 2
    assert post.main(["post.py", "nonsense", str(tmp_path)]) == 2


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "wave.dat").write_text("0 1 0\n1 x 1\n")
    (tmp_path / "params.txt").write_text("t_rel = 1\n")
    assert post.main(["post.py", "offset", str(tmp_path)]) == 1
