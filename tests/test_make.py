# ----------------------------------------------------------------------
# test_make.py   main job builds what it simulates
# ----------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main_command():
    text = (ROOT / "README.md").read_text()
    use = text.split("## 5. Use", 1)[1]
    commands = re.findall(r"^    (make \S+.*)$", use, re.MULTILINE)
    assert commands, "README section 5 names no make command"
    return commands[0].split()


@pytest.fixture
def clean_tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for folder in ("rtl", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def dry_run(tree, command):
    result = subprocess.run(command + ["-n"], cwd=tree, capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def first_line(lines, pattern):
    for index, line in enumerate(lines):
        if re.search(pattern, line):
            return index
    return None


def test_main_command_builds_rtl_and_layout(clean_tree):
    lines = dry_run(clean_tree, main_command())
    simulate = first_line(lines, r"\bsignoff sim\b")
    rtl = first_line(lines, r"\biverilog\b.*fes_ctrl")
    layout = first_line(lines, r"layout/fes_ota\.py")
    assert simulate is not None, "the main command simulates nothing"
    assert rtl is not None and rtl < simulate, "the RTL image is not built before the run"
    assert layout is not None and layout < simulate, "the layout is not built before the run"


@pytest.mark.parametrize("target", ["sim", "strobe_reset", "model-noise"])
def test_simulating_targets_build_layout(clean_tree, target):
    lines = dry_run(clean_tree, ["make", target])
    assert first_line(lines, r"layout/fes_ota\.py") is not None
    assert first_line(lines, r"\biverilog\b") is not None
