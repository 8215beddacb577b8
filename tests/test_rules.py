"""Tests of kudzu.rules and scripts/rules.py on small layouts drawn here."""

import math
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, PostRun

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    """One cell drawn in um and written as GDS."""

    def __init__(self, cell: str = "top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell)

    def box(self, layer: tuple, left: float, bottom: float, right: float, top: float) -> None:
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left: float, bottom: float, implant: tuple = PSD) -> None:
        """A 1 um square of active under implant."""
        self.box(ACTIV, left, bottom, left + 1, bottom + 1)
        self.box(implant, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)

    def ring(self, layer: tuple, outer: float, size: float, width: float) -> None:
        """A square ring from outer to size on both axes, width wide."""
        ring = db.DPolygon(db.DBox(outer, outer, size, size))
        ring.insert_hole(db.DBox(outer + width, outer + width, size - width, size - width))
        self.cell.shapes(self.layout.layer(*layer)).insert(ring)

    def nplus(self, left: float, bottom: float, right: float, top: float) -> None:
        self.box(ACTIV, left, bottom, right, top)
        self.box(NSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def substrate(self) -> None:
        """A tie and N+ area 6 um from it, which pass LU.b, below the metal tests."""
        self.tie(0, -50)
        self.nplus(5, -50, 7, -49)

    def lines(self, layer: tuple, width: float, space: float, run: float, neighbour: float) -> None:
        """A line width wide and a neighbour beside it, space apart over run."""
        self.box(layer, 0, 0, width, run)
        self.box(layer, width + space, 0, width + space + neighbour, run)

    def write(self, path) -> str:
        self.layout.write(str(path))
        return str(path)


# ------------------------------------------------------------------ LU.b


@pytest.mark.parametrize("reach, passes", [(19, True), (21, False)])
def test_nplus_tie_distance(run_rules, tmp_path, reach, passes):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(reach - 1, 0, reach + 1, 1)
    run = run_rules(drawing.write(tmp_path / "lub.gds"))
    assert (run.returncode == 0) == passes, run.stderr
    assert run.figures["lub_max_um"] == pytest.approx(reach, abs=0.005)
    assert run.figures["lub_violations"] == (0 if passes else 1)
    assert run.figures["lub_nplus_shapes"] == 1
    assert run.figures["lub_tie_shapes"] == 1


def test_every_part_of_the_nplus_counts(run_rules, tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(10, 0, 22, 1)
    run = run_rules(drawing.write(tmp_path / "lub.gds"))
    assert run.returncode != 0
    assert run.figures["lub_max_um"] == pytest.approx(21, abs=0.005)
    assert run.figures["lub_violations"] == 1
    assert "LU.b: 1 N+ shapes reach beyond 20 um" in run.stderr


# The farthest corner lies at (x, y) from the tie's nearest corner
@pytest.mark.parametrize("x, y, passes", [(15, 15, False), (17.2, 9.2, True)])
def test_oblique_distance_is_euclidean(run_rules, tmp_path, x, y, passes):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(x, y, x + 1, y + 1)
    run = run_rules(drawing.write(tmp_path / "lub.gds"))
    assert (run.returncode == 0) == passes, run.stderr
    assert run.figures["lub_max_um"] == pytest.approx(math.hypot(x, y), abs=0.005)


# A tie on nSD is N+ active itself and lies beyond reach as well
@pytest.mark.parametrize(
    "implant, well, violations",
    [(PSD, False, 0), (NSD, False, 2), (PSD, True, 1)],
    ids=["psd", "nsd", "psd_in_nwell"],
)
def test_only_psd_active_outside_a_well_is_a_tie(run_rules, tmp_path, implant, well, violations):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(20, 0, 22, 1)
    drawing.tie(23, 0, implant)
    if well:
        drawing.box(NWELL, 22.5, -1, 25, 2)
    run = run_rules(drawing.write(tmp_path / "lub.gds"))
    assert (run.returncode == 0) == (violations == 0), run.stderr
    assert run.figures["lub_violations"] == violations
    assert run.figures["lub_tie_shapes"] == (2 if violations == 0 else 1)


@pytest.mark.parametrize("cover", [NWELL, NSD_BLOCK, PWELL_BLOCK])
def test_far_active_that_is_not_nplus_in_the_substrate_is_left_out(run_rules, tmp_path, cover):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(5, 0, 7, 1)
    drawing.nplus(60, 0, 62, 1)
    drawing.box(cover, 59, -1, 63, 2)
    run = run_rules(drawing.write(tmp_path / "lub.gds"))
    assert run.returncode == 0, run.stderr
    assert run.figures["lub_nplus_shapes"] == 1
    assert run.figures["lub_max_um"] == pytest.approx(6, abs=0.005)


@pytest.mark.parametrize("size, passes", [(36, True), (60, False)])
def test_guard_ring_reaches_from_its_inner_edge(run_rules, tmp_path, size, passes):
    drawing = Drawing()
    drawing.ring(ACTIV, 0, size, 1)
    drawing.ring(PSD, -0.2, size + 0.2, 1.4)
    middle = size / 2
    drawing.nplus(middle - 1, middle - 1, middle + 1, middle + 1)
    run = run_rules(drawing.write(tmp_path / "ring.gds"))
    assert (run.returncode == 0) == passes, run.stderr
    assert run.figures["lub_max_um"] == pytest.approx(middle - 1, abs=0.005)


def test_no_nplus_fails(run_rules, tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.lines(METAL2, 0.5, 0.3, 5, 0.5)
    run = run_rules(drawing.write(tmp_path / "empty.gds"))
    assert run.returncode != 0
    assert run.figures["lub_nplus_shapes"] == 0
    assert "lub_max_um" not in run.figures
    assert "no N+ active outside an n-well, so the check cannot run" in run.stderr


def test_no_tie_fails(run_rules, tmp_path):
    drawing = Drawing()
    drawing.nplus(0, 0, 2, 1)
    drawing.nplus(5, 0, 7, 1)
    run = run_rules(drawing.write(tmp_path / "notie.gds"))
    assert run.returncode != 0
    assert run.figures["lub_violations"] == 2
    assert "lub_max_um" not in run.figures
    assert "no substrate tie" in run.stderr


# ------------------------------------------------------------ wide metal


def metal_run(run_rules, tmp_path, layer, width, space, run=5.0, neighbour=0.2) -> PostRun:
    drawing = Drawing()
    drawing.substrate()
    drawing.lines(layer, width, space, run, neighbour)
    return run_rules(drawing.write(tmp_path / "metal.gds"))


@pytest.mark.parametrize("space, passes", [(0.23, False), (0.25, True)])
def test_wide_metal2_space(run_rules, tmp_path, space, passes):
    run = metal_run(run_rules, tmp_path, METAL2, 0.5, space)
    assert (run.returncode == 0) == passes, run.stderr
    assert run.figures["metal2_wide_lines"] == 1
    assert run.figures["metal2_wide_space_min_um"] == pytest.approx(space, abs=1e-6)
    assert run.figures["metal2_wide_space_required_um"] == 0.24
    assert run.figures["metal2_wide_violations"] == (0 if passes else 1)


@pytest.mark.parametrize("width", [0.3, 0.39])
def test_narrow_metal2_at_the_same_space_passes(run_rules, tmp_path, width):
    run = metal_run(run_rules, tmp_path, METAL2, width, 0.23)
    assert run.returncode == 0, run.stderr
    assert run.figures["metal2_wide_lines"] == 0
    assert run.figures["metal2_wide_violations"] == 0


@pytest.mark.parametrize("run_length, passes", [(1.0, True), (1.1, False)])
def test_parallel_run_of_one_micron_is_exempt(run_rules, tmp_path, run_length, passes):
    run = metal_run(run_rules, tmp_path, METAL2, 0.5, 0.23, run=run_length)
    assert (run.returncode == 0) == passes, run.stderr


def test_two_wide_lines_count_once(run_rules, tmp_path):
    run = metal_run(run_rules, tmp_path, METAL2, 0.5, 0.23, neighbour=0.5)
    assert run.returncode != 0
    assert run.figures["metal2_wide_lines"] == 2
    assert run.figures["metal2_wide_violations"] == 1


# Metal1 needs 0.22 um beside lines wider than 0.3 um, the upper metals 0.24 um
@pytest.mark.parametrize(
    "layer, name, width, space, passes",
    [
        (METAL1, "metal1", 0.31, 0.21, False),
        (METAL1, "metal1", 0.31, 0.23, True),
        (METAL1, "metal1", 0.3, 0.19, True),
        (METAL3, "metal3", 0.5, 0.23, False),
        (METAL4, "metal4", 0.5, 0.23, False),
        (METAL5, "metal5", 0.5, 0.23, False),
        (METAL5, "metal5", 0.5, 0.25, True),
    ],
)
def test_wide_space_on_each_metal(run_rules, tmp_path, layer, name, width, space, passes):
    run = metal_run(run_rules, tmp_path, layer, width, space)
    assert (run.returncode == 0) == passes, run.stderr
    assert run.figures[f"{name}_wide_violations"] == (0 if passes else 1)
    others = [key for key in run.figures if key.endswith("_violations") and key != f"{name}_wide_violations"]
    assert all(run.figures[key] == 0 for key in others)


@pytest.mark.parametrize(
    "width, space, run_length, passes",
    [(10.5, 0.5, 11, False), (10.5, 0.65, 11, True), (10.5, 0.5, 9.5, True), (9.9, 0.5, 11, True)],
)
def test_very_wide_metal3_needs_0_6_um(run_rules, tmp_path, width, space, run_length, passes):
    run = metal_run(run_rules, tmp_path, METAL3, width, space, run=run_length)
    assert (run.returncode == 0) == passes, run.stderr
    assert run.figures["metal3_very_wide_violations"] == (0 if passes else 1)
    assert run.figures["metal3_very_wide_space_required_um"] == 0.6
    assert run.figures["metal3_wide_violations"] == 0


def test_very_wide_metal1(run_rules, tmp_path):
    run = metal_run(run_rules, tmp_path, METAL1, 10.5, 0.5, run=11)
    assert run.returncode != 0
    assert run.figures["metal1_very_wide_violations"] == 1
    assert run.figures["metal1_very_wide_space_min_um"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize(
    "width, space, run_length, passes",
    [(5.5, 4.5, 51, False), (5.5, 5.5, 51, True), (5.5, 4.5, 49, True), (4.9, 4.5, 51, True)],
)
def test_wide_topmetal2_needs_5_um(run_rules, tmp_path, width, space, run_length, passes):
    run = metal_run(run_rules, tmp_path, TOPMETAL2, width, space, run=run_length, neighbour=2.0)
    assert (run.returncode == 0) == passes, run.stderr
    assert run.figures["topmetal2_wide_violations"] == (0 if passes else 1)
    assert run.figures["topmetal2_wide_space_required_um"] == 5


def test_topmetal2_inductor_is_not_a_wide_line(run_rules, tmp_path):
    drawing = Drawing()
    drawing.substrate()
    drawing.lines(TOPMETAL2, 5.5, 4.5, 51, 2.0)
    drawing.box(IND, -1, -1, 6.5, 52)
    run = run_rules(drawing.write(tmp_path / "inductor.gds"))
    assert run.returncode == 0, run.stderr
    assert run.figures["topmetal2_wide_lines"] == 0


def test_space_search_ends_at_five_times_the_rule(run_rules, tmp_path):
    run = metal_run(run_rules, tmp_path, METAL2, 0.5, 2.0)
    assert run.returncode == 0, run.stderr
    assert run.figures["metal2_wide_space_min_um"] == pytest.approx(1.2, abs=1e-6)
    assert "M2.e: wide lines 1, closest neighbour none within 1.2 um" in run.stderr


# ------------------------------------------------------- files and cells


def passing_layout(path, cell: str = "ota") -> str:
    drawing = Drawing(cell)
    drawing.substrate()
    drawing.lines(METAL2, 0.5, 0.3, 5, 0.2)
    return drawing.write(path)


def test_figure_names_and_order(run_rules, tmp_path):
    run = run_rules(passing_layout(tmp_path / "ota.gds"), "ota")
    assert run.returncode == 0, run.stderr
    names = ["lub_nplus_shapes", "lub_tie_shapes", "lub_max_um", "lub_violations"]
    layers = ["metal1", "metal2", "metal3", "metal4", "metal5"]
    for rule in [f"{layer}_{kind}" for layer in layers for kind in ("wide", "very_wide")] + ["topmetal2_wide"]:
        names += [f"{rule}_lines", f"{rule}_space_min_um", f"{rule}_space_required_um", f"{rule}_violations"]
    assert list(run.figures) == names


def test_missing_file_fails(run_rules, tmp_path):
    run = run_rules(tmp_path / "absent.gds")
    assert run.returncode != 0
    assert run.figures == {}
    assert "no such file" in run.stderr


def test_unreadable_file_fails(run_rules, tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\n" * 10)
    run = run_rules(path)
    assert run.returncode != 0
    assert run.figures == {}
    assert "cannot read" in run.stderr


def test_missing_cell_fails(run_rules, tmp_path):
    run = run_rules(passing_layout(tmp_path / "ota.gds"), "nocell")
    assert run.returncode != 0
    assert run.figures == {}
    assert "no cell 'nocell'" in run.stderr and "top cells: ota" in run.stderr


def test_two_top_cells_need_a_name(run_rules, tmp_path):
    drawing = Drawing("first")
    drawing.substrate()
    drawing.layout.create_cell("second")
    run = run_rules(drawing.write(tmp_path / "two.gds"))
    assert run.returncode != 0
    assert "2 top cells (first, second)" in run.stderr


def test_cell_is_flattened(run_rules, tmp_path):
    drawing = Drawing("top")
    leaf = drawing.layout.create_cell("leaf")
    leaf.shapes(drawing.layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    leaf.shapes(drawing.layout.layer(*PSD)).insert(db.DBox(-0.2, -0.2, 1.2, 1.2))
    drawing.cell.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(30, 0))))
    drawing.nplus(12, 0, 14, 1)
    run = run_rules(drawing.write(tmp_path / "tree.gds"), "top")
    assert run.returncode == 0, run.stderr
    assert run.figures["lub_max_um"] == pytest.approx(18, abs=0.005)


# ------------------------------------------------------------ the command


@pytest.mark.parametrize("cell, passes", [("ota", True), ("nocell", False)])
def test_command_exit_code(tmp_path, cell, passes):
    proc = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "rules.py"), passing_layout(tmp_path / "ota.gds"), cell],
        capture_output=True,
        text=True,
    )
    run = PostRun(proc)
    assert (run.returncode == 0) == passes, run.stderr
    assert ("lub_max_um" in run.figures) == passes
    assert "rules: reading" in run.stderr
