import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "cells" / "kit_rules.py"

ACTIV, PSD, NWELL, NBULAY = (1, 0), (14, 0), (31, 0), (32, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, IND = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0), (27, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        return self

    def tie(self, x1, y1, x2, y2):
        return self.box(ACTIV, x1, y1, x2, y2).box(PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    def nplus(self, x1, y1, x2, y2):
        return self.box(ACTIV, x1, y1, x2, y2)

    def write(self, folder):
        path = folder / "case.gds"
        self.layout.write(str(path))
        return path


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True, timeout=120)


def figures(path, *extra):
    result = run(path, *extra)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["lub_worst_um", "spacing_violations"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    return values["lub_worst_um"], values["spacing_violations"], result.stderr


def column():
    """A substrate tie from x = 0 to 1 um, 10 um tall."""
    return Drawing().tie(0, 0, 1, 10)


# latch-up
@pytest.mark.parametrize("far_edge", [15, 25])
def test_lub_single_area(tmp_path, far_edge):
    drawing = column().nplus(far_edge - 2, 2, far_edge + 1, 8)
    worst, violations, log = figures(drawing.write(tmp_path))
    assert worst == pytest.approx(far_edge, abs=0.01)
    assert violations == 0
    assert ("beyond 20 um" in log) == (far_edge > 20)


@pytest.mark.parametrize("order", ["near_first", "far_first", "far_left"])
def test_lub_worst_of_two(tmp_path, order):
    drawing = column()
    near, far = (13, 2, 16, 8), (23, 2, 26, 8)
    if order == "far_left":
        far = (-25, 2, -22, 8)
    for area in ((near, far) if order == "near_first" else (far, near)):
        drawing.nplus(*area)
    worst, _, _ = figures(drawing.write(tmp_path))
    assert worst == pytest.approx(25, abs=0.01)


def test_lub_euclidean_corner(tmp_path):
    drawing = column().nplus(10, 10, 13, 13)
    worst, _, _ = figures(drawing.write(tmp_path))
    assert worst == pytest.approx((12**2 + 3**2) ** 0.5, abs=0.01)


def test_lub_tie_ring_inside(tmp_path):
    drawing = Drawing().tie(0, 0, 40, 2).tie(0, 38, 40, 40).tie(0, 2, 2, 38).tie(38, 2, 40, 38)
    drawing.nplus(19, 19, 21, 21)
    worst, _, _ = figures(drawing.write(tmp_path))
    assert worst == pytest.approx(18, abs=0.01)


def test_lub_ignores_nplus_in_nwell(tmp_path):
    drawing = column().nplus(13, 2, 16, 8).box(NWELL, 45, 0, 60, 10).nplus(48, 2, 51, 8)
    worst, _, _ = figures(drawing.write(tmp_path))
    assert worst == pytest.approx(15, abs=0.01)


def isolated_ring(drawing, buried):
    drawing.box(NWELL, 28, -5, 45, -3).box(NWELL, 28, 13, 45, 15).box(NWELL, 28, -3, 30, 13).box(NWELL, 43, -3, 45, 13)
    if buried:
        drawing.box(NBULAY, 28, -5, 45, 15)
    return drawing.tie(31, 2, 32, 8)


@pytest.mark.parametrize("buried, expected", [(True, 25), (False, 8)])
def test_lub_isolated_tap_is_no_tie(tmp_path, buried, expected):
    # the tap in the ring is 5 to 8 um from the N+ area, the column 22 to 25 um
    drawing = isolated_ring(column().nplus(23, 2, 26, 8), buried)
    worst, _, _ = figures(drawing.write(tmp_path))
    assert worst == pytest.approx(expected, abs=0.01)


def test_lub_counts_nplus_in_isolated_pwell(tmp_path):
    drawing = isolated_ring(column(), True).nplus(38, 2, 40, 8)
    worst, _, _ = figures(drawing.write(tmp_path))
    assert worst == pytest.approx(39, abs=0.01)


def test_lub_without_any_tie_fails(tmp_path):
    drawing = Drawing().nplus(0, 0, 3, 3)
    worst, _, log = figures(drawing.write(tmp_path))
    assert worst >= 1e5
    assert "no substrate tie" in log


def test_lub_without_nplus(tmp_path):
    worst, violations, _ = figures(column().write(tmp_path))
    assert (worst, violations) == (0, 0)


# wide-metal spacing
def pair(layer, wide, gap, neighbour, run, neighbour_run=None):
    """A wide line from x = 0 and a neighbour beside it at the gap, both on one layer."""
    drawing = Drawing().tie(-50, -50, -49, -49)
    drawing.box(layer, 0, 0, wide, run)
    drawing.box(layer, wide + gap, 0, wide + gap + neighbour, neighbour_run or run)
    return drawing


SPACING_CASES = {
    "m1_wide": (METAL1, 0.5, 0.21, 0.2, 2, None, 1),
    "m1_wide_legal": (METAL1, 0.5, 0.22, 0.2, 2, None, 0),
    "m1_short_run": (METAL1, 0.5, 0.21, 0.2, 2, 0.8, 0),
    "m1_at_width": (METAL1, 0.3, 0.21, 0.2, 2, None, 0),
    "m1_above_width": (METAL1, 0.32, 0.21, 0.2, 2, None, 1),
    "m1_very_wide": (METAL1, 12, 0.5, 0.5, 12, None, 1),
    "m1_both_rules": (METAL1, 12, 0.2, 0.5, 12, None, 2),
    "m2_wide": (METAL2, 0.5, 0.23, 0.2, 2, None, 1),
    "m2_wide_legal": (METAL2, 0.5, 0.24, 0.2, 2, None, 0),
    "m2_under_width": (METAL2, 0.38, 0.23, 0.2, 2, None, 0),
    "m2_two_wide_lines": (METAL2, 0.5, 0.23, 0.5, 2, None, 1),
    "m4_wide": (METAL4, 0.5, 0.23, 0.2, 2, None, 1),
    "m5_wide": (METAL5, 0.5, 0.23, 0.2, 2, None, 1),
    "m3_very_wide": (METAL3, 12, 0.5, 0.5, 12, None, 1),
    "m3_very_wide_legal": (METAL3, 12, 0.6, 0.5, 12, None, 0),
    "m3_very_wide_short_run": (METAL3, 12, 0.5, 0.5, 12, 9, 0),
    "m3_under_width": (METAL3, 9, 0.5, 0.5, 12, None, 0),
    "tm2_wide": (TOPMETAL2, 6, 4.5, 2, 60, None, 1),
    "tm2_wide_legal": (TOPMETAL2, 6, 5.0, 2, 60, None, 0),
    "tm2_short_run": (TOPMETAL2, 6, 4.5, 2, 60, 45, 0),
    "tm2_at_width": (TOPMETAL2, 5, 4.5, 2, 60, None, 0),
}


@pytest.mark.parametrize("case", SPACING_CASES)
def test_spacing(tmp_path, case):
    layer, wide, gap, neighbour, run, neighbour_run, expected = SPACING_CASES[case]
    worst, violations, log = figures(pair(layer, wide, gap, neighbour, run, neighbour_run).write(tmp_path))
    assert violations == expected
    assert worst == 0
    assert len([line for line in log.splitlines() if "space under" in line]) == expected
    if expected:
        assert f"layer {layer[0]}/{layer[1]}" in log


def test_spacing_not_within_inductor(tmp_path):
    drawing = pair(TOPMETAL2, 6, 4.5, 2, 60).box(IND, -10, -10, 10, 70)
    _, violations, _ = figures(drawing.write(tmp_path))
    assert violations == 0


def test_spacing_adds_up_over_layers(tmp_path):
    drawing = Drawing().tie(-50, -50, -49, -49)
    for layer, x, wide, gap, run in ((METAL1, 0, 0.5, 0.21, 2), (METAL2, 0, 0.5, 0.23, 2),
                                     (METAL3, 0, 12, 0.5, 12), (TOPMETAL2, 20, 6, 4.5, 60)):
        drawing.box(layer, x, 0, x + wide, run).box(layer, x + wide + gap, 0, x + wide + gap + 2, run)
    _, violations, _ = figures(drawing.write(tmp_path))
    assert violations == 4


# unreadable input
def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_truncated_file(tmp_path):
    path = pair(METAL1, 0.5, 0.21, 0.2, 2).write(tmp_path)
    path.write_bytes(path.read_bytes()[:-40])
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = run(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_unknown_top_cell(tmp_path):
    result = run(column().write(tmp_path), "cfoa")
    assert result.returncode != 0
    assert "no cell cfoa" in result.stderr


def test_no_activ(tmp_path):
    drawing = Drawing().box(METAL1, 0, 0, 1, 1)
    result = run(drawing.write(tmp_path))
    assert result.returncode != 0
    assert "no Activ" in result.stderr


def test_flattens_hierarchy(tmp_path):
    drawing = column()
    child = drawing.layout.create_cell("child")
    child.shapes(drawing.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 3, 6))
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(23, 2))))
    worst, _, _ = figures(drawing.write(tmp_path))
    assert worst == pytest.approx(25, abs=0.01)


# the drawn cfoa, in place of the command bench that signoff refuses
def test_drawn_cfoa():
    gds = ROOT / "build" / "gds" / "cfoa.gds"
    assert gds.is_file(), f"{gds} is missing, make layout draws it"
    worst, violations, _ = figures(gds, "cfoa")
    assert worst <= 20
    assert violations == 0
