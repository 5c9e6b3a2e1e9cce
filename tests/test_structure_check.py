import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, copy_with, cut, generated_cases
from yanora import kit, records
from yanora.checks import structure

CASES = ROOT / "tests/cases/structure"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The generated cases, each NAME.gds with its top cell NAME."""
    return generated_cases(tmp_path_factory, CASES / "make_cases.py")


def findings(path, name):
    return structure.inspect(path, name).findings


# BUILT PRIMITIVES
def test_every_built_primitive_passes(built, capsys):
    failed = {}
    for name, path in built.items():
        if structure.main([str(path), name]) != 0:
            failed[name] = capsys.readouterr().out
    assert not failed, failed


def test_built_rows_and_arrays(built):
    for name, path in built.items():
        found = structure.inspect(path, name)
        if name.startswith(("ring_", "rppd_")):
            assert found.islands == [], name
        elif name.startswith("pair_common_centroid"):
            assert (len(found.rows), len(found.arrays), len(found.arrays[0])) == (4, 1, 2), name
        elif name.startswith("mirror_cascoded"):
            assert (len(found.rows), len(found.arrays)) == (2, 0), name
            assert {island.polarity for island in found.islands} == {"p"}
        elif name.startswith("pair_interdigitated"):
            assert (len(found.rows), len(found.arrays)) == (1, 0), name
        elif name.startswith("mirror_simple"):
            # The rungs between the folded rows keep them from forming an array.
            assert (len(found.rows), len(found.arrays)) == (records.load()[name].fold, 0), name
        elif name.startswith("cap_array"):
            # A strip ring adds two rows, one for each end strip, which stand beside the matched rows.
            record = records.load()[name]
            units, strips = record.units, record.dummy == "strip"
            assert (len(found.rows), len(found.arrays), len(found.arrays[0])) == (units // 4 + 2 + 2 * strips, 1, units // 4), name
            assert {island.polarity for island in found.islands} == {"mim"}
            assert sum(not island.dummy for island in found.islands) == 2 * units, name
            assert sum(island.dummy for island in found.islands) == (4 if strips else len(found.islands) - 2 * units), name


# A dummy whose top plate no longer reaches c is a capacitor on a net of its own, so no row keeps its dummies.
def test_built_cap_array_with_floating_dummy_tops_fails(built, tmp_path):
    name = "cap_array_small"
    everything = kdb.Region(kdb.Box(-10 ** 7, -10 ** 7, 10 ** 7, 10 ** 7))
    path = copy_with(built[name], tmp_path / "cut.gds", cut("TopVia1", everything))
    found = findings(path, name)
    assert any(line.startswith("end dummy missing") for line in found), found
    assert not any(line.startswith("guard ring missing") for line in found), found


# A pair loses its islands from Activ and a MIM array its units from MIM.
@pytest.mark.parametrize("name, layer", [("pair_common_centroid_medium", "Activ"), ("cap_array_small", "MIM"), ("cap_array_strip_small", "MIM")])
@pytest.mark.parametrize("side", ["top", "bottom"])
def test_built_array_without_a_dummy_row_fails(built, tmp_path, name, layer, side):
    rows = structure.inspect(built[name], name).rows
    row = rows[-1] if side == "top" else rows[0]
    assert not row.matched
    path = copy_with(built[name], tmp_path / "cut.gds", cut(layer, kdb.Region(row.box.enlarged(10, 10))))
    assert [line.split(",")[0] for line in findings(path, name)] == [
        f"dummy row missing {'above' if side == 'top' else 'below'} the {side} row of the common-centroid array"]


@pytest.mark.parametrize("name, layer", [("mirror_simple_small", "Activ"), ("cap_array_small", "MIM")])
@pytest.mark.parametrize("end", ["left", "right"])
def test_built_row_without_an_end_dummy_fails(built, tmp_path, name, layer, end):
    row = [row for row in structure.inspect(built[name], name).rows if row.matched][0]
    island = row.islands[0] if end == "left" else row.islands[-1]
    assert island.dummy
    path = copy_with(built[name], tmp_path / "cut.gds", cut(layer, kdb.Region(island.box.enlarged(10, 10))))
    assert [line.split(" of the row")[0] for line in findings(path, name)] == [f"end dummy missing at the {end} end"]


@pytest.mark.parametrize("name", ["pair_interdigitated_small", "mirror_cascoded_small"])
def test_built_ring_with_a_one_grid_gap_fails(built, tmp_path, name):
    found = structure.inspect(built[name], name)
    bottom = min(island.box.bottom for island in found.islands)
    middle = (found.rows[0].box.left + found.rows[0].box.right) // 2
    slit = kdb.Region(kdb.Box(middle, bottom - 20000, middle + 5, bottom - 1))
    path = copy_with(built[name], tmp_path / "gap.gds", cut("Activ", slit))
    lines = findings(path, name)
    assert len(lines) == len(found.islands) and all(line.startswith("guard ring missing") for line in lines), lines


# ROWS AND END DUMMIES
def test_row_with_its_dummies_passes(cases):
    found = structure.inspect(cases("row_clean"), "row_clean")
    assert found.findings == []
    assert [island.dummy for island in found.rows[0].islands] == [True, False, False, True]


@pytest.mark.parametrize("name, end", [("row_left_missing_ab", "left"), ("row_left_missing_ba", "left"),
                                       ("row_right_missing_ab", "right"), ("row_right_missing_ba", "right")])
def test_row_missing_one_end_dummy_fails(cases, name, end):
    assert findings(cases(name), name) == [
        f"end dummy missing at the {end} end of the row at x 0.000 to 12.800 um, y 0.000 to 1.000 um"]


def test_row_missing_both_end_dummies_fails_twice(cases):
    lines = findings(cases("row_both_missing"), "row_both_missing")
    assert [line.split(" of the row")[0] for line in lines] == ["end dummy missing at the left end", "end dummy missing at the right end"]


def test_dummy_with_its_gate_off_the_rail_is_no_dummy(cases):
    found = structure.inspect(cases("row_dummy_gate_off_rail"), "row_dummy_gate_off_rail")
    assert not found.rows[0].islands[0].dummy
    assert [line.split(" of the row")[0] for line in found.findings] == ["end dummy missing at the left end"]


def test_ring_activ_between_islands_ends_a_row(cases):
    found = structure.inspect(cases("rows_split_by_ring"), "rows_split_by_ring")
    assert found.findings == []
    assert [len(row.islands) for row in found.rows] == [3, 3]


# COMMON-CENTROID ARRAYS
def test_common_centroid_array_with_both_dummy_rows_passes(cases):
    found = structure.inspect(cases("cc_clean"), "cc_clean")
    assert found.findings == []
    assert len(found.arrays) == 1 and [row.box.top for row in found.arrays[0]] == [-9000, -19000]


@pytest.mark.parametrize("name, side", [("cc_top_deleted", "above"), ("cc_bottom_deleted", "below"),
                                        ("cc_top_short_right", "above"), ("cc_bottom_short_left", "below"),
                                        ("cc_matched_row_above", "above")])
def test_common_centroid_array_without_a_full_dummy_row_fails(cases, name, side):
    lines = findings(cases(name), name)
    assert [line.split(" the ")[0] for line in lines] == [f"dummy row missing {side}"], lines


def test_dummy_row_wider_than_the_array_passes(cases):
    assert findings(cases("cc_top_wider"), "cc_top_wider") == []


def test_stacked_rows_on_other_gate_nets_are_no_array(cases):
    found = structure.inspect(cases("cascoded_like"), "cascoded_like")
    assert (found.findings, found.arrays, len(found.rows)) == ([], [], 2)


def test_stacked_rows_on_one_gate_net_need_dummy_rows(cases):
    lines = findings(cases("cascoded_like_shared_gates"), "cascoded_like_shared_gates")
    assert [line.split(" the ")[0] for line in lines] == ["dummy row missing above", "dummy row missing below"]


def test_rows_with_tie_activ_between_are_no_array(cases):
    found = structure.inspect(cases("shared_gates_apart"), "shared_gates_apart")
    assert (found.findings, found.arrays) == ([], [])


# RINGS
@pytest.mark.parametrize("name", ["ring_closed", "pmos_in_nwell_ring"])
def test_closed_ring_of_the_right_kind_passes(cases, name):
    assert findings(cases(name), name) == []


@pytest.mark.parametrize("name, polarity", [("ring_gap_bottom", "NMOS"), ("ring_gap_left", "NMOS"), ("ring_implant_gap", "NMOS"),
                                            ("nmos_in_nwell_ring", "NMOS"), ("pmos_in_psub_ring", "PMOS"),
                                            ("pmos_ring_in_other_well", "PMOS"), ("pmos_nwell_ring_gap", "PMOS")])
def test_open_or_wrong_ring_fails(cases, name, polarity):
    lines = findings(cases(name), name)
    assert len(lines) == 4 and all(line.startswith(f"guard ring missing: the {polarity} island") for line in lines), lines


# INPUTS
def test_cell_without_mos_passes(cases, capsys):
    assert structure.main([str(cases("no_mos")), "no_mos"]) == 0
    assert capsys.readouterr().out == "no_mos: holds no MOS or MIM, nothing to check\n"


@pytest.mark.parametrize("name, cell, says", [("absent", "absent", "no such file"), ("empty", "empty", "the file is empty"),
                                              ("garbled", "garbled", "cannot be read as GDS"),
                                              ("empty_cell", "empty_cell", "holds no shapes"), ("row_clean", "nocell", "has no cell nocell")])
def test_unreadable_input_fails(cases, capsys, name, cell, says):
    with pytest.raises(structure.StructureError, match=says):
        structure.inspect(cases(name), cell)
    assert structure.main([str(cases(name)), cell]) == 2
    assert "structure check could not run" in capsys.readouterr().out


@pytest.mark.parametrize("name, code, says", [("row_clean", 0, "structure clean"), ("ring_gap_bottom", 1, "guard ring missing"),
                                              ("cc_top_deleted", 1, "dummy row missing"), ("absent", 2, "could not run")])
def test_command_line(cases, name, code, says):
    done = subprocess.run([sys.executable, "-m", "yanora.checks.structure", str(cases(name)), name], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == code and says in done.stdout, done.stdout + done.stderr


def test_truncated_gds_fails(built, tmp_path):
    name = "mirror_simple_small"
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(built[name].read_bytes()[:3000])
    with pytest.raises(structure.StructureError, match="cannot be read as GDS"):
        structure.inspect(truncated, name)
