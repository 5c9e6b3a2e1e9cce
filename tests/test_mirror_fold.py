import klayout.db as kdb
import pytest

from conftest import copy_with, cut
from yanora import netlist, records
from yanora.checks import structure

GOOD = {"polarity": "n", "w": 2.0, "l": 4.0, "fingers": 2, "islands": 2, "ratio": 1}
SIMPLE = [f"mirror_simple{kind}_{size}" for kind in ("", "_pmos") for size in records.SIZES]


def mirror(**change):
    return records.make("mirror_simple", "small", GOOD | change)


# RECORD
@pytest.mark.parametrize("islands, ratio, good, bad", [
    (2, 1, 2, 3),       # four islands
    (2, 1, 4, 5),
    (1, 2, 3, 2),       # three islands
    (1, 2, 1, 4),
])
def test_fold_must_divide_the_islands(islands, ratio, good, bad):
    assert mirror(islands=islands, ratio=ratio, fold=good).fold == good
    with pytest.raises(records.RecordError, match=f"fold = {bad} must divide the {islands * (1 + ratio)} islands of A and B"):
        mirror(islands=islands, ratio=ratio, fold=bad)


@pytest.mark.parametrize("change, message", [
    ({"fold": 0}, "fold = 0 is below the minimum 1"),
    ({"fold": -2}, "fold = -2 is below the minimum 1"),
    ({"fold": 2.0}, "fold = 2.0 is not a int"),
    ({"fold": "2"}, "fold = '2' is not a int"),
    ({"fold": True}, "fold = True is not a int"),
    ({"dummy": "fingers"}, "dummy must be 'island' or 'finger', not 'fingers'"),
    ({"dummy": 1}, "dummy = 1 is not a str"),
])
def test_garbled_fold_or_dummy_fails(change, message):
    with pytest.raises(records.RecordError, match=message):
        mirror(**change)


def test_defaults_keep_one_row_of_full_dummies():
    record = mirror()
    assert (record.fold, record.dummy, record.dummy_fingers) == (1, "island", 2)
    assert record.rows == ["DABBAD"] and record.order == "DABBAD"
    assert mirror(dummy="finger").dummy_fingers == 1


@pytest.mark.parametrize("islands, ratio, fold, rows", [
    (2, 1, 2, ["DABD", "DBAD"]),
    (2, 1, 4, ["DAD", "DBD", "DBD", "DAD"]),
    (1, 1, 2, ["DAD", "DBD"]),
    (1, 2, 3, ["DBD", "DAD", "DBD"]),
    (2, 2, 2, ["DBABD", "DBABD"]),
    (2, 2, 3, ["DBAD", "DBBD", "DABD"]),
    (4, 1, 2, ["DABABD", "DBABAD"]),
])
def test_rows_bottom_first(islands, ratio, fold, rows):
    record = mirror(islands=islands, ratio=ratio, fold=fold)
    assert record.rows == rows
    assert record.order == "".join(rows)


# Where the long row reads the same backwards, the rows turned by 180 degrees read the same and both sides share
# their centre.
@pytest.mark.parametrize("islands, ratio, fold", [(2, 1, 2), (2, 1, 4), (1, 2, 3), (2, 2, 2), (2, 2, 3), (4, 1, 2), (4, 1, 8)])
def test_folded_sides_share_their_centre(islands, ratio, fold):
    rows = mirror(islands=islands, ratio=ratio, fold=fold).rows
    assert [row[::-1] for row in rows[::-1]] == rows
    centres = {}
    for letter in "AB":
        places = [(column, line) for line, row in enumerate(rows) for column, found in enumerate(row) if found == letter]
        centres[letter] = (sum(column for column, _ in places) / len(places), sum(line for _, line in places) / len(places))
    assert centres["A"] == centres["B"] == ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)


# Every fold keeps the devices: the netlist holds the same instances, whatever the rows.
def test_fold_keeps_the_netlist_devices():
    lines = {fold: netlist.mirror_simple(mirror(islands=2, ratio=2, fold=fold)) for fold in (1, 2, 3)}
    for fold in (2, 3):
        assert sorted(lines[fold][1:-1]) == sorted(lines[1][1:-1])


# DESIGN
ROWS = {
    "mirror_simple_small": ["DABD"],
    "mirror_simple_medium": ["DABD", "DBAD"],
    "mirror_simple_large": ["DBABD", "DBABD"],
    "mirror_simple_pmos_small": ["DAD", "DBD"],
    "mirror_simple_pmos_medium": ["DABD", "DBAD"],
    "mirror_simple_pmos_large": ["DBD", "DAD", "DBD"],
}

# W of A and of B, and L, in um, as the mirrors were sized before they were folded
SIDES = {
    "mirror_simple_small": (2.0, 2.0, 1.0),
    "mirror_simple_medium": (8.0, 8.0, 4.0),
    "mirror_simple_large": (32.0, 64.0, 4.0),
    "mirror_simple_pmos_small": (2.0, 2.0, 2.0),
    "mirror_simple_pmos_medium": (8.0, 8.0, 4.0),
    "mirror_simple_pmos_large": (8.0, 16.0, 4.0),
}


@pytest.mark.parametrize("name", SIMPLE)
def test_design_rows_and_sides(name):
    record = records.load()[name]
    assert record.rows == ROWS[name]
    side = record.w * record.fingers
    assert (side * record.order.count("A"), side * record.order.count("B"), record.l) == SIDES[name]


# LAYOUT
@pytest.mark.parametrize("name", SIMPLE)
def test_built_rows_keep_their_letters(built, name):
    record = records.load()[name]
    found = structure.inspect(built[name], name)
    assert found.findings == [] and found.arrays == []
    assert len(found.rows) == record.fold
    for row, letters in zip(found.rows, record.rows):
        assert [island.dummy for island in row.islands] == [letter == "D" for letter in letters]
        assert [len(island.gates) for island in row.islands] == [
            record.dummy_fingers if letter == "D" else record.fingers for letter in letters]


# Without the rungs the folded rows share their gate net with no Activ between them, so they form an array, which
# needs dummy rows.
def test_folded_rows_without_a_rung_form_an_array(built, tmp_path):
    name = "mirror_simple_medium"
    rows = structure.inspect(built[name], name).rows
    assert len(rows) == 2
    gap = kdb.Box(rows[0].box.left, rows[0].box.top + 1, rows[0].box.right, rows[1].box.bottom - 1)

    found = structure.inspect(copy_with(built[name], tmp_path / "no_rung.gds", cut("Activ", kdb.Region(gap))), name)
    assert len(found.arrays) == 1
    assert sorted(line.split(" the ")[0] for line in found.findings) == ["dummy row missing above", "dummy row missing below"]
