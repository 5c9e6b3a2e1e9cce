import copy
import dataclasses
import tomllib

import pytest

from conftest import ROOT, run_klayout
from yanora import records

DESIGN = tomllib.loads((ROOT / "design" / "ota.toml").read_text())
CASCODE = {"w": 0.5, "l": 2.0, "cascode_w": 0.5, "cascode_l": 1.0, "fingers": 2, "islands": 10, "ratio": 1}


def edited(cell, change):
    """A copy of one cell's table from the design file, with change applied to it."""
    table = copy.deepcopy(DESIGN[cell])
    change(table)
    return table


def test_design_file_loads_every_cell():
    cells = records.load_ota()
    assert {name: cell.kind for name, cell in cells.items()} == records.CELLS
    for name, cell in cells.items():
        assert list(cell.parts) == list(records.PARTS[cell.kind])
        assert all(record.name == f"{name}_{part}" for part, record in cell.parts.items())
    assert cells["ota_bias"].ibias == 1.5
    assert cells["ota_gain"].parts["load"].divide == 10

    # gain and damping are one kind that differs in the tail width alone
    gain, damping = cells["ota_gain"].parts, cells["ota_damping"].parts
    differ = [part for part in gain if dataclasses.replace(gain[part], name="") != dataclasses.replace(damping[part], name="")]
    assert differ == ["tail"]
    assert gain["tail"].w != damping["tail"].w


def test_primitive_load_stays_primitive_only():
    assert not any(name.startswith("ota_") for name in records.load())


@pytest.mark.parametrize("cell, change, message", [
    ("ota_loop", lambda table: table.pop("load"), "ota_loop: missing part load"),
    ("ota_loop", lambda table: table.update(sink=dict(DESIGN["ota_gain"]["sink"])), "ota_loop: unknown part sink"),
    ("ota_loop", lambda table: table["tail"].update(kind="pair_common_centroid"),
     "ota_loop: part tail is a 'pair_common_centroid', but a loop cell takes pair_interdigitated"),
    ("ota_gain", lambda table: table["sink"].update(kind="mirror_simple_pmos"), "ota_gain: part sink is a 'mirror_simple_pmos'"),
    ("ota_gain", lambda table: table["sink"].update(polarity="p"), "ota_gain_sink: polarity = 'p', but a mirror_simple record"),
    ("ota_gain", lambda table: table["pair"].pop("kind"), "ota_gain: part pair lacks its kind"),
    ("ota_gain", lambda table: table.update(pair=3), "ota_gain: part pair is a table"),
    ("ota_loop", lambda table: table.pop("kind"), "ota_loop: missing kind"),
    ("ota_loop", lambda table: table.update(kind="folded"), "ota_loop: unknown cell kind 'folded'"),
    ("ota_loop", lambda table: table.update(kind={"w": 1.0}), "ota_loop: unknown cell kind"),
    ("ota_loop", lambda table: table["pair"].update(spacing=1.0), "ota_loop_pair: unknown spacing"),
    ("ota_loop", lambda table: table["pair"].pop("dummies"), "ota_loop_pair: missing dummies"),
    ("ota_loop", lambda table: table["degeneration"].update(w=0.502), "ota_loop_degeneration: w = 0.502 is not on the 0.005 um grid"),
    ("ota_loop", lambda table: table.update(kind="symmetric"), "ota_loop: kind = 'symmetric', but ota_loop is a loop cell"),
    ("ota_loop", lambda table: table.update(ibias=5.0), "ota_loop: unknown ibias"),
    ("ota_bias", lambda table: table.pop("ibias"), "ota_bias: missing ibias"),
    ("ota_bias", lambda table: table.update(ibias="5u"), "ota_bias: ibias = '5u' is not a float"),
])
def test_bad_cell_fails(cell, change, message):
    with pytest.raises(records.RecordError, match=message):
        records.make_cell(cell, edited(cell, change))


# The first case of each pair is the limit itself, which passes.
@pytest.mark.parametrize("cell, change, message", [
    ("ota_loop", lambda table: table["load"].update(divide=1), None),
    ("ota_loop", lambda table: table["load"].update(divide=2, islands=2),
     "ota_loop: part load has divide = 2, but the load of a loop cell takes divide = 1"),
    ("ota_gain", lambda table: table["load"].update(divide=2), None),
    ("ota_gain", lambda table: table["load"].update(divide=1), "ota_gain: part load has divide = 1, but the load of a symmetric cell"),
    ("ota_gain", lambda table: table["load"].pop("divide"), "ota_gain: part load has divide = 1"),
    ("ota_gain", lambda table: table["load"].update(divide=0), "ota_gain_load: divide = 0 is below the minimum 1"),
    ("ota_gain", lambda table: table["load"].update(islands=20), None),
    ("ota_gain", lambda table: table["load"].update(islands=11), "ota_gain_load: islands = 11 must be a multiple of divide = 10"),
    ("ota_gain", lambda table: table["load"].update(ratio=2), "ota_gain_load: ratio = 2 must be 1 when divide = 10"),
    ("ota_gain", lambda table: table["tail"].update(l=0.45), None),
    ("ota_gain", lambda table: table["tail"].update(l=0.445), "ota_gain_tail: l = 0.445 is below the minimum 0.45"),
    ("ota_loop", lambda table: table["degeneration"].update(w=0.495), "ota_loop_degeneration: w = 0.495 is below the minimum 0.5"),
    ("ota_loop", lambda table: table["load"].update(cascode_w=10.005), "ota_loop_load: cascode_w = 10.005 is above the maximum 10"),
    ("ota_bias", lambda table: table.update(ibias=20.0), None),
    ("ota_bias", lambda table: table.update(ibias=20.005), "ota_bias: ibias = 20.005 is above the maximum 20"),
    ("ota_bias", lambda table: table.update(ibias=0.001), None),
    ("ota_bias", lambda table: table.update(ibias=0), "ota_bias: ibias = 0.0 must be above 0"),
    ("ota_bias", lambda table: table["feed"].update(fingers=3), "ota_bias_feed: fingers = 3 must be even"),
    ("ota_bias", lambda table: table["level"].update(dummies=0), "ota_bias_level: dummies = 0 is below the minimum 1"),
])
def test_limits_that_a_cell_adds(cell, change, message):
    table = edited(cell, change)
    if message is None:
        assert records.make_cell(cell, table).name == cell
    else:
        with pytest.raises(records.RecordError, match=message):
            records.make_cell(cell, table)


def test_divide_mirror_order_and_limits():
    record = records.make("mirror_cascoded", "small", CASCODE | {"divide": 10})
    assert record.order == "DAAAAABAAAAAD"
    assert (record.order.count("A"), record.order.count("B")) == (10, 1)
    assert records.make("mirror_cascoded", "small", CASCODE | {"islands": 20, "divide": 10}).order.count("B") == 2
    with pytest.raises(records.RecordError, match="divide = 0 is below the minimum 1"):
        records.make("mirror_cascoded", "small", CASCODE | {"divide": 0})
    with pytest.raises(records.RecordError, match="islands = 9 must be a multiple of divide = 10"):
        records.make("mirror_cascoded", "small", CASCODE | {"islands": 9, "divide": 10})
    with pytest.raises(records.RecordError, match="divide = 2.0 is not a int"):
        records.make("mirror_cascoded", "small", CASCODE | {"divide": 2.0})


def test_field_with_a_default_may_be_left_out_and_no_other():
    assert records.make("mirror_cascoded", "small", CASCODE).divide == 1
    with pytest.raises(records.RecordError, match="missing ratio"):
        records.make("mirror_cascoded", "small", {key: value for key, value in CASCODE.items() if key != "ratio"})


@pytest.mark.parametrize("text, message", [
    ("", "holds no records"),
    ("[ota_loop\nkind = 'loop'", "not valid TOML"),
    ("[ota_nothing]\nkind = 'loop'\n", "ota_nothing: unknown cell"),
])
def test_empty_or_garbled_design_file_fails(tmp_path, text, message):
    source = tmp_path / "ota.toml"
    source.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.load_ota(source)


def test_missing_design_file_or_cell_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot be read"):
        records.load_ota(tmp_path / "absent.toml")
    source = tmp_path / "ota.toml"
    text = (ROOT / "design" / "ota.toml").read_text()
    source.write_text(text[:text.index("[ota_bias]")])
    with pytest.raises(records.RecordError, match="lacks the cells ota_bias"):
        records.load_ota(source)


def test_halved_tail_copy():
    damping = records.load_ota()["ota_damping"]
    halved = records.tail_halved(damping, "ota_damping_tail_halved")
    assert halved.name == "ota_damping_tail_halved"
    assert {part: record.name for part, record in halved.parts.items()} == {part: f"ota_damping_tail_halved_{part}" for part in damping.parts}
    assert halved.parts["tail"].w == pytest.approx(damping.parts["tail"].w / 2)
    assert halved.parts["pair"].w == damping.parts["pair"].w
    assert damping.parts["tail"].name == "ota_damping_tail"


@pytest.mark.parametrize("length, half", [(1.8, 0.9), (1.805, 0.905), (1.795, 0.9), (0.6, 0.3)])
def test_halving_rounds_to_the_grid(length, half):
    assert records.halve_on_grid(length) == pytest.approx(half, abs=1e-9)


# The layout draws each row from the record's order; the mirror row's drains and the cascode row's drains tell the sides apart.
def test_divide_load_is_drawn_with_its_island_counts(tmp_path):
    from yanora.checks import structure

    load = records.load_ota()["ota_gain"].parts["load"]
    done = run_klayout(ROOT / "yanora/layout/build.py", tmp_path, out=tmp_path, parts=load.name)
    assert done.returncode == 0, done.stdout + done.stderr
    found = structure.inspect(tmp_path / f"{load.name}.gds", load.name)
    assert found.findings == []
    assert len(found.rows) == 2
    for row in found.rows:
        sides = {}
        for island in row.islands:
            if not island.dummy:
                key = frozenset(island.diffusions)
                sides[key] = sides.get(key, 0) + 1
        assert sorted(sides.values()) == [load.islands // load.divide, load.islands]
        assert [island.dummy for island in row.islands] == [letter == "D" for letter in load.order]


def test_unknown_part_is_not_drawn(tmp_path):
    done = run_klayout(ROOT / "yanora/layout/build.py", tmp_path, out=tmp_path, parts="ota_gain_nothing")
    assert done.returncode == 1
    assert "no record for ota_gain_nothing" in done.stdout + done.stderr
