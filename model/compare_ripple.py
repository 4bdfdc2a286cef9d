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
FIGURE = re.compile(r"^\s*ripple_peak_v\s*=\s*(\S+)\s*$", re.MULTILINE)


def sample_values(bench_folder, log_name):
    """{corner: [ripple_peak_v of each sample]} from one bench's runs."""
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
        found = FIGURE.findall(text)
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} ripple_peak_v lines, expected one")
        values.setdefault(match.group("corner"), []).append(float(found[0]))
    return values


def summary(values):
    return max(values), max(values) - min(values), len(values)


def main(argv):
    root = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff/feschop") / "spec"
    model_root = pathlib.Path(argv[2]) / "spec" if len(argv) > 2 else root
    try:
        transistors = sample_values(root / "offset", "post.log")
        model = sample_values(model_root / "model", "command.log")
    except ValueError as error:
        print(f"compare_ripple: {error}", file=sys.stderr)
        return 1
    corners = sorted(set(transistors) | set(model))
    if not corners or not transistors or not model:
        print(f"compare_ripple: no sample runs of both benches under {root}", file=sys.stderr)
        return 1
    print("corner    set          samples  worst (mV)  spread (mV)")
    for corner in corners:
        for name, sets in (("offset", transistors), ("model", model)):
            if corner not in sets:
                print(f"{corner:<9} {name:<12} none")
                continue
            worst, spread, count = summary(sets[corner])
            print(f"{corner:<9} {name:<12} {count:>7}  {worst * 1e3:>10.2f}  {spread * 1e3:>11.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
