# ----------------------------------------------------------------------
# test_fesmeas.py   known answers for the bench measurements
# ----------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import fesmeas  # noqa: E402
from fesmeas import MeasurementError  # noqa: E402

PERIOD = 10e-6


def chopped(time, level, ripple, period=PERIOD):
    """A level with a square-wave ripple of the chopper period."""
    phase = np.floor(time / (period / 2)).astype(int) % 2
    return level + ripple * np.where(phase == 0, 1.0, -1.0)


def dense_time(stop, points_per_period=2000, period=PERIOD):
    count = int(round(stop / period * points_per_period)) + 1
    return np.linspace(0.0, stop, count)


# ----------------------------------------------------------------------
# Reading data
# ----------------------------------------------------------------------
def test_wrdata_reads_columns():
    time, columns = fesmeas.read_wrdata(CASES / "wrdata_two.txt", ["a", "b"])
    assert time.tolist() == [0.0, 1e-6, 2e-6, 3e-6]
    assert columns["a"].tolist() == [0.1, 0.3, 0.5, 0.7]
    assert columns["b"].tolist() == [0.2, 0.4, 0.6, 0.8]


def test_wrdata_garbled_fails():
    with pytest.raises(MeasurementError):
        fesmeas.read_wrdata(CASES / "wrdata_garbled.txt", ["a", "b"])


def test_wrdata_wrong_column_count_fails():
    with pytest.raises(MeasurementError):
        fesmeas.read_wrdata(CASES / "wrdata_two.txt", ["a"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fesmeas.read_wrdata(tmp_path / "absent.txt", ["a"])


# ----------------------------------------------------------------------
# Period averages
# ----------------------------------------------------------------------
def test_period_average_removes_ripple():
    time = dense_time(60e-6)
    values = chopped(time, 0.25, 0.2)
    assert fesmeas.period_average(time, values, 50e-6, PERIOD) == pytest.approx(0.25, abs=1e-4)
    assert fesmeas.period_average(time, values, 47.3e-6, PERIOD, 3) == pytest.approx(0.25, abs=1e-4)


def test_period_average_of_ramp_is_midpoint():
    time = np.array([0.0, 100e-6])
    values = np.array([0.0, 2.0])
    # the mean over 20 us to 30 us of a 2 V per 100 us ramp is 0.5 V
    assert fesmeas.period_average(time, values, 30e-6, PERIOD) == pytest.approx(0.5, rel=1e-12)


def test_period_average_half_period_error_is_seen():
    time = dense_time(60e-6)
    values = chopped(time, 0.0, 0.2)
    # half a period is not a whole one: the ripple does not cancel
    assert abs(fesmeas.period_average(time, values, 25e-6, PERIOD / 2)) == pytest.approx(0.2, rel=1e-2)


def test_window_outside_data_fails():
    time = dense_time(20e-6)
    with pytest.raises(MeasurementError):
        fesmeas.period_average(time, time * 0, 25e-6, PERIOD)
    with pytest.raises(MeasurementError):
        fesmeas.window_average(time, time * 0, 5e-6, 5e-6)


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------
def expected_settling(tau, period, tolerance):
    # one-period mean of 1 - exp(-t/tau) reaches 1 - tolerance at this t
    return tau * math.log(tau * (math.exp(period / tau) - 1.0) / (period * tolerance))


@pytest.mark.parametrize("tau", [3e-6, 6e-6])
def test_settling_of_exponential_with_ripple(tau):
    release = 20e-6
    time = dense_time(400e-6)
    step = np.where(time > release, 1.0 - np.exp(-(time - release) / tau), 0.0)
    values = 0.5 * step + chopped(time, 0.0, 0.1)
    settled, final = fesmeas.settling_time(time, values, release, PERIOD, 0.01, step=PERIOD / 200)
    assert final == pytest.approx(0.5, abs=1e-4)
    assert settled == pytest.approx(expected_settling(tau, PERIOD, 0.01), abs=PERIOD / 100)


def test_settling_negative_output():
    release = 0.0
    tau = 4e-6
    time = dense_time(300e-6)
    values = -0.5 * (1.0 - np.exp(-time / tau))
    settled, final = fesmeas.settling_time(time, values, release, PERIOD, 0.01, step=PERIOD / 200)
    assert final == pytest.approx(-0.5, abs=1e-4)
    assert settled == pytest.approx(expected_settling(tau, PERIOD, 0.01), abs=PERIOD / 100)


def test_settling_never_fails():
    time = dense_time(200e-6)
    values = 0.5 + 0.01 * np.sin(2 * np.pi * time / 77e-6) + 0.2 * (time > 195e-6)
    with pytest.raises(MeasurementError):
        fesmeas.settling_time(time, values, 0.0, PERIOD, 0.01)


def test_worst_of_two_phases_in_both_orders():
    assert fesmeas.worst(12.5, 31.0) == 31.0
    assert fesmeas.worst(31.0, 12.5) == 31.0
    with pytest.raises(MeasurementError):
        fesmeas.worst(12.5, float("nan"))


# ----------------------------------------------------------------------
# Gain and bridge
# ----------------------------------------------------------------------
def test_gain_of_hundred_is_forty_db():
    assert fesmeas.gain_db(0.5, -0.5, 5e-3, -5e-3) == pytest.approx(40.0, abs=1e-9)
    assert fesmeas.gain_db(-0.5, 0.5, -5e-3, 5e-3) == pytest.approx(40.0, abs=1e-9)
    # a factor of 2 is 6 dB
    assert fesmeas.gain_db(0.5, -0.5, 2.5e-3, -2.5e-3) == pytest.approx(46.0206, abs=1e-3)


def test_gain_with_swapped_sign_fails():
    with pytest.raises(MeasurementError):
        fesmeas.gain_db(-0.5, 0.5, 5e-3, -5e-3)
    with pytest.raises(MeasurementError):
        fesmeas.gain_db(0.5, -0.5, 5e-3, 5e-3)


def test_bridge_open_circuit():
    vdd = 1.08
    lower = 10e3 * (0.5 + 5e-3 / vdd)
    upper = 10e3 - lower
    assert fesmeas.bridge_open_circuit(vdd, upper, lower, 5e3, 5e3) == pytest.approx(5e-3, rel=1e-12)
    assert fesmeas.bridge_open_circuit(vdd, lower, upper, 5e3, 5e3) == pytest.approx(-5e-3, rel=1e-12)
    with pytest.raises(MeasurementError):
        fesmeas.bridge_open_circuit(vdd, 0.0, lower, 5e3, 5e3)


# ----------------------------------------------------------------------
# Typical header
# ----------------------------------------------------------------------
def test_typical_header_rewrites_corner():
    header = (CASES / "header_ss_hot.sp").read_text()
    typical = fesmeas.typical_header(header)
    assert "cornerMOSlv.lib mos_tt" in typical
    assert "cornerRES.lib res_typ" in typical
    assert "cornerCAP.lib cap_typ" in typical
    assert "mos_ss" not in typical and "wcs" not in typical
    assert ".temp 27" in typical and ".temp 85" not in typical
    assert ".param vdd=1.2" in typical and "1.08" not in typical.split("\n", 1)[1]


def test_typical_header_keeps_mismatch():
    header = (CASES / "header_ss_hot.sp").read_text().replace(" mos_ss\n", " mos_ss_mismatch\n")
    typical = fesmeas.typical_header(header)
    assert "cornerMOSlv.lib mos_tt_mismatch" in typical


def test_typical_header_without_temperature_fails():
    with pytest.raises(MeasurementError):
        fesmeas.typical_header((CASES / "header_no_temp.sp").read_text())


def test_typical_header_empty_fails():
    with pytest.raises(MeasurementError):
        fesmeas.typical_header("")


def test_print_figure_rejects_nan(capsys):
    fesmeas.print_figure("gain_db", 39.81234567)
    assert capsys.readouterr().out == "gain_db = 39.8123\n"
    with pytest.raises(MeasurementError):
        fesmeas.print_figure("gain_db", float("nan"))


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------
def test_params_read():
    params = fesmeas.read_params(CASES / "params_good.txt", ["t_rel", "vdd_bench"])
    assert params["t_rel"] == pytest.approx(20.000001e-6, rel=1e-12)
    assert params["vdd_bench"] == 1.08


def test_params_missing_name_fails():
    with pytest.raises(MeasurementError):
        fesmeas.read_params(CASES / "params_good.txt", ["t_rel", "t_stop"])


def test_params_garbled_fails():
    with pytest.raises(MeasurementError):
        fesmeas.read_params(CASES / "params_garbled.txt", ["t_rel"])


def test_params_plot_prefix_dropped():
    params = fesmeas.read_params(CASES / "params_plots.txt", ["t_rel", "r_upper"])
    assert params["t_rel"] == pytest.approx(20.001e-6, rel=1e-12)
    assert params["r_upper"] == pytest.approx(4958.3333333, rel=1e-9)


# ----------------------------------------------------------------------
# Ripple and convergence
# ----------------------------------------------------------------------
def test_ripple_peak_of_square_wave():
    time = dense_time(3 * PERIOD)
    values = chopped(time, 0.25, 2e-3)
    assert fesmeas.ripple_peak(time, values, 3 * PERIOD, PERIOD) == pytest.approx(2e-3, rel=1e-3)


def test_ripple_peak_reads_last_period_only():
    time = dense_time(4 * PERIOD)
    values = chopped(time, 0.0, 1e-3) + np.where(time < 2 * PERIOD, 0.05 * chopped(time, 0.0, 1.0), 0.0)
    assert fesmeas.ripple_peak(time, values, 4 * PERIOD, PERIOD) == pytest.approx(1e-3, rel=1e-3)
    assert fesmeas.ripple_peak(time, values, 2 * PERIOD, PERIOD) == pytest.approx(51e-3, rel=1e-3)


def test_ripple_peak_outside_record_fails():
    time = dense_time(2 * PERIOD)
    with pytest.raises(MeasurementError):
        fesmeas.ripple_peak(time, chopped(time, 0.0, 1e-3), 3 * PERIOD, PERIOD)


def test_convergence_ratio():
    assert fesmeas.convergence_ratio(20e-3, 2e-3, 1e-3) == pytest.approx(2e-3 / 11e-3)
    assert fesmeas.convergence_ratio(0.4e-3, 0.4e-3, 1e-3) < 1
    assert fesmeas.convergence_ratio(10e-3, 10e-3, 1e-3) > 1
    assert fesmeas.convergence_ratio(4e-3, 6e-3, 1e-3) > 1


@pytest.mark.parametrize("early, late, floor", [(-1e-3, 1e-3, 1e-3), (1e-3, math.nan, 1e-3),
                                                (1e-3, 1e-3, 0.0)])
def test_convergence_ratio_refuses(early, late, floor):
    with pytest.raises(MeasurementError):
        fesmeas.convergence_ratio(early, late, floor)


# ----------------------------------------------------------------------
# Noise terms
# ----------------------------------------------------------------------
def test_noise_terms_known_answer():
    frequency = np.logspace(0, 7, 71)
    white, flicker, current = 4e-16, 4.8e-12, 1.7e-8
    density = np.sqrt(white + flicker / frequency + current / frequency ** 2)
    found = fesmeas.noise_terms(frequency, density, 300, 1e6)
    assert found == pytest.approx((white, flicker, current), rel=1e-6)
    assert found[1] / found[0] == pytest.approx(12e3, rel=1e-6)


def test_noise_terms_refuses_short_or_garbled():
    frequency = np.logspace(0, 7, 71)
    density = np.full_like(frequency, 20e-9)
    with pytest.raises(MeasurementError):
        fesmeas.noise_terms(frequency, density, 2e6, 3e6)
    with pytest.raises(MeasurementError):
        fesmeas.noise_terms(frequency, -density, 300, 1e6)
    density[40] = math.nan
    with pytest.raises(MeasurementError):
        fesmeas.noise_terms(frequency, density, 300, 1e6)
