import dataclasses

import klayout.db as kdb
import pytest

from conftest import copy_with, cut
from yanora import records
from yanora.checks import structure
from yanora.layout import caparray

NAME = "cap_array_strip_small"


def strips(path):
    """The dummy strips of a built array: bottom, top, left end, right end."""
    found = structure.inspect(path, NAME)
    dummies = [island for island in found.islands if island.dummy]
    rows = sorted((island for island in dummies if island.box.width() > island.box.height()), key=lambda island: island.box.bottom)
    ends = sorted((island for island in dummies if island.box.height() > island.box.width()), key=lambda island: island.box.left)
    return found, rows + ends


def cut_mim(source, target, box):
    return copy_with(source, target, cut("MIM", kdb.Region(box)))


# A row that loses the strip at one end finds the next MIM on that side no dummy, or nothing at all.
@pytest.mark.parametrize("end", ["left", "right"])
def test_array_without_an_end_strip_fails_on_every_row(built, tmp_path, end):
    found, (_, _, left, right) = strips(built[NAME])
    gone = left if end == "left" else right
    path = cut_mim(built[NAME], tmp_path / "cut.gds", gone.box.enlarged(10, 10))
    lines = structure.inspect(path, NAME).findings
    matched = [row for row in found.rows if row.matched]
    assert [line.split(" of the row")[0] for line in lines] == [f"end dummy missing at the {end} end"] * len(matched)


# An end strip that stops short of the top row leaves that row without its end dummy.
@pytest.mark.parametrize("end", ["left", "right"])
def test_end_strip_short_of_a_row_fails_that_row(built, tmp_path, end):
    found, (_, _, left, right) = strips(built[NAME])
    strip = left if end == "left" else right
    top_row = max((row for row in found.rows if row.matched), key=lambda row: row.box.top)
    notch = kdb.Box(strip.box.left - 10, top_row.box.top - 1000, strip.box.right + 10, strip.box.top + 10)
    lines = structure.inspect(cut_mim(built[NAME], tmp_path / "short.gds", notch), NAME).findings
    assert len(lines) == 1 and lines[0].startswith(f"end dummy missing at the {end} end"), lines
    assert f"y {top_row.box.bottom * 0.001:.3f}" in lines[0]


# A strip whose top plate is cut from c is a capacitor of its own and no dummy, so the rows beside it lose their left
# end dummy and the strip, a matched row of one, has none at either end.
def test_strip_with_a_floating_top_plate_is_no_dummy(built, tmp_path):
    found, (_, _, left, _) = strips(built[NAME])
    ties = kdb.Region(kdb.Box(left.box.left - 5000, left.box.bottom, left.box.left, left.box.top))
    lines = structure.inspect(copy_with(built[NAME], tmp_path / "floating.gds", cut("TopVia1", ties)), NAME).findings
    matched = [row for row in found.rows if row.matched]
    ends = [line.split(" of the row")[0] for line in lines]
    assert sorted(ends) == sorted(["end dummy missing at the left end"] * (len(matched) + 1) + ["end dummy missing at the right end"])
    assert sum(f"x {left.box.left * 0.001:.3f} to {left.box.right * 0.001:.3f} um" in line for line in lines) == 2


def test_strip_capacitance_limit():
    record = records.load()[NAME]
    caparray.check_strip(record, 2173.8)
    with pytest.raises(ValueError, match="cap_array_strip_small: a dummy strip of 2.4 by 2173.9 um holds 8000.1 fF, above the cmim maximum 8000 fF"):
        caparray.check_strip(record, 2173.9)
    wider = dataclasses.replace(record, strip=4.8)
    caparray.check_strip(wider, 1098.8)
    with pytest.raises(ValueError, match="a dummy strip of 4.8 by 1098.9 um"):
        caparray.check_strip(wider, 1098.9)
