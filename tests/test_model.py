# ----------------------------------------------------------------------
# test_model.py   known answers for the amplifier model
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import gain, noise, offset, power, ripple, rrl, wake  # noqa: E402
from model.parameters import ParameterError  # noqa: E402
import model_bench  # noqa: E402
from fesmeas import MeasurementError  # noqa: E402


def first_order(drive, step, tau):
    """Exact sampled response of a single pole to a piecewise-constant drive."""
    decay = math.exp(-step / tau)
    output = np.zeros_like(drive)
    level = 0.0
    for index, value in enumerate(drive):
        level = value + (level - value) * decay
        output[index] = level
    return output


# ----------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------
def test_good_file_reads_every_key():
    values = model.read_parameters(CASES / "model_params_good.txt", model.REQUIRED)
    assert values["cin_f"] == 10e-12
    assert values["a0_v_per_v"] == 1200
    assert set(model.REQUIRED) <= set(values)


@pytest.mark.parametrize("case, words", [
    ("model_params_missing.txt", "missing gbw_hz"),
    ("model_params_garbled.txt", "not a 'key = value' line"),
    ("model_params_nan.txt", "not finite"),
    ("model_params_suffix.txt", "not a number"),
    ("model_params_twice.txt", "given twice"),
])
def test_bad_file_fails(case, words):
    with pytest.raises(ParameterError, match=words):
        model.read_parameters(CASES / case, model.REQUIRED)


def test_absent_file_fails():
    with pytest.raises(ParameterError, match="cannot read"):
        model.read_parameters(CASES / "model_params_absent.txt", model.REQUIRED)


def test_written_file_reads_back(tmp_path):
    values = {"cin_f": 1.0217e-11, "gbw_hz": 7.63e6}
    model.write_parameters(tmp_path / "p.txt", values, "test")
    assert model.read_parameters(tmp_path / "p.txt", ["cin_f", "gbw_hz"]) == values
    with pytest.raises(ParameterError):
        model.write_parameters(tmp_path / "q.txt", {"cin_f": math.inf}, "test")


# ----------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------
def test_feedback_factor():
    assert gain.feedback_factor(10e-12, 0.1e-12, 1.9e-12) == pytest.approx(0.1 / 12)


def test_miller_term_scales_with_first_stage_gain():
    # 1 fF of net gate-drain capacitance times A1 = 400 adds 0.4 pF
    assert gain.summing_capacitance(10e-12, 0.1e-12, 1.9e-12, 1e-15, 400) == pytest.approx(12.4e-12)
    assert gain.summing_capacitance(10e-12, 0.1e-12, 1.9e-12, -1e-15, 400) == pytest.approx(11.6e-12)


def test_held_gain_known_loop_gain():
    # A0 beta = 1200/120 = 10, so the gain is 100/1.1
    assert gain.held_gain(10e-12, 0.1e-12, 1.9e-12, 1200) == pytest.approx(100 / 1.1)


def test_over_neutralised_pair_raises_gain():
    plain = gain.held_gain(10e-12, 0.1e-12, 1.9e-12, 12000)
    over = gain.held_gain(10e-12, 0.1e-12, 1.9e-12, 12000, -50e-15, 400)
    under = gain.held_gain(10e-12, 0.1e-12, 1.9e-12, 12000, 50e-15, 400)
    assert under < plain < over


def test_chopped_first_stage_gain_known():
    # R1 = 400 / 250 uS = 1.6 Mohm; 4 f C = 1 / 1.6 Mohm halves A1
    assert gain.chopped_first_stage_gain(400, 250e-6, 100e3, 1.5625e-12) == pytest.approx(200)
    assert gain.chopped_first_stage_gain(400, 250e-6, 100e3, 0.0) == pytest.approx(400)


def test_switched_capacitor_loss_known():
    # 4 f R C = 4 * 100 kHz * 2.5 kohm * 10 pF
    assert gain.switched_capacitor_loss(100e3, 2.5e3, 10e-12) == pytest.approx(0.01)


def test_switched_capacitor_loss_against_plate_waveform():
    """A plate behind R whose source reverses every half period: its
    average in the demodulated frame falls by exactly 4 f R C."""
    f_chop, resistance, capacitance = 100e3, 3e3, 10e-12
    tau = resistance * capacitance
    steps = 20000
    step = 1 / f_chop / steps
    time = np.arange(steps * 20) * step
    sign = np.where((time * f_chop * 2).astype(int) % 2 == 0, 1.0, -1.0)
    plate = first_order(sign, step, tau)
    last = slice(-steps, None)
    average = np.mean(plate[last] * sign[last])
    assert 1 - average == pytest.approx(gain.switched_capacitor_loss(f_chop, resistance, capacitance),
                                        rel=0.01)


def test_chopped_gain_terms_have_opposite_signs():
    assert gain.chopped_gain(100, 0.01, 0.0) == pytest.approx(99)
    assert gain.chopped_gain(100, 0.0, 0.01) == pytest.approx(100 / 0.99)


def test_to_db():
    assert gain.to_db(100) == pytest.approx(40)
    with pytest.raises(ValueError):
        gain.to_db(-100)


# ----------------------------------------------------------------------
# Ripple and swing
# ----------------------------------------------------------------------
def test_loop_time_constant():
    assert ripple.loop_time_constant(0.01, 1e6 / (2 * math.pi)) == pytest.approx(1e-4)


def test_ripple_peak_known():
    # (1 mV / 0.01) tanh(10 us / (4 * 2.5 us)) = 0.1 tanh(1)
    assert ripple.ripple_peak(1e-3, 0.01, 10e-6, 2.5e-6) == pytest.approx(0.1 * math.tanh(1))
    assert ripple.ripple_peak(-1e-3, 0.01, 10e-6, 2.5e-6) == pytest.approx(0.1 * math.tanh(1))


def test_ripple_peak_against_filtered_square_wave():
    period, tau, level = 10e-6, 3e-6, 0.08
    steps = 4000
    step = period / steps
    time = np.arange(steps * 30) * step
    square = np.where((time / (period / 2)).astype(int) % 2 == 0, level, -level)
    output = first_order(square, step, tau)[-steps:]
    peak = np.max(np.abs(output - np.mean(output)))
    assert peak == pytest.approx(ripple.ripple_peak(level * 0.01, 0.01, period, tau), rel=1e-3)


@pytest.mark.parametrize("high, low", [(0.8, -0.7), (0.7, -0.8)])
def test_swing_margin_takes_narrower_side(high, low):
    assert ripple.swing_margin(high, low, 0.5, 0.05) == pytest.approx(0.15)


def test_swing_margin_refuses_one_sided_swing():
    with pytest.raises(ValueError):
        ripple.swing_margin(0.8, 0.1, 0.5, 0.05)


# ----------------------------------------------------------------------
# Ripple-reduction loop
# ----------------------------------------------------------------------
def test_ripple_factor_is_the_peak_per_volt():
    assert rrl.ripple_factor(0.01, 10e-6, 2.5e-6) == pytest.approx(100 * math.tanh(1))
    assert rrl.ripple_factor(0.01, 10e-6, 2.5e-6) * 1e-3 == pytest.approx(
        ripple.ripple_peak(1e-3, 0.01, 10e-6, 2.5e-6))


def test_rrl_time_constant_known():
    # 0.8 x 75 x 1/60 = 1 a period
    assert rrl.time_constant(0.8, 75.0, 1 / 60) == pytest.approx(1.0)
    assert rrl.time_constant(0.4, 75.0, 1 / 60) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        rrl.time_constant(-0.8, 75.0, 1 / 60)


def test_rrl_time_constant_against_stepped_loop():
    """A loop that removes the fraction 1/tau of the ripple a period,
    run in small steps, decays as exp(-n/tau)."""
    k_rrl, ripple_gain, ratio = 0.87, 70.0, 1 / 70
    tau_rrl = rrl.time_constant(k_rrl, ripple_gain, ratio)
    steps = 10000
    offset_left, correction = 2e-3, 0.0
    for _ in range(3 * steps):
        ripple_now = ripple_gain * (offset_left - ratio * correction)
        correction += k_rrl * ripple_now / steps
    left = ripple_gain * (offset_left - ratio * correction)
    assert left / (ripple_gain * offset_left) == pytest.approx(math.exp(-3 / tau_rrl), rel=1e-3)


def test_injection_is_the_drift_less_gm3_offset():
    # drift 0.8 (0.2 mV - 0.05 mV) a period
    assert rrl.injection_ripple(0.12e-3, 0.8, 0.2e-3) == pytest.approx(-0.05e-3)
    assert rrl.injection_ripple(0.16e-3, 0.8, 0.2e-3) == pytest.approx(0.0, abs=1e-12)


def test_ripple_floor_keeps_signs():
    assert rrl.ripple_floor(0.2e-3, -0.05e-3) == pytest.approx(0.15e-3)
    assert rrl.ripple_floor(-0.2e-3, -0.05e-3) == pytest.approx(0.25e-3)


def test_ripple_after_loop_known():
    expected = 0.2e-3 + (66e-3 - 0.2e-3) * math.exp(-6 / 1.3)
    assert rrl.ripple_after_loop(66e-3, 0.2e-3, 6, 1.3) == pytest.approx(expected)
    assert rrl.ripple_after_loop(66e-3, 0.2e-3, 0, 1.3) == pytest.approx(66e-3)
    assert rrl.ripple_after_loop(66e-3, 0.2e-3, 400, 1.3) == pytest.approx(0.2e-3)
    with pytest.raises(ValueError):
        rrl.ripple_after_loop(66e-3, -0.2e-3, 6, 1.3)


def test_degenerated_pair_noise_known():
    four_kt = 4 * rrl.BOLTZMANN * 300
    # no degeneration: channel noise alone
    assert rrl.degenerated_current_noise(10e-6, 0.0, 0.7, 300) == pytest.approx(four_kt * 0.7 * 10e-6)
    # gm R = 3: (0.7 gm + 3 gm) / 16
    assert rrl.degenerated_current_noise(10e-6, 300e3, 0.7, 300) == pytest.approx(
        four_kt * 3.7 * 10e-6 / 16)


def test_gm4_noise_bound_is_gamma_one():
    gm, resistance, gm1 = 15e-6, 190e3, 280e-6
    effective = gm / (1 + gm * resistance)
    exact = rrl.gm4_input_noise(rrl.degenerated_current_noise(gm, resistance, 1.0, 300), gm1)
    assert rrl.gm4_input_noise_bound(effective / gm1, gm1, 300) == pytest.approx(exact)
    below = rrl.gm4_input_noise(rrl.degenerated_current_noise(gm, resistance, 0.65, 300), gm1)
    assert below < exact


def test_gm4_input_noise_known():
    # both sides: sqrt(2 x 4kT x 4 uS) / 280 uS
    current = 4 * rrl.BOLTZMANN * 300 * 4e-6
    assert rrl.gm4_input_noise(current, 280e-6) == pytest.approx(math.sqrt(2 * current) / 280e-6)
    assert rrl.noise_share(3e-9, 20e-9) == pytest.approx(0.0225)


def test_rrl_current_and_power():
    assert rrl.rrl_current(2e-6, 1e-6) == pytest.approx(3e-6)
    assert rrl.rrl_power(1.2, 3e-6) == pytest.approx(3.6e-6)


# ----------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------
def test_duty_offset_sign_follows_duty():
    assert offset.duty_offset(1e-3, 0.504) == pytest.approx(8.8e-6)
    assert offset.duty_offset(1e-3, 0.496) == pytest.approx(-8.8e-6)
    assert offset.duty_offset(1e-3, 0.5) == 0


def test_injection_offsets_known():
    assert offset.chin_injection_offset(100e3, 2.5e3, 1e-15) == pytest.approx(2.5e-7)
    assert offset.chmid_injection_offset(100e3, 1e-15, 250e-6) == pytest.approx(8e-7)


def test_residual_offset_keeps_signs():
    assert offset.residual_offset([3e-6, -5e-6]) == pytest.approx(-2e-6)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------
def test_held_density_known():
    assert noise.held_density([1000.0], 20e-9, 1000)[0] == pytest.approx(2 * 400e-18)


def test_chopped_density_of_white_noise_is_white():
    # the odd-harmonic weights 8/(n pi)^2 sum to one
    density = noise.chopped_density([1.0, 100.0], 20e-9, 0.0, 100e3, harmonics=20001)
    assert density == pytest.approx(400e-18, rel=1e-4)


def test_chopped_density_removes_flicker():
    held = noise.held_density([10.0], 20e-9, 1000)[0]
    chopped = noise.chopped_density([10.0], 20e-9, 1000, 100e3)[0]
    assert held == pytest.approx(101 * 400e-18)
    assert chopped < 1.05 * 400e-18


def test_band_rms_of_sine():
    rate = 100.0
    time = np.arange(100000) / rate
    record = 0.3 * np.sin(2 * math.pi * 1.0 * time)
    assert noise.band_rms(record, rate, 0.5, 2.0) == pytest.approx(0.3 / math.sqrt(2), rel=1e-6)
    assert noise.band_rms(record, rate, 2.0, 10.0) < 1e-6


def test_chopped_record_white_level():
    record, rate = noise.chopped_record(2.0, 20e-9, 0.0, 100e3, seed=7)
    assert rate == 100e3
    assert noise.band_rms(record, rate, 0.1, 10e3) == pytest.approx(20e-9 * math.sqrt(10e3), rel=0.05)


def test_chopped_record_flicker_stays_away():
    record, rate = noise.chopped_record(2.0, 20e-9, 10e3, 100e3, seed=7)
    frequency, density = noise.density_estimate(record, rate, segments=16)
    band = (frequency > 10) & (frequency < 1000)
    # held, the density at 100 Hz would be 101 times the white floor
    assert np.mean(density[band]) < 1.3 * 400e-18


def test_chopped_record_repeats_with_its_seed():
    first, _ = noise.chopped_record(0.01, 20e-9, 1000, 100e3, seed=3)
    second, _ = noise.chopped_record(0.01, 20e-9, 1000, 100e3, seed=3)
    third, _ = noise.chopped_record(0.01, 20e-9, 1000, 100e3, seed=4)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, third)


# ----------------------------------------------------------------------
# Wake-up and power
# ----------------------------------------------------------------------
def test_average_settling_against_waveform():
    tau, period = 3e-6, 10e-6
    step = 1e-9
    time = np.arange(0, 80e-6, step)
    output = 1 - np.exp(-time / tau)
    kernel = int(round(period / step))
    average = np.convolve(output, np.ones(kernel) / kernel, mode="valid")
    end = time[kernel - 1:]
    outside = np.nonzero(np.abs(average - 1) > 0.01)[0]
    settled = end[outside[-1] + 1]
    assert wake.average_settling_time(tau, period, 0.01) == pytest.approx(settled, abs=2e-9)


def test_wake_time_starts_after_the_later_of_reset_and_bias():
    settle = wake.average_settling_time(3e-6, 10e-6, 0.01)
    assert wake.wake_time(20e-6, 3e-6, 3e-6, 10e-6, 0.01) == pytest.approx(20e-6 + settle)
    assert wake.wake_time(3e-6, 20e-6, 3e-6, 10e-6, 0.01) == pytest.approx(20e-6 + settle)


def test_window_power_known():
    # 1.2 V (30 uA 60 us + 50 nA 940 us) / 1 ms
    expected = 1.2 * (30e-6 * 60e-6 + 50e-9 * 940e-6) / 1e-3
    assert power.window_power(1.2, 30e-6, 50e-9, 60e-6, 1e-3) == pytest.approx(expected)
    with pytest.raises(ValueError):
        power.window_power(1.2, 30e-6, 50e-9, 2e-3, 1e-3)


# ----------------------------------------------------------------------
# Whole model
# ----------------------------------------------------------------------
def test_evaluate_known_gain():
    values = model.read_parameters(CASES / "model_params_good.txt", model.REQUIRED)
    figures = model.evaluate(values)
    # 100/1.1 held, 1 % lost at the input plates
    assert figures["gain_db"] == pytest.approx(20 * math.log10(100 / 1.1 * 0.99))
    assert figures["vos_residual_v"] == pytest.approx(2e-6)
    assert figures["swing_margin_v"] == pytest.approx(0.25 - figures["ripple_peak_v"])


def test_evaluate_known_rrl():
    values = model.read_parameters(CASES / "model_params_good.txt", model.REQUIRED)
    figures = model.evaluate(values)
    ripple_gain = math.tanh(10e-6 / (4 * figures["tau_s"])) / figures["beta"]
    tau_rrl = 1 / (0.8 * ripple_gain * 0.0125)
    assert figures["tau_rrl_periods"] == pytest.approx(tau_rrl)
    # drift 0.24 mV at k 0.8 is a floor of 0.3 mV, 0.1 mV of it injection
    assert figures["injection_v"] == pytest.approx(0.1e-3)
    assert figures["ripple_floor_v"] == pytest.approx(0.3e-3)
    assert figures["ripple_read_v"] == pytest.approx(
        0.3e-3 + (figures["ripple_peak_v"] - 0.3e-3) * math.exp(-6 / tau_rrl))
    assert figures["i_rrl_a"] == pytest.approx(3e-6)
    assert figures["p_rrl_w"] == pytest.approx(3.6e-6)
    assert figures["vn_gm4_v_per_rthz"] == pytest.approx(
        math.sqrt(8 * rrl.BOLTZMANN * 300 * 0.0125 / 250e-6))


# ----------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------
INET = """* test input network
.subckt fes_inet VDD VSS INP INN SP SN OUTP OUTN VCMI P1 P1B P2 P2B RST SHRT
CW_FPSP FP SP 0.5f
XCINP000 SP AP cap_cmim w=8.2u l=8.2u
XCINP001 SP AP cap_cmim w=8.2u l=8.2u
XCINN000 SN AN cap_cmim w=8.2u l=8.2u
XCINN001 SN AN cap_cmim w=8.2u l=8.2u
XCFBP000 SP FP cap_cmim w=8.2u l=8.2u
XCFBN000 SN FN cap_cmim w=8.2u l=8.2u
.ends fes_inet
"""


def test_inet_capacitors_counts_units():
    units, plain = model_bench.inet_capacitors(INET)
    assert len(units["cin"]) == 2
    assert len(units["cfb"]) == 1
    assert units["cfb"][0] == pytest.approx((8.2e-6, 8.2e-6))
    assert plain[("FP", "SP")] == pytest.approx(0.5e-15)


def test_inet_capacitors_refuses_unequal_sides():
    with pytest.raises(MeasurementError, match="differs"):
        model_bench.inet_capacitors(INET.replace("XCINN001 SN AN cap_cmim w=8.2u l=8.2u\n", ""))


def test_inet_capacitors_refuses_missing_cell():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        model_bench.inet_capacitors(INET.replace("fes_inet", "other"))


def test_first_stage_capacitance_recovered():
    omega = 2 * math.pi * 1e6
    gm1, a1, cgd_net, r_mid, c_d1 = 250e-6, 400.0, -80e-15, 20e3, 1.6e-12
    gate = 1e-3 + 2e-4j
    second = -0.02 + 0.05j
    # solve the KCL at D1 for its voltage
    drain = ((-gm1 + 1j * omega * cgd_net) * gate + second / r_mid) / (gm1 / a1 + 1j * omega * c_d1 + 1 / r_mid)
    held = {"gm1": gm1, "a1": a1, "vs_re": gate.real, "vs_im": gate.imag, "vd_re": drain.real,
            "vd_im": drain.imag, "vg_re": second.real, "vg_im": second.imag}
    assert model_bench.first_stage_capacitance(held, cgd_net) == pytest.approx(c_d1, rel=1e-9)
    held["vd_re"], held["vd_im"] = -drain.real, -drain.imag
    with pytest.raises(MeasurementError):
        model_bench.first_stage_capacitance(held, cgd_net)


def test_swing_edges_known(tmp_path):
    # output 100 x tanh-limited at 0.8 V: the gain is 1 % down where
    # tanh'(u) = 0.99, u = atanh(0.1)
    sweep = np.linspace(-0.012, 0.012, 481)
    high, low = 0.8, -0.6
    output = np.where(sweep > 0, high * np.tanh(100 * sweep / high), -low * np.tanh(100 * sweep / -low))
    rows = [f"{s:.9e} {v:.9e} {s:.9e} {v / 2:.9e} {s:.9e} {-v / 2:.9e}" for s, v in zip(sweep, output)]
    (tmp_path / "swing.dat").write_text("\n".join(rows) + "\n")
    edge_high, edge_low = model_bench.swing_edges(tmp_path / "swing.dat")
    assert edge_high == pytest.approx(high * 0.1, rel=0.02)
    assert edge_low == pytest.approx(low * 0.1, rel=0.02)


def test_swing_edges_fail_without_compression(tmp_path):
    sweep = np.linspace(-0.01, 0.01, 41)
    rows = [f"{s:.9e} {100 * s:.9e} {s:.9e} 0 {s:.9e} 0" for s in sweep]
    (tmp_path / "swing.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError, match="ends before"):
        model_bench.swing_edges(tmp_path / "swing.dat")


def test_mismatch_header_is_recognised():
    lib = ".lib /kit/cornerMOSlv.lib "
    assert model_bench.is_mismatch(lib + "mos_tt_mismatch\n")
    assert not model_bench.is_mismatch(lib + "mos_tt\n")
    with pytest.raises(MeasurementError):
        model_bench.is_mismatch(".temp 27\n")


def test_header_temperature_in_kelvin():
    assert model_bench.header_temperature((CASES / "header_ss_hot.sp").read_text()) == pytest.approx(358.15)
    with pytest.raises(MeasurementError):
        model_bench.header_temperature((CASES / "header_no_temp.sp").read_text())


@pytest.mark.parametrize("deck", ["rrl_rate", "rrl_vos3", "gm4"])
def test_plain_decks_take_their_includes(deck):
    lines = (ROOT / "benches" / "model" / f"{deck}.sp").read_text().splitlines()
    assert lines[0] and lines[0][0] not in "*.+"
    for include in ("header.inc", "cells.inc", "run.inc"):
        assert f".include {include}" in lines
    assert lines[-1] == ".end"


# ----------------------------------------------------------------------
# Ripple comparison
# ----------------------------------------------------------------------
from model import compare_ripple  # noqa: E402


def write_runs(folder, log_name, lines):
    for name, text in lines.items():
        run = folder / name
        run.mkdir(parents=True)
        (run / log_name).write_text(text)


def write_offset(root, values):
    write_runs(root / "spec" / "offset", "post.log",
               {name: f"vos_uv = 1.0\nripple_early_mv = 9\nripple_rest_mv = {value}\n"
                for name, value in values.items()})


def write_model(root, values):
    write_runs(root / "spec" / "model", "command.log",
               {name: f"ripple_peak_v = {peak}\nripple_read_mv = {read}\n"
                for name, (peak, read) in values.items()})


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_ripple_sets_worst_and_spread(tmp_path, first, second):
    write_offset(tmp_path, {"tt_sample_1": first, "tt_sample_2": second, "ss_hot_sample_1": 0.2})
    values = compare_ripple.sample_values(tmp_path / "spec" / "offset", "post.log", "ripple_rest_mv")
    assert sorted(values) == ["ss_hot", "tt"]
    assert compare_ripple.summary(values["tt"]) == pytest.approx((0.3, 0.2, 2))


def test_ripple_sets_refuse_garbled_log(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "post.log").write_text("ripple_rest_mv = 0.1\nripple_rest_mv = 0.2\n")
    with pytest.raises(ValueError, match="expected one"):
        compare_ripple.sample_values(tmp_path, "post.log", "ripple_rest_mv")
    (run / "post.log").write_text("ripple_early_mv = 1\n")
    with pytest.raises(ValueError, match="expected one"):
        compare_ripple.sample_values(tmp_path, "post.log", "ripple_rest_mv")


def test_ripple_comparison_fails_without_runs(tmp_path):
    assert compare_ripple.main(["compare_ripple", str(tmp_path)]) == 1


def test_ripple_comparison_passes_on_full_sets(tmp_path, capsys):
    write_offset(tmp_path, {"tt_sample_1": 0.4, "tt_sample_2": 0.9})
    write_model(tmp_path, {"tt_sample_1": (0.030, 0.35), "tt_sample_2": (0.060, 0.5)})
    assert compare_ripple.main(["compare_ripple", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "model, before RRL" in printed and "60.000" in printed
    assert "offset, at rest" in printed and "0.900" in printed


def test_ripple_comparison_fails_on_missing_set(tmp_path, capsys):
    write_offset(tmp_path, {"tt_sample_1": 0.4, "ss_hot_sample_1": 0.5})
    write_model(tmp_path, {"tt_sample_1": (0.030, 0.35)})
    assert compare_ripple.main(["compare_ripple", str(tmp_path)]) == 1
    assert "ss_hot: no set of model" in capsys.readouterr().err


def test_ripple_comparison_fails_on_unequal_counts(tmp_path, capsys):
    write_offset(tmp_path, {"tt_sample_1": 0.4, "tt_sample_2": 0.9})
    write_model(tmp_path, {"tt_sample_1": (0.030, 0.35)})
    assert compare_ripple.main(["compare_ripple", str(tmp_path)]) == 1
    assert "unequal sample counts" in capsys.readouterr().err


def test_ripple_comparison_fails_without_the_read(tmp_path, capsys):
    write_offset(tmp_path, {"tt_sample_1": 0.4})
    write_runs(tmp_path / "spec" / "model", "command.log", {"tt_sample_1": "ripple_peak_v = 0.03\n"})
    assert compare_ripple.main(["compare_ripple", str(tmp_path)]) == 1
    assert "0 ripple_read_mv lines" in capsys.readouterr().err
