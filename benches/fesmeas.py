# ----------------------------------------------------------------------
# fesmeas.py   period averages, settling and gain from bench data
# ----------------------------------------------------------------------
"""Measurements on ngspice transient data for the feschop benches.

Every output of the amplifier is judged as an average over whole chopper
periods, so the functions here integrate the waveform over windows of one
or more periods instead of sampling it.  Each function raises
MeasurementError where its input cannot give an answer, so that a bench
prints no figure rather than a wrong one.
"""

import math
import re

import numpy as np


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading data
# ----------------------------------------------------------------------
def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector per name.

    wrdata writes a time column before each vector, so a file of n vectors
    has 2n columns.  Returns (time, {name: values}).
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number") from error

    if len(rows) < 3:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    for index in range(1, len(names)):
        if not np.allclose(data[:, 2 * index], time, rtol=0, atol=1e-15):
            raise MeasurementError(f"{path}: time columns disagree")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------
# Averages over whole periods
# ----------------------------------------------------------------------
def window_average(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(
            f"window {start:g} to {stop:g} outside data {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def period_average(time, values, end, period, periods=1):
    """Average over the whole periods that end at 'end'."""
    if period <= 0 or periods < 1:
        raise MeasurementError("period and count must be positive")
    return window_average(time, values, end - periods * period, end)


def ripple_peak(time, values, end, period):
    """Largest deviation from the one-period average over the period that
    ends at 'end'."""
    average = period_average(time, values, end, period)
    start = end - period
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return float(np.abs(np.interp(points, time, values) - average).max())


def convergence_ratio(early, late, floor):
    """Late ripple over half the early ripple plus a floor.

    A loop that settles at least halves its ripple between the reads or
    ends within the floor, so it reads under 1. A ringing or diverging
    loop above the floor reads over 1.
    """
    if floor <= 0:
        raise MeasurementError("the floor must be positive")
    for value in (early, late):
        if value is None or not math.isfinite(value) or value < 0:
            raise MeasurementError("a ripple peak is not a finite magnitude")
    return late / (0.5 * early + floor)


def sliding_average(time, values, period, start, step):
    """One-period average ending at each point of a uniform grid from start.

    Returns (grid, averages).  The average at grid point t covers
    [t - period, t].
    """
    if step <= 0 or step > period:
        raise MeasurementError("grid step must lie in (0, period]")
    first = max(start, time[0] + period)
    if first > time[-1]:
        raise MeasurementError("record shorter than one period after start")
    grid = np.arange(first, time[-1] + step * 1e-6, step)
    grid = grid[grid <= time[-1] + 1e-15]

    # running integral of the piecewise-linear waveform
    dense = np.union1d(time, np.concatenate((grid, grid - period)))
    dense = dense[(dense >= time[0]) & (dense <= time[-1])]
    samples = np.interp(dense, time, values)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(dense) * 0.5 * (samples[1:] + samples[:-1]))))
    upper = np.interp(grid, dense, integral)
    lower = np.interp(grid - period, dense, integral)
    return grid, (upper - lower) / period


def settling_time(time, values, release, period, tolerance, final_periods=1, step=None,
                  hold_periods=2):
    """Time from release after which the one-period average stays within
    tolerance (a fraction) of its final value.

    The final value is the average over the last final_periods whole
    periods of the record.  The answer is measured to the end of the first
    one-period window that lies inside the band for good, and the record
    must stay inside the band for hold_periods after it.
    """
    if step is None:
        step = period / 50.0
    final = period_average(time, values, time[-1], period, final_periods)
    if final == 0.0:
        raise MeasurementError("final value is zero, so a relative band is undefined")
    band = abs(final) * tolerance
    grid, averages = sliding_average(time, values, period, release + period, step)
    outside = np.nonzero(np.abs(averages - final) > band)[0]
    if len(outside) == 0:
        settled = grid[0]
    elif outside[-1] == len(grid) - 1:
        raise MeasurementError("the average never settles within the record")
    else:
        settled = grid[outside[-1] + 1]
    if time[-1] - settled < hold_periods * period:
        raise MeasurementError("the record ends too soon after the output settles")
    return float(settled - release), final


# ----------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------
def gain_db(output_a, output_b, input_a, input_b):
    """Gain from two readings: output difference over input difference."""
    if input_a == input_b:
        raise MeasurementError("equal inputs give no gain")
    ratio = (output_a - output_b) / (input_a - input_b)
    if not ratio > 0:
        raise MeasurementError(f"gain ratio {ratio:g} is not positive")
    return 20.0 * math.log10(ratio)


def bridge_open_circuit(vdd, upper, lower, reference_upper, reference_lower):
    """Open-circuit differential output of the bench bridge.

    One arm divides vdd with upper and lower (INP is their midpoint), the
    other with the reference pair (INN).
    """
    for value in (upper, lower, reference_upper, reference_lower):
        if not value > 0:
            raise MeasurementError("bridge resistors must be positive")
    return vdd * (lower / (upper + lower) - reference_lower / (reference_upper + reference_lower))


# ----------------------------------------------------------------------
# Corner header rewrite
# ----------------------------------------------------------------------
_TYPICAL_SECTIONS = {
    "cornerMOSlv.lib": "mos_tt",
    "cornerMOShv.lib": "mos_tt",
    "cornerRES.lib": "res_typ",
    "cornerCAP.lib": "cap_typ",
    "cornerHBT.lib": "hbt_typ",
    "cornerDIO.lib": "dio_tt",
}


def typical_header(header, vdd=1.2, temperature=27):
    """Rewrite a corner's simulation header for the typical corner.

    Every corner library call is pointed at its typical section, keeping a
    _mismatch suffix where the header has one, and the temperature and
    supply are set to their typical values.  Fails where a corner library,
    the temperature or the supply is missing.
    """
    lines = header.splitlines()
    seen = set()
    temperature_lines = 0
    supply_lines = 0
    output = []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if len(words) == 3 and lowered[0] == ".lib":
            library = words[1].rsplit("/", 1)[-1]
            if library in _TYPICAL_SECTIONS:
                suffix = ""
                match = re.search(r"_(mismatch|stat)$", words[2], re.IGNORECASE)
                if match:
                    suffix = match.group(0)
                output.append(f".lib {words[1]} {_TYPICAL_SECTIONS[library]}{suffix}")
                seen.add(library)
                continue
        if lowered and lowered[0] == ".temp":
            output.append(f".temp {temperature:g}")
            temperature_lines += 1
            continue
        if len(lowered) >= 2 and lowered[0] == ".param" and re.match(r"^vdd\s*=", " ".join(lowered[1:])):
            output.append(f".param vdd={vdd:g}")
            supply_lines += 1
            continue
        output.append(line)

    if "cornerMOSlv.lib" not in seen:
        raise MeasurementError("header has no cornerMOSlv.lib section")
    if temperature_lines == 0:
        raise MeasurementError("header sets no temperature")
    if supply_lines == 0:
        raise MeasurementError("header sets no vdd")
    return "\n".join(output) + "\n"


def print_figure(name, value, digits=6):
    """Print a figure in the form that signoff reads."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def worst(*values):
    """The largest of several figures, failing on any that is not finite."""
    if not values:
        raise MeasurementError("no values")
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasurementError("a value is not finite")
    return max(values)


def read_params(path, names):
    """Read 'name = value' lines written by ngspice print; every name must
    be present exactly once with a finite value. ngspice prefixes a vector
    of another plot with that plot's name (const.t_rel), which is dropped."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.match(r"^\s*(?:[A-Za-z_]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {field} is not a number") from error
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------
# Noise density
# ----------------------------------------------------------------------
def noise_terms(frequency, density, low, high):
    """Fit density^2 = white + flicker/f + current/f^2 between low and high.

    The current term is a white current into the summing nodes, which
    their capacitance turns into 1/f^2. Returns (white, flicker, current)
    in V^2/Hz, V^2 and V^2 Hz. Each point is weighted by its own level, so
    the fit follows the curve in ratio over the decades.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise MeasurementError("frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("density record is not finite")
    if np.any(density < 0):
        raise MeasurementError("negative density")
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 5:
        raise MeasurementError(f"fewer than 5 points between {low:g} and {high:g} Hz")
    f = frequency[keep]
    power = density[keep] ** 2
    if np.any(power <= 0) or np.any(f <= 0):
        raise MeasurementError("density or frequency not positive")
    basis = np.column_stack((np.ones_like(f), 1 / f, 1 / f ** 2)) / power[:, None]
    terms, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    white, flicker, current = (float(value) for value in terms)
    if white <= 0 or flicker < 0 or current < 0:
        raise MeasurementError("density does not fit white, 1/f and 1/f^2 terms")
    return white, flicker, current
