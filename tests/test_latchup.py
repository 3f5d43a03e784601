"""Latch-up rule LU.b read part by part (scripts/latchup.py): small drawn cases, the drawn core, and a planted fault."""

import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from scripts import latchup

ROOT = Path(__file__).resolve().parents[1]


def cell(path, shapes):
    """A one-cell GDS with boxes given in um as (layer, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    """A contacted p+ tap of 1 x 1 um at (x, y)."""
    return [(latchup.ACTIV, x, y, x + 1, y + 1), (latchup.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (latchup.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def test_active_within_reach_passes(tmp_path):
    path = cell(tmp_path / "near.gds", [(latchup.ACTIV, 0, 2, 1, 17)] + tie(0, 0))
    assert latchup.far_parts(path)[0] == []


def test_far_end_of_a_long_active_is_reported(tmp_path):
    # 30 um tall, tie 1 um below: the part above 21 um is out of reach, to within the polygon's 1.5 nm
    path = cell(tmp_path / "long.gds", [(latchup.ACTIV, 0, 2, 1, 32)] + tie(0, 0))
    parts = latchup.far_parts(path)[0]
    assert len(parts) == 1
    assert parts[0].bottom == pytest.approx(21.0, abs=0.005)
    assert parts[0].top == pytest.approx(32.0)


def test_active_inside_nwell_and_uncontacted_tap_are_not_counted(tmp_path):
    # the p+ square without a contact is no tie, so the n+ active beside it is out of reach;
    # the same n+ shape inside NWell (an ntap there) is not judged by LU.b
    path = cell(tmp_path / "well.gds", [(latchup.ACTIV, 0, 0, 1, 1), (latchup.PSD, -0.1, -0.1, 1.1, 1.1),
                                        (latchup.ACTIV, 3, 0, 4, 1),
                                        (latchup.ACTIV, 50, 0, 51, 1), (latchup.NWELL, 49, -1, 52, 2)])
    parts, actives, ties = latchup.far_parts(path)
    assert (len(parts), actives, ties) == (1, 1, 0)


def test_cell_without_active_cannot_be_judged(tmp_path):
    path = cell(tmp_path / "empty.gds", [((8, 0), 0, 0, 1, 1)])
    with pytest.raises(latchup.LayoutError):
        latchup.far_parts(path)
    assert latchup.main([path]) == 2


def test_missing_file_fails(tmp_path):
    assert latchup.main([str(tmp_path / "nowhere.gds")]) == 2
    assert latchup.main([]) == 2


def draw_core(folder, patch=None):
    """Draw the core from a copy of layout/core.py in folder, with a planted fault applied to the copy."""
    (folder / "layout").mkdir()
    (folder / "doc" / "img").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "core.py", folder / "layout" / "core.py")
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=folder, check=True)
    subprocess.run(["klayout", "-b", "-r", "layout/core.py"], cwd=folder, check=True, capture_output=True)
    return str(folder / "build" / "gds" / "core.gds")


def test_drawn_core_is_within_reach(tmp_path):
    path = draw_core(tmp_path)
    assert latchup.main([path]) == 0


def test_planted_missing_tie_columns_are_found(tmp_path):
    path = draw_core(tmp_path, "substrate_tie_columns_missing.patch")
    parts = latchup.far_parts(path)[0]
    assert len(parts) == 28
    # the lower end of each switch's 0.81 um wide active
    assert all(part.width() == pytest.approx(0.81) for part in parts)
    assert latchup.main([path]) == 1
