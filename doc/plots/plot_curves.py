#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_curves.py   datasheet curves from a sign-off run
# ----------------------------------------------------------------------
"""Usage: plot_curves.py RUN_SPEC_FOLDER OUT_FOLDER

RUN_SPEC_FOLDER is the spec folder of a sign-off run of
signoff/feschop.toml (build/signoff/feschop/spec after `signoff run`).
Writes wake_up.png, noise_density.png and offset_ripple.png."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))

import fesmeas  # noqa: E402
from fesmeas import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
WAKE_VECTORS = ["outd", "sumcm", "rst", "outp", "outn", "pairvsd"]
FIGURE_SIZE = (6.0, 3.4)
DPI = 90
NOISE_FIT_LOW = 300.0     # above the bench paths' corner
NOISE_FIT_HIGH = 300e3    # below the loop's roll-off


def figures(path):
    """name = number lines of a run log."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, path):
    if name not in found:
        raise MeasurementError(f"{path}: no {name}")
    return found[name]


# ----------------------------------------------------------------------
# Wake-up at the slowest corner
# ----------------------------------------------------------------------
def plot_wake(spec, out):
    slowest, slowest_time = None, -1.0
    for corner in CORNERS:
        log = spec / "wake" / corner / "post.log"
        value = need(figures(log), "t_wake_us", log)
        if value > slowest_time:
            slowest, slowest_time = corner, value

    folder = spec / "wake" / slowest
    params = fesmeas.read_params(folder / "params.txt", ["t_rel_a", "t_period"])
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", WAKE_VECTORS)
    release, period = params["t_rel_a"], params["t_period"]
    stop = release + 11 * period
    grid, average = fesmeas.sliding_average(time, wave["outd"], period, release, period / 50)
    final = fesmeas.period_average(time, wave["outd"], stop, period)

    keep = (time >= release - period) & (time <= stop)
    shown = (grid <= stop)
    figure, (axes, lower) = plt.subplots(2, 1, figsize=(FIGURE_SIZE[0], 2 * FIGURE_SIZE[1]))
    axes.plot((time[keep] - release) * 1e6, wave["outd"][keep], lw=0.5, color="0.65",
              label="OUTP - OUTN")
    axes.plot((grid[shown] - release) * 1e6, average[shown], lw=1.4, color="C0",
              label="one-period average")
    for edge in (0.99, 1.01):
        axes.axhline(final * edge, lw=0.7, ls="--", color="C3")
    axes.axvline(slowest_time, lw=0.8, color="C2", label=f"t_wake {slowest_time:.1f} us")
    axes.axvline(50, lw=0.8, ls=":", color="k", label="50 us budget")
    axes.set_xlabel("time after PD falls (us)")
    axes.set_ylabel("differential output (V)")
    axes.set_title(f"Wake-up, 5 mV input, {slowest}, longer reset", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    plot_ripple_decay(spec, lower)
    figure.tight_layout()
    figure.savefig(out / "wake_up.png", dpi=DPI)
    plt.close(figure)
    return slowest, slowest_time


def plot_ripple_decay(spec, axes):
    """Output about its final level in the wake_release sample that wakes
    slowest at ss_cold, with RRLEN's rise two periods after the reset."""
    runs = sorted((spec / "wake_release").glob("ss_cold_sample_*"))
    if not runs:
        raise MeasurementError("no wake_release samples at ss_cold")
    folder = max(runs, key=lambda run: need(figures(run / "post.log"), "t_wake_us",
                                            run / "post.log"))
    params = fesmeas.read_params(folder / "params.txt", ["t_rel", "t_period", "vdd_bench"])
    time, wave = fesmeas.read_wrdata(folder / "wave.dat", ["outd", "rst", "outp", "outn"])
    release, period = params["t_rel"], params["t_period"]
    reset_end = time[(time > release) & (wave["rst"] < params["vdd_bench"] / 2)][0]
    final = fesmeas.period_average(time, wave["outd"], time[-1], period)
    keep = time >= release
    axes.plot((time[keep] - release) * 1e6, (wave["outd"][keep] - final) * 1e3, lw=0.5, color="C0")
    axes.axvline((reset_end + 2 * period - release) * 1e6, lw=0.8, color="C1", label="RRLEN rises")
    axes.axvline(50, lw=0.8, ls=":", color="k")
    axes.set_ylim(-40, 40)
    axes.set_xlabel("time after PD falls (us)")
    axes.set_ylabel("output less final (mV)")
    name = folder.name.replace("_", " ")
    axes.set_title(f"Output about its final level, {name}, slowest wake-up", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)


# ----------------------------------------------------------------------
# Input noise density, choppers held
# ----------------------------------------------------------------------
def read_density(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise MeasurementError(f"{path}: not a two-column density record")
    return data[:, 0], data[:, 1]


def plot_noise(spec, out):
    """Held density at each corner with its white and 1/f fit.

    Below about 300 Hz the bench's 100 Mohm paths from the summing nodes
    to VCMI cut the signal gain, so the input-referred density there is
    the bench's, not the amplifier's. Between that and a few kHz a white
    current into the summing nodes rises as 1/f^2. Only the white and 1/f
    terms belong to the held OTA, and their crossing is its 1/f corner.
    """
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    corners = {}
    for index, corner in enumerate(CORNERS):
        folder = spec / "noise" / corner
        frequency, density = read_density(folder / "density.dat")
        white = need(figures(folder / "run.log"), "vn_white_nv", folder / "run.log")
        fit_white, flicker, _ = fesmeas.noise_terms(frequency, density, NOISE_FIT_LOW, NOISE_FIT_HIGH)
        corners[corner] = flicker / fit_white
        axes.loglog(frequency, density * 1e9, lw=1.0, color=f"C{index}",
                    label=f"{corner}, 1/f corner {corners[corner] / 1e3:.0f} kHz")
        axes.loglog(frequency, np.sqrt(fit_white + flicker / frequency) * 1e9, lw=0.7, ls=":",
                    color=f"C{index}")
        axes.axhline(white, lw=0.8, ls="--", color=f"C{index}")
    axes.axvspan(frequency[0], NOISE_FIT_LOW, color="0.9", lw=0)
    axes.text(1.5, 45, "bench's DC paths", fontsize=6, color="0.3")
    axes.axhline(40, lw=0.8, color="k", label="40 nV/rtHz limit")
    axes.axvline(100e3, lw=0.6, ls=":", color="0.4")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Held amplifier; dashed: folded white level; dotted: OTA's white and 1/f", fontsize=8)
    axes.legend(fontsize=6, loc="upper right")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "noise_density.png", dpi=DPI)
    plt.close(figure)
    return corners


# ----------------------------------------------------------------------
# Residual offset and ripple of every sample
# ----------------------------------------------------------------------
def sample_figures(bench_folder, corner, names):
    """Figures of every sample folder of one corner, as sets."""
    sets = {name: [] for name in names}
    for folder in sorted(bench_folder.glob(f"{corner}_sample_*")):
        logs = [folder / log_name for log_name in ("post.log", "command.log", "run.log")]
        log = next((path for path in logs if path.exists()), logs[-1])
        found = figures(log)
        for name in names:
            sets[name].append(need(found, name, log))
    return {name: np.array(values) for name, values in sets.items()}


def plot_offset(spec, out):
    """Residual offset and ripple of every sample as sorted sets.

    The ripple panel is logarithmic, so the model's ripple before the
    ripple-reduction loop and both ripples after it share one axis.
    """
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2))
    for index, corner in enumerate(CORNERS):
        transistors = sample_figures(spec / "offset", corner,
                                     ["vos_uv", "ripple_rest_mv", "ripple_square_rest_mv"])
        if len(transistors["vos_uv"]) == 0:
            raise MeasurementError(f"no offset samples at {corner}")
        rank = np.arange(1, len(transistors["vos_uv"]) + 1)
        left.plot(rank, np.sort(transistors["vos_uv"]), "o-", ms=3, lw=0.8,
                  color=f"C{index}", label=corner)
        right.semilogy(rank, np.sort(transistors["ripple_rest_mv"]), "o-", ms=3, lw=0.8,
                       color=f"C{index}", label=f"{corner}")
        right.semilogy(rank, np.sort(transistors["ripple_square_rest_mv"]), ".:", ms=4, lw=0.6,
                       color=f"C{index}")
        model_folder = spec / "model"
        if model_folder.exists():
            model = sample_figures(model_folder, corner, ["ripple_peak_v", "ripple_read_mv"])
            count = len(model["ripple_read_mv"])
            if count:
                right.semilogy(np.arange(1, count + 1), np.sort(model["ripple_read_mv"]), "x--",
                               ms=4, lw=0.6, color=f"C{index}")
                right.semilogy(np.arange(1, count + 1), np.sort(model["ripple_peak_v"]) * 1e3, "+:",
                               ms=4, lw=0.6, color=f"C{index}")
    left.set_xlabel("sample, sorted")
    left.set_ylabel("residual input offset (uV)")
    left.set_ylim(-50, 50)
    left.axhline(0, lw=0.5, color="k")
    right.axhline(2, lw=0.8, color="k")
    right.set_xlabel("sample, sorted")
    right.set_ylabel("output ripple peak (mV)")
    right.set_title("o peak, . square part, x model after loop, + before", fontsize=7)
    for axes in (left, right):
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "offset_ripple.png", dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    try:
        corner, value = plot_wake(spec, out)
        corners = plot_noise(spec, out)
        plot_offset(spec, out)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"plot_curves.py: {error}", file=sys.stderr)
        return 1
    print(f"wake-up plotted at {corner} ({value:g} us)")
    for name, frequency in corners.items():
        print(f"1/f corner of the held OTA at {name}: {frequency / 1e3:.1f} kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
