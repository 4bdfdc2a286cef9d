# ----------------------------------------------------------------------
# compare_ripple.py   model ripple against the offset bench, per corner
# ----------------------------------------------------------------------
"""Usage: python3 -m model.compare_ripple [RUN_FOLDER [MODEL_RUN_FOLDER]]

RUN_FOLDER is a signoff output folder (default build/signoff/feschop),
which holds the model bench's runs too unless MODEL_RUN_FOLDER is given.
The offset bench's sample runs and the model bench's sample runs draw
their mismatch over different device lists, so sample n of one is not
sample n of the other.  The two sets are compared per corner by their
worst value and their spread, never sample by sample."""

import pathlib
import re
import sys

FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")

# (bench, log, figure, scale to mV, label)
SETS = [
    ("offset", "post.log", "ripple_rest_mv", 1.0, "offset, at rest"),
    ("model", "command.log", "ripple_read_mv", 1.0, "model, after RRL"),
    ("model", "command.log", "ripple_peak_v", 1e3, "model, before RRL"),
]


def sample_values(bench_folder, log_name, figure):
    """{corner: [figure of each sample]} from one bench's runs."""
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = {}
    for run in sorted(pathlib.Path(bench_folder).glob("*_sample_*")):
        match = FOLDER.match(run.name)
        if not match:
            continue
        log = run / log_name
        try:
            text = log.read_text()
        except OSError as error:
            raise ValueError(f"cannot read {log}: {error}") from error
        found = pattern.findall(text)
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} {figure} lines, expected one")
        try:
            values.setdefault(match.group("corner"), []).append(float(found[0]))
        except ValueError as error:
            raise ValueError(f"{log}: {figure} is not a number") from error
    return values


def summary(values):
    return max(values), max(values) - min(values), len(values)


def check_sets(sets):
    """Every set holds every corner with the same number of samples."""
    corners = sorted(set().union(*(found.keys() for found in sets.values())))
    if not corners:
        raise ValueError("no sample runs")
    for corner in corners:
        counts = {label: len(found.get(corner, [])) for label, found in sets.items()}
        missing = [label for label, count in counts.items() if count == 0]
        if missing:
            raise ValueError(f"{corner}: no set of {', '.join(missing)}")
        if len(set(counts.values())) != 1:
            listed = ", ".join(f"{label} {count}" for label, count in counts.items())
            raise ValueError(f"{corner}: unequal sample counts ({listed})")
    return corners


def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff/feschop") / "spec"
    model_root = pathlib.Path(argv[2]) / "spec" if len(argv) > 2 else root
    folders = {"offset": root / "offset", "model": model_root / "model"}
    try:
        sets = {}
        for bench, log_name, figure, scale, label in SETS:
            found = sample_values(folders[bench], log_name, figure)
            sets[label] = {corner: [value * scale for value in values]
                           for corner, values in found.items()}
        corners = check_sets(sets)
    except ValueError as error:
        print(f"compare_ripple: {error}", file=sys.stderr)
        return 1
    print("corner    set                 samples  worst (mV)  spread (mV)")
    for corner in corners:
        for label, found in sets.items():
            worst, spread, count = summary(found[corner])
            print(f"{corner:<9} {label:<19} {count:>7}  {worst:>10.3f}  {spread:>11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
