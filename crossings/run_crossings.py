#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_crossings.py   block benches at every range crossing
# ----------------------------------------------------------------------
import csv
import os
import pathlib
import re
import signal
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
BENCHES = ["bias_op", "startup", "ota_loop", "ota_offset", "inet_switch", "clkgen", "tmux",
           "rrl_loop", "rrl_stab"]
SAMPLES = {"ota_offset": 10}
TIME_LIMIT = 3600

FIGURES = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+?)(\(sigma [^)]*\))?$")
MORE = re.compile(r"^(.*) and (\d+) more$")
LOGGED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.figures = []
        self.rows = []
        self.problems = []
        self.seconds = 0.0

    @property
    def verdict(self):
        if self.problems:
            return "fail"
        if any(not status.startswith("met") for _, status in self.rows):
            return "fail"
        return "pass" if self.rows else "no row"


# ----------------------------------------------------------------------
# One bench at one crossing
# ----------------------------------------------------------------------
def command(bench, corner, folder):
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    if bench in SAMPLES:
        return line + ["--samples", str(SAMPLES[bench]), "-j", "2"]
    return line + ["-j", "1"]


def read_output(run, text, folder):
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off"):
            continue
        found = FIGURES.match(line)
        if found and found.group(1) == run.bench and found.group(2) == run.corner:
            items = found.group(4)
            more = MORE.match(items)
            if more:
                items = more.group(1)
            pairs = [PAIR.match(item) for item in items.split(", ")]
            if not all(pairs):
                run.problems.append(found.group(4))
                continue
            run.figures += [(pair.group(1), pair.group(2)) for pair in pairs]
            if more:
                read_rest(run, folder, int(more.group(2)))
            continue
        found = ROW.match(line)
        if found:
            run.rows.append((found.group(1), found.group(2)))
            continue
        run.problems.append(f"unread line: {line}")


# signoff sim prints the first figures of a run only, so the rest are
# taken from the deck's own log in the order printed
def read_rest(run, folder, count):
    log = folder / "spec" / run.bench / run.corner / "run.log"
    if not log.is_file():
        run.problems.append(f"{count} figures not printed and no {log.name}")
        return
    known = {name for name, _ in run.figures}
    rest = []
    for line in log.read_text(errors="replace").splitlines():
        found = LOGGED.match(line.strip())
        if found and found.group(1) not in known:
            known.add(found.group(1))
            rest.append((found.group(1), f"{float(found.group(2)):.5g}"))
    if len(rest) != count:
        run.problems.append(f"{count} more figures printed, {len(rest)} found in {log.name}")
    run.figures += rest


def simulate(bench, corner):
    run = Run(bench, corner)
    folder = OUT / "runs" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{corner}.log"
    start = time.monotonic()
    process = subprocess.Popen(command(bench, corner, folder), cwd=ROOT, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               start_new_session=True)
    try:
        text, _ = process.communicate(timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        text, _ = process.communicate()
        run.problems.append(f"stopped after {TIME_LIMIT} s")
    run.seconds = time.monotonic() - start
    log.write_text(text)

    read_output(run, text, folder)
    missed = any(not status.startswith("met") for _, status in run.rows)
    if process.returncode not in (0, None) and not (missed or run.problems):
        run.problems.append(f"signoff sim exit {process.returncode}: {last_words(text)}")
    elif process.returncode not in (0, None) and run.problems:
        run.problems.append(f"signoff sim exit {process.returncode}")
    if not run.figures and not run.problems:
        run.problems.append("no figure printed")
    return run


def last_words(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------
def write_record(runs, corners):
    with open(OUT / "record.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["bench", "crossing", "verdict", "figures", "rows", "problems", "seconds"])
        for run in runs:
            table.writerow([run.bench, run.corner, run.verdict,
                            " ".join(f"{name}={value}" for name, value in run.figures),
                            " | ".join(f"{name}: {status}" for name, status in run.rows),
                            " | ".join(run.problems), f"{run.seconds:.0f}"])

    lines = ["# Block benches at the range crossings", "",
             f"Configuration {CONFIG}, schematic netlists, one run per bench and crossing.", "",
             "| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    lines += ["", "| Bench | Crossing | Verdict | Rows | Figures | Problems |", "|---|---|---|---|---|---|"]
    for run in runs:
        rows = "<br>".join(f"{name}: {status}" for name, status in run.rows) or "none"
        figures = " ".join(f"{name}={value}" for name, value in run.figures)
        problems = "<br>".join(run.problems) or "none"
        lines.append(f"| {run.bench} | {run.corner} | {run.verdict} | {rows} | {figures} | {problems} |")
    (OUT / "record.md").write_text("\n".join(lines) + "\n")


def main():
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    only = sys.argv[1:]
    OUT.mkdir(parents=True, exist_ok=True)
    runs = []
    for corner in corners:
        for bench in BENCHES:
            if only and bench not in only:
                continue
            run = simulate(bench, corner["name"])
            print(f"{run.bench:12s} {run.corner:14s} {run.verdict:7s} {run.seconds:6.0f} s "
                  + "; ".join(run.problems), flush=True)
            runs.append(run)
            write_record(runs, corners)
    failed = sum(run.verdict == "fail" for run in runs)
    print(f"{len(runs)} runs, {failed} failed; record in {OUT / 'record.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
