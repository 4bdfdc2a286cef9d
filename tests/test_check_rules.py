# ----------------------------------------------------------------------
# test_check_rules.py   own kit-rule script on drawn test layouts
# ----------------------------------------------------------------------
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


def draw(folder, shapes, name="case.gds", top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    path = folder / name
    layout.write(str(path))
    return path


def check(path, top="top"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top],
                            capture_output=True, text=True)
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def tie(left, bottom, size=1.0):
    box = (left, bottom, left + size, bottom + size)
    return [(ACTIV, box), (PSD, box)]


# a tie and a wide Metal2 pair, so that the LU.b part has something to judge
def base():
    return tie(0, 0) + [(ACTIV, (2, 0, 3, 1))]


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------
@pytest.mark.parametrize("far_edge, passes", [(20.9, True), (21.1, False)])
def test_lub_reach_along_a_bar(tmp_path, far_edge, passes):
    # tie from x = 0 to 1, N+ bar from 3 to far_edge at the same height
    rc, figures = check(draw(tmp_path, tie(0, 0) + [(ACTIV, (3, 0, far_edge, 1))]))
    assert rc == 0
    assert figures["lub_worst_um"] == pytest.approx(far_edge - 1, abs=0.05)
    assert (figures["lub_worst_um"] <= 20) == passes
    assert figures["lub_areas_beyond"] == (0 if passes else 1)


def test_lub_farthest_point_between_two_ties(tmp_path):
    # Ties at both ends, bar 10 um above them: the farthest point is the
    # middle of the bar's top edge, not a vertex.
    shapes = tie(0, 0) + tie(29, 0) + [(ACTIV, (0, 11, 30, 12))]
    rc, figures = check(draw(tmp_path, shapes))
    assert rc == 0
    assert figures["lub_worst_um"] == pytest.approx((14.0 ** 2 + 11.0 ** 2) ** 0.5, abs=0.05)
    assert figures["lub_worst_x_um"] == pytest.approx(15.0, abs=0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_lub_worst_of_two_areas_either_order(tmp_path, order):
    areas = [(ACTIV, (3, 0, 8, 1)), (ACTIV, (-16, 0, -3, 1))]
    rc, figures = check(draw(tmp_path, tie(0, 0) + areas[::order]))
    assert rc == 0
    assert figures["lub_worst_um"] == pytest.approx(16.0, abs=0.05)
    assert figures["lub_nplus_areas"] == 2


def test_lub_ignores_nwell_and_its_p_plus(tmp_path):
    # N+ in NWell is a tap, not judged; P+ in NWell is no substrate tie
    shapes = tie(0, 0) + [(ACTIV, (3, 0, 13, 1)),
                          (NWELL, (30, -5, 60, 5)), (ACTIV, (40, 0, 41, 1)),
                          (ACTIV, (14, 0, 15, 1)), (PSD, (14, 0, 15, 1)), (NWELL, (13.5, -1, 15.5, 2))]
    rc, figures = check(draw(tmp_path, shapes))
    assert rc == 0
    assert figures["lub_worst_um"] == pytest.approx(12.0, abs=0.05)
    assert figures["lub_ties"] == 1


def test_lub_no_tie_fails(tmp_path):
    rc, _ = check(draw(tmp_path, [(ACTIV, (0, 0, 5, 1))]))
    assert rc != 0


def test_lub_no_nplus_fails(tmp_path):
    rc, _ = check(draw(tmp_path, tie(0, 0)))
    assert rc != 0


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------
def pair(layer, width, space, run, second_width=None):
    second_width = width if second_width is None else second_width
    return [(layer, (0, 0, run, width)),
            (layer, (0, width + space, run, width + space + second_width))]


@pytest.mark.parametrize("space, count", [(0.25, 0), (0.23, 1)])
def test_wide_metal2_pair(tmp_path, space, count):
    rc, figures = check(draw(tmp_path, base() + pair(METAL2, 0.5, space, 5.0)))
    assert rc == 0
    assert figures["wide_space_metal2_e"] == count
    assert figures["wide_space_violations"] == count


def test_narrow_metal2_pair_not_covered(tmp_path):
    rc, figures = check(draw(tmp_path, base() + pair(METAL2, 0.39, 0.23, 5.0)))
    assert rc == 0
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_one_wide_line_is_enough(tmp_path, order):
    lines = pair(METAL2, 0.5, 0.23, 5.0, second_width=0.2)
    rc, figures = check(draw(tmp_path, base() + lines[::order]))
    assert rc == 0
    assert figures["wide_space_violations"] == 1


def test_neighbour_of_a_narrow_neck_not_covered(tmp_path):
    # wide pad, narrow line leaving it, a narrow neighbour beside the line only
    lines = [(METAL2, (0, 0, 2, 2)), (METAL2, (2, 0.9, 8, 1.1)), (METAL2, (3, 1.33, 8, 1.53))]
    rc, figures = check(draw(tmp_path, base() + lines))
    assert rc == 0
    assert figures["wide_space_violations"] == 0


def test_gap_seen_through_another_line_counts_once(tmp_path):
    # 10.5 um line, then two narrow lines 0.1 um apart: only the nearer one
    # faces the wide line, the other is shielded
    lines = [(METAL2, (0, 0, 12, 10.5)), (METAL2, (0, 10.6, 12, 10.8)), (METAL2, (0, 10.9, 12, 11.1))]
    rc, figures = check(draw(tmp_path, base() + lines))
    assert rc == 0
    assert figures["wide_space_metal2_e"] == 1
    assert figures["wide_space_metal2_f"] == 1


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.2, 1)])
def test_wide_metal2_run(tmp_path, run, count):
    rc, figures = check(draw(tmp_path, base() + pair(METAL2, 0.5, 0.23, run)))
    assert rc == 0
    assert figures["wide_space_violations"] == count


@pytest.mark.parametrize("width, count", [(10.5, 1), (10.0, 0)])
def test_very_wide_metal2_pair(tmp_path, width, count):
    # "wider than 10 um", so a line of exactly 10 um is not covered
    rc, figures = check(draw(tmp_path, base() + pair(METAL2, width, 0.5, 12.0)))
    assert rc == 0
    assert figures["wide_space_metal2_f"] == count
    assert figures["wide_space_metal2_e"] == 0
    assert figures["wide_space_violations"] == count


@pytest.mark.parametrize("space, count", [(0.23, 0), (0.21, 1)])
def test_wide_metal1_pair(tmp_path, space, count):
    rc, figures = check(draw(tmp_path, base() + pair(METAL1, 0.4, space, 5.0)))
    assert rc == 0
    assert figures["wide_space_metal1_e"] == count


@pytest.mark.parametrize("space, run, count", [(4.9, 60, 1), (5.0, 60, 0), (4.9, 40, 0)])
def test_wide_topmetal2_pair(tmp_path, space, run, count):
    rc, figures = check(draw(tmp_path, base() + pair(TOPMETAL2, 6.0, space, run)))
    assert rc == 0
    assert figures["wide_space_topmetal2_br"] == count


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    rc, _ = check(tmp_path / "absent.gds")
    assert rc != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    rc, _ = check(path)
    assert rc != 0


def test_missing_top_cell_fails(tmp_path):
    rc, _ = check(draw(tmp_path, base()), top="fes_ota")
    assert rc != 0


# ----------------------------------------------------------------------
# The bench wrapper under signoff: the netlist names the cell measured
# ----------------------------------------------------------------------
BENCH = ROOT / "benches" / "layout_rules.sh"


def bench(tmp_path, netlist_text):
    # the wrapper runs from the project's root: layout/ and build/layout/
    (tmp_path / "layout").mkdir(exist_ok=True)
    (tmp_path / "layout" / "check_rules.py").symlink_to(SCRIPT)
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    env = {"PATH": "/usr/bin:/bin", "PYTHON_EXE": sys.executable,
           "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run(["bash", str(BENCH)], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


def test_bench_measures_the_extracted_cell(tmp_path):
    (tmp_path / "build" / "layout").mkdir(parents=True)
    draw(tmp_path / "build" / "layout", base(), name="blk.gds", top="blk")
    result = bench(tmp_path, "* blk, extracted by Magic\n.subckt blk A B\n.ends\n")
    assert result.returncode == 0
    assert "lub_worst_um = " in result.stdout


def test_bench_refuses_a_schematic(tmp_path):
    (tmp_path / "build" / "layout").mkdir(parents=True)
    draw(tmp_path / "build" / "layout", base(), name="blk.gds", top="blk")
    result = bench(tmp_path, "* blk schematic\n.subckt blk A B\n.ends\n")
    assert result.returncode != 0


def test_bench_fails_without_its_netlist(tmp_path):
    result = bench(tmp_path, None)
    assert result.returncode != 0
