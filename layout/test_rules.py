import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rules  # noqa: E402


# a cell dies with its layout, so the layouts are kept here
layouts = []


def cell_with(shapes):
    layout = db.Layout()
    layouts.append(layout)
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, box in shapes:
        cell.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*box))
    return cell


def tie(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]


# tie distance
def test_tie_distance_is_the_far_corner():
    cell = cell_with(tie(0, 0, 1, 1) + [("Activ", (5, 0, 6, 1))])
    assert rules.tie_distance(cell)[0] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_worst_in_either_order(order):
    diffusions = [("Activ", (5, 0, 6, 1)), ("Activ", (10, 0, 11, 1))][::order]
    cell = cell_with(tie(0, 0, 1, 1) + diffusions)
    distance, where = rules.tie_distance(cell)
    assert distance == pytest.approx(10.0, abs=0.01)
    assert where.x == pytest.approx(11.0, abs=0.01)


def test_diffusion_in_nwell_is_left_out():
    cell = cell_with(tie(0, 0, 1, 1) + [("Activ", (5, 0, 6, 1)), ("Activ", (30, 0, 31, 1)), ("NWell", (29, -1, 32, 2))])
    assert rules.tie_distance(cell)[0] == pytest.approx(5.0, abs=0.01)


def test_tie_of_another_pwell_does_not_count():
    ring = [("NWell", (3, -3, 12, -2)), ("NWell", (3, 3, 12, 4)), ("NWell", (3, -3, 4, 4)), ("NWell", (11, -3, 12, 4))]
    cell = cell_with(tie(2, 0, 2.5, 1) + [("Activ", (5, 0, 6, 1))] + ring)
    assert math.isinf(rules.tie_distance(cell)[0])
    cell = cell_with(tie(2, 0, 2.5, 1) + tie(9, 0, 10, 1) + [("Activ", (5, 0, 6, 1))] + ring)
    assert rules.tie_distance(cell)[0] == pytest.approx(4.0, abs=0.01)


def test_no_diffusion_fails():
    with pytest.raises(ValueError):
        rules.tie_distance(cell_with([("Metal1", (0, 0, 1, 1))]))


# spaces beside wide lines
def least(cell, metal, width):
    return next(found[4] for found in rules.wide_spaces(cell) if found[0] == metal and found[1] == width)


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_beside_a_wide_line(order):
    neighbours = [("Metal2", (0, 1.3, 5, 1.5)), ("Metal2", (0, -0.7, 5, -0.5))][::order]
    cell = cell_with([("Metal2", (0, 0, 5, 1))] + neighbours)
    assert least(cell, "Metal2", 0.39) == pytest.approx(0.3, abs=0.001)


def test_notch_of_one_shape_counts():
    cell = cell_with([("Metal5", (0, 0, 12, 30)), ("Metal5", (12.5, 0, 24, 30)), ("Metal5", (11, 5, 13, 7))])
    assert least(cell, "Metal5", 10.0) == pytest.approx(0.5, abs=0.001)


def test_narrow_lines_and_short_runs_are_left_out():
    cell = cell_with([("Metal2", (0, 0, 5, 0.3)), ("Metal2", (0, 0.52, 5, 0.82))])
    assert least(cell, "Metal2", 0.39) is None
    cell = cell_with([("Metal2", (0, 0, 5, 1)), ("Metal2", (0, 1.22, 0.8, 1.5))])
    assert least(cell, "Metal2", 0.39) is None


def test_a_close_neighbour_fails_the_report(capsys):
    cell = cell_with(tie(0, 0, 1, 1) + [("Metal3", (0, 0, 5, 1)), ("Metal3", (0, 1.2, 5, 1.4))])
    assert rules.report(cell)
    assert "least space 0.200 um (at least 0.24 um)" in capsys.readouterr().out
    cell = cell_with(tie(0, 0, 1, 1) + [("Metal3", (0, 0, 5, 1)), ("Metal3", (0, 1.25, 5, 1.45))])
    assert not rules.report(cell)


def test_wide_top_metal_needs_five_um():
    cell = cell_with([("TopMetal2", (0, 0, 60, 6)), ("TopMetal2", (0, 10, 60, 12))])
    assert least(cell, "TopMetal2", 5.0) == pytest.approx(4.0, abs=0.001)


def test_missing_layout_fails(tmp_path):
    run = subprocess.run([sys.executable, str(Path(rules.__file__)), str(tmp_path / "none.gds"), "top"], capture_output=True)
    assert run.returncode != 0
