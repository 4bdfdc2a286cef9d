# ----------------------------------------------------------------------
# records.py   long model records written outside CI
# ----------------------------------------------------------------------
"""Usage: python3 -m model.records noise|linearity|power RUN_ROOT OUT_FOLDER

RUN_ROOT holds one signoff output folder per corner (RUN_ROOT/CORNER),
each left by 'signoff sim signoff/feschop.toml model --corner CORNER'."""

import math
import pathlib
import sys

import numpy as np

from . import gain, noise, power
from .evaluate import REQUIRED, evaluate
from .parameters import ParameterError, read_parameters

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NOISE_SECONDS = 10.0
NOISE_SEED = 20261225
BAND = (0.1, 10.0)


def corner_parameters(root, corner):
    path = pathlib.Path(root) / corner / "spec" / "model" / corner / "model_params.txt"
    return read_parameters(path, REQUIRED), path


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------
def noise_record(root, out):
    p, source = corner_parameters(root, "tt")
    white, corner, f_chop = p["vn_white_v_per_rthz"], p["vn_corner_hz"], p["f_chop_hz"]
    record, rate = noise.chopped_record(NOISE_SECONDS, white, corner, f_chop, NOISE_SEED)
    rms = noise.band_rms(record, rate, *BAND)
    frequency, density = noise.density_estimate(record, rate, segments=10)
    held_rms = math.sqrt(np.trapezoid(noise.held_density(np.linspace(*BAND, 10001), white, corner),
                                      np.linspace(*BAND, 10001)))
    floor = float(np.mean(density[(frequency > 10) & (frequency < 1e3)]) ** 0.5)

    plot = out / "model_noise.png"
    spectrum_plot(frequency, density, white, corner, f_chop, plot)
    lines = [
        "# Model noise record, tt",
        "",
        f"Parameters: {source} (held amplifier from .noise with the choppers held).",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Record | {NOISE_SECONDS:g} s, one value per chopper period, seed {NOISE_SEED} |",
        f"| Held white density W | {white * 1e9:.2f} nV/rtHz |",
        f"| Held flicker corner | {corner:.0f} Hz |",
        f"| Chopped floor, 10 Hz to 1 kHz, from the record | {floor * 1e9:.2f} nV/rtHz |",
        f"| Input-referred rms, 0.1 Hz to 10 Hz, chopped record | {rms * 1e9:.1f} nV |",
        f"| Same band, held amplifier, W^2 (1 + fc/f) extrapolated below 100 kHz | {held_rms * 1e9:.1f} nV |",
        "",
        f"Spectrum: {plot.name}.",
    ]
    (out / "model_noise.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def spectrum_plot(frequency, density, white, corner, f_chop, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = frequency > 0
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.loglog(frequency[keep], np.sqrt(density[keep]) * 1e9, lw=0.6, label="chopped record")
    axes.loglog(frequency[keep], np.sqrt(noise.held_density(frequency[keep], white, corner)) * 1e9,
                lw=1.0, label="held amplifier")
    axes.loglog(frequency[keep],
                np.sqrt(noise.chopped_density(frequency[keep], white, corner, f_chop)) * 1e9,
                lw=1.0, ls="--", label="folded density")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Model, tt: 10 s chopped noise record")
    axes.grid(True, which="both", lw=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# ----------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------
def open_loop_profile(swing_path, low, high, resistive_gain=100.0):
    """OTA gain against the differential output, relative to its centre,
    from the swing sweep of the same run (gain of 100 through resistors).

    The sweep's slope s gives the loop gain A beta = 1 / (100/s - 1)."""
    data = np.loadtxt(swing_path)
    sweep, output = data[:, 0], data[:, 1]
    slope = np.gradient(output, sweep)
    beta = 1.0 / (1.0 + resistive_gain)
    with np.errstate(divide="ignore"):
        loop = 1.0 / (beta * (resistive_gain / slope - 1.0))
    centre = int(np.argmin(np.abs(output)))
    # The slope's last digits scatter, so 1/A is smoothed by a polynomial
    # between the swing edges, which lie beyond full scale on both sides.
    inside = (output >= low) & (output <= high)
    if inside.sum() < 10:
        raise ValueError("too few sweep points inside the swing")
    output = output[inside]
    inverse = np.polyval(np.polyfit(output, loop[centre] / loop[inside], 4), output)
    order = np.argsort(output)
    return output[order], (1.0 / inverse)[order]


def linearity_record(root, out):
    p, source = corner_parameters(root, "tt")
    figures = evaluate(p)
    swing_path = source.parent / "swing.dat"
    levels, relative = open_loop_profile(swing_path, p["swing_low_v"], p["swing_high_v"])

    a1 = gain.chopped_first_stage_gain(p["a1_v_per_v"], p["gm1_s"], p["f_chop_hz"], p["c_d1_f"])
    a0 = p["a0_v_per_v"] * a1 / p["a1_v_per_v"]
    edge = (1 - figures["input_loss"]) / (1 - figures["feedback_loss"])
    inputs = np.linspace(-5e-3, 5e-3, 21)
    outputs = []
    for vin in inputs:
        vout = vin * 100.0
        for _ in range(50):
            scale = float(np.interp(vout, levels, relative))
            held = gain.held_gain(p["cin_f"], p["cfb_f"], p["cp_f"], a0 * scale, p["cgd_net_f"], a1)
            vout = held * edge * vin
        outputs.append(vout)
    outputs = np.array(outputs)
    slope, offset = np.polyfit(inputs, outputs, 1)
    error = outputs - (slope * inputs + offset)
    worst = float(np.max(np.abs(error)))
    lines = [
        "# Model full-scale linearity, tt",
        "",
        f"Parameters: {source}; OTA gain against output from {swing_path.name} of the same run.",
        "",
        f"Best-fit gain {20 * math.log10(slope):.4f} dB; worst deviation from the line "
        f"{worst * 1e6:.1f} uV at the output, {worst / (slope * 5e-3) * 100:.4f} % of full scale.",
        "",
        "| Input (mV) | Output (mV) | Deviation (uV) |",
        "|---|---|---|",
    ]
    lines += [f"| {vin * 1e3:+.1f} | {vout * 1e3:+.3f} | {dev * 1e6:+.2f} |"
              for vin, vout, dev in zip(inputs, outputs, error)]
    (out / "model_linearity.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# ----------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------
def power_record(root, out):
    lines = [
        "# Model power over a 1 ms window",
        "",
        "Active and power-down currents from the whole-IP run of the model bench at each corner.",
        "",
        "| Corner | VDD (V) | Active (uA) | Power-down (nA) | Awake (us) | Window average (uW) | Active power (uW) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        p, _ = corner_parameters(root, corner)
        average = power.window_power(p["vdd_v"], p["i_active_a"], p["i_powerdown_a"],
                                     p["awake_s"], p["window_s"])
        lines.append(f"| {corner} | {p['vdd_v']:.2f} | {p['i_active_a'] * 1e6:.2f} | "
                     f"{p['i_powerdown_a'] * 1e9:.1f} | {p['awake_s'] * 1e6:.0f} | "
                     f"{average * 1e6:.3f} | {p['vdd_v'] * p['i_active_a'] * 1e6:.2f} |")
    (out / "model_power.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv):
    if len(argv) != 4 or argv[1] not in ("noise", "linearity", "power"):
        print(__doc__, file=sys.stderr)
        return 2
    out = pathlib.Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    try:
        {"noise": noise_record, "linearity": linearity_record, "power": power_record}[argv[1]](argv[2], out)
    except (ParameterError, OSError, ValueError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
