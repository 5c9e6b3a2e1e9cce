import re

import pytest

from conftest import ROOT, run_klayout
from yanora import records

GOOD_RPPD = {"w": 0.5, "l": 4.0, "segments": 2}
GOOD_MIRROR = {"polarity": "n", "w": 1.0, "l": 1.0, "fingers": 2, "islands": 1, "ratio": 1}
GOOD_PAIR = {"w": 1.0, "l": 0.5, "fingers": 2, "islands": 1, "dummies": 1}
GOOD_CENTROID = {"w": 0.5, "l": 0.5, "fingers": 2, "islands": 2}
GOOD_CAP = {"unit": 7.5, "units": 12}
GOOD_CASCODE = {"w": 1.0, "l": 0.5, "cascode_w": 1.0, "cascode_l": 0.5, "fingers": 2, "islands": 1, "ratio": 1}


def test_design_file_holds_every_primitive_at_three_sizes():
    found = records.load()
    for kind in records.KINDS:
        assert [name for name in found if name.rsplit("_", 1)[0] == kind] == [f"{kind}_{size}" for size in records.SIZES]


@pytest.mark.parametrize("text, message", [
    ("", "holds no records"),
    ("[rppd_segment.small\nw = 0.5", "not valid TOML"),
    ("rppd_segment = 3", "holds no sizes"),
])
def test_empty_or_garbled_file_fails(tmp_path, text, message):
    source = tmp_path / "design.toml"
    source.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.load(source)


def test_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot be read"):
        records.load(tmp_path / "absent.toml")


def test_kind_lacking_a_size_fails(tmp_path):
    source = tmp_path / "design.toml"
    source.write_text("[rppd_segment.small]\nw = 0.5\nl = 4.0\nsegments = 2\n")
    with pytest.raises(records.RecordError, match="lacks the sizes medium, large"):
        records.load(source)


@pytest.mark.parametrize("change, message", [
    ({"segments": None}, "missing segments"),
    ({"spacing": 1.0}, "unknown spacing"),
    ({"w": "wide"}, "is not a float"),
    ({"segments": 2.0}, "is not a int"),
    ({"w": 0.502}, "not on the 0.005 um grid"),
    ({"segments": 0}, "segments = 0 is below the minimum 1"),
])
def test_garbled_record_fails(change, message):
    table = {key: value for key, value in (GOOD_RPPD | change).items() if value is not None}
    with pytest.raises(records.RecordError, match=message):
        records.make("rppd_segment", "small", table)


def test_stripe_at_the_rppd_minimum_passes_and_one_grid_under_fails():
    assert records.make("rppd_segment", "small", GOOD_RPPD | {"w": 0.5}).w == 0.5
    with pytest.raises(records.RecordError, match="w = 0.495 is below the minimum 0.5"):
        records.make("rppd_segment", "small", GOOD_RPPD | {"w": 0.495})
    with pytest.raises(records.RecordError, match="l = 0.495 is below the minimum 0.5"):
        records.make("rppd_segment", "small", GOOD_RPPD | {"l": 0.495})


def test_mirror_limits():
    assert records.make("mirror_simple", "small", GOOD_MIRROR | {"l": 0.45}).l == 0.45
    with pytest.raises(records.RecordError, match="l = 0.445 is below the minimum 0.45"):
        records.make("mirror_simple", "small", GOOD_MIRROR | {"l": 0.445})
    with pytest.raises(records.RecordError, match="w = 10.005 is above the maximum 10"):
        records.make("mirror_simple", "small", GOOD_MIRROR | {"w": 10.005})
    with pytest.raises(records.RecordError, match="must be even"):
        records.make("mirror_simple", "small", GOOD_MIRROR | {"fingers": 3})
    with pytest.raises(records.RecordError, match="polarity"):
        records.make("mirror_simple", "small", GOOD_MIRROR | {"polarity": "x"})


def test_unknown_kind_or_size_fails():
    with pytest.raises(records.RecordError, match="unknown kind"):
        records.make("ring_nothing", "small", {})
    with pytest.raises(records.RecordError, match="unknown size"):
        records.make("rppd_segment", "huge", GOOD_RPPD)


@pytest.mark.parametrize("islands, ratio, order", [
    (1, 1, "DABD"),
    (2, 1, "DABBAD"),
    (1, 2, "DBABD"),
    (2, 2, "DBABBABD"),
])
def test_island_order(islands, ratio, order):
    record = records.make("mirror_simple", "small", GOOD_MIRROR | {"islands": islands, "ratio": ratio})
    assert record.order == order


@pytest.mark.parametrize("islands, dummies, order", [
    (1, 1, "DABD"),
    (2, 1, "DABBAD"),
    (3, 2, "DDABBAABDD"),
])
def test_interdigitated_order(islands, dummies, order):
    record = records.make("pair_interdigitated", "small", GOOD_PAIR | {"islands": islands, "dummies": dummies})
    assert record.order == order


def test_common_centroid_rows():
    record = records.make("pair_common_centroid", "small", GOOD_CENTROID)
    assert record.rows == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]


@pytest.mark.parametrize("islands", [1, 2, 3, 4])
def test_common_centroid_sides_share_their_centre(islands):
    rows = records.make("pair_common_centroid", "small", GOOD_CENTROID | {"islands": islands}).rows
    for letter in "AB":
        places = [(column, line) for line, row in enumerate(rows) for column, found in enumerate(row) if found == letter]
        assert len(places) == 2 * islands
        assert sum(column for column, _ in places) / len(places) == (len(rows[0]) - 1) / 2
        assert sum(line for _, line in places) / len(places) == 1.5


def test_pair_and_cascode_limits():
    assert records.make("pair_interdigitated", "small", GOOD_PAIR | {"l": 0.45}).l == 0.45
    with pytest.raises(records.RecordError, match="l = 0.445 is below the minimum 0.45"):
        records.make("pair_interdigitated", "small", GOOD_PAIR | {"l": 0.445})
    with pytest.raises(records.RecordError, match="dummies = 0 is below the minimum 1"):
        records.make("pair_interdigitated", "small", GOOD_PAIR | {"dummies": 0})
    with pytest.raises(records.RecordError, match="must be even"):
        records.make("pair_common_centroid", "small", GOOD_CENTROID | {"fingers": 3})
    with pytest.raises(records.RecordError, match="islands = 0 is below the minimum 1"):
        records.make("pair_common_centroid", "small", GOOD_CENTROID | {"islands": 0})
    assert records.make("mirror_cascoded", "small", GOOD_CASCODE | {"cascode_l": 0.4}).cascode_l == 0.4
    with pytest.raises(records.RecordError, match="cascode_l = 0.395 is below the minimum 0.4"):
        records.make("mirror_cascoded", "small", GOOD_CASCODE | {"cascode_l": 0.395})
    with pytest.raises(records.RecordError, match="cascode_w = 10.005 is above the maximum 10"):
        records.make("mirror_cascoded", "small", GOOD_CASCODE | {"cascode_w": 10.005})


def test_simple_mirror_kind_fixes_its_polarity():
    assert records.make("mirror_simple", "small", GOOD_MIRROR).model == "sg13_hv_nmos"
    assert records.make("mirror_simple_pmos", "small", GOOD_MIRROR | {"polarity": "p"}).model == "sg13_hv_pmos"
    with pytest.raises(records.RecordError, match="polarity = 'p', but a mirror_simple record takes polarity = 'n'"):
        records.make("mirror_simple", "small", GOOD_MIRROR | {"polarity": "p"})
    with pytest.raises(records.RecordError, match="polarity = 'n', but a mirror_simple_pmos record takes polarity = 'p'"):
        records.make("mirror_simple_pmos", "small", GOOD_MIRROR)
    with pytest.raises(records.RecordError, match="polarity = 'x'"):
        records.make("mirror_simple_pmos", "small", GOOD_MIRROR | {"polarity": "x"})


def test_design_file_with_a_pmos_mirror_of_polarity_n_fails(tmp_path):
    source = tmp_path / "design.toml"
    source.write_text("".join(f"[mirror_simple_pmos.{size}]\npolarity = '{'n' if size == 'large' else 'p'}'\n"
                              "w = 1.0\nl = 2.0\nfingers = 2\nislands = 1\nratio = 1\n" for size in records.SIZES))
    with pytest.raises(records.RecordError, match="mirror_simple_pmos_large: polarity = 'n'"):
        records.load(source)


def test_pmos_mirror_limits():
    good = GOOD_MIRROR | {"polarity": "p"}
    assert records.make("mirror_simple_pmos", "small", good | {"l": 0.4}).l == 0.4
    with pytest.raises(records.RecordError, match="l = 0.395 is below the minimum 0.4"):
        records.make("mirror_simple_pmos", "small", good | {"l": 0.395})
    assert records.make("mirror_simple_pmos", "small", good | {"l": 10.0}).l == 10.0
    with pytest.raises(records.RecordError, match="l = 10.005 is above the maximum 10"):
        records.make("mirror_simple_pmos", "small", good | {"l": 10.005})
    assert records.make("mirror_simple_pmos", "small", good | {"w": 0.3}).w == 0.3
    with pytest.raises(records.RecordError, match="w = 0.295 is below the minimum 0.3"):
        records.make("mirror_simple_pmos", "small", good | {"w": 0.295})
    assert records.make("mirror_simple_pmos", "small", good | {"w": 10.0}).w == 10.0
    with pytest.raises(records.RecordError, match="w = 10.005 is above the maximum 10"):
        records.make("mirror_simple_pmos", "small", good | {"w": 10.005})
    with pytest.raises(records.RecordError, match="must be even"):
        records.make("mirror_simple_pmos", "small", good | {"fingers": 3})
    with pytest.raises(records.RecordError, match="ratio = 0 is below the minimum 1"):
        records.make("mirror_simple_pmos", "small", good | {"ratio": 0})


def test_cap_array_rows():
    record = records.make("cap_array", "small", GOOD_CAP | {"units": 8})
    assert record.rows == ["DDDDDDDDDD", "DABBABAABD", "DABBABAABD", "DDDDDDDDDD"]


def places(rows, letter):
    return [(column, line) for line, row in enumerate(rows) for column, found in enumerate(row) if found == letter]


@pytest.mark.parametrize("units", [4, 8, 12, 24, 40])
def test_cap_array_sides_share_their_centre(units):
    rows = records.make("cap_array", "small", GOOD_CAP | {"units": units}).rows
    for letter in "AB":
        found = places(rows, letter)
        assert len(found) == units
        assert sum(column for column, _ in found) / units == (len(rows[0]) - 1) / 2
        assert sum(line for _, line in found) / units == (len(rows) - 1) / 2


def test_cap_arrays_of_the_design_share_their_centre():
    arrays = [record for record in records.load().values() if isinstance(record, records.CapArray)]
    assert [record.name for record in arrays] == [f"cap_array{kind}_{size}" for kind in ("", "_strip") for size in records.SIZES]
    assert [record.dummy for record in arrays] == ["unit"] * 3 + ["strip"] * 3
    for record in arrays:
        rows = record.rows
        centres = [(sum(column for column, _ in places(rows, letter)), sum(line for _, line in places(rows, letter)))
                   for letter in "AB"]
        assert centres[0] == centres[1]
        assert places(rows, "A") and len(places(rows, "A")) == len(places(rows, "B")) == record.units


# The layout draws A's wiring as B's turned by 180 degrees, which needs the rows to do the same.
@pytest.mark.parametrize("units", [4, 12, 24])
def test_cap_array_turned_with_sides_exchanged_reads_the_same(units):
    rows = records.make("cap_array", "small", GOOD_CAP | {"units": units}).rows
    assert [row[::-1].translate(str.maketrans("AB", "BA")) for row in rows[::-1]] == rows


def test_cap_unit_capacitance_from_the_kit():
    assert records.unit_capacitance(7.5) == pytest.approx(1.5 * 7.5 ** 2 + 0.04 * 30)
    assert records.unit_capacitance(5.0) == pytest.approx(38.3)


@pytest.mark.parametrize("change, message", [
    ({"units": None}, "missing units"),
    ({"unit": "wide"}, "is not a float"),
    ({"units": 12.0}, "is not a int"),
    ({"unit": 7.502}, "not on the 0.005 um grid"),
    ({"units": 6}, "units = 6 must be a multiple of 4"),
    ({"units": 0}, "units = 0 is below the minimum 4"),
])
def test_garbled_cap_array_fails(change, message):
    table = {key: value for key, value in (GOOD_CAP | change).items() if value is not None}
    with pytest.raises(records.RecordError, match=message):
        records.make("cap_array", "small", table)


def test_cap_array_limits():
    # side: cmim_minLW and cmim_maxLW
    # cmim_minLW and MIM.f no longer bind, as the TopMetal1 limit of 2.40 lies above them; their refusals stay.
    with pytest.raises(records.RecordError, match="unit = 1.135 is below the minimum 1.14"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 1.135})
    with pytest.raises(records.RecordError, match="unit = 1000.005 is above the maximum 1000"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 1000.005})

    # area: MIM.f and MIM.g; a side of 1.14 passes the side rule and a side of 1000 fails on area
    with pytest.raises(records.RecordError, match="a unit of 1.2996 um2 is below the minimum MIM area 1.3 um2"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 1.14})
    with pytest.raises(records.RecordError, match="unit = 1.145 gives a TopMetal1 plate of 1.26 um, below TM1.a = 1.64 um"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 1.145})
    with pytest.raises(records.RecordError, match="above the maximum MIM area 5625"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 1000.0})
    with pytest.raises(records.RecordError, match="a unit of 5625.750025 um2 is above the maximum MIM area 5625"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 75.005})

    # TopMetal1: TM1.a over the PCell's plate, one Vmim column up to 2.395 and two from 2.40
    with pytest.raises(records.RecordError, match="unit = 2.395 gives a TopMetal1 plate of 1.26 um, below TM1.a = 1.64 um"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 2.395})
    assert records.make("cap_array", "small", GOOD_CAP | {"unit": 2.4}).unit == 2.4

    # capacitance: cmim_maxC, which binds before MIM.g, so a side of 75 passes the area rule and fails here
    assert records.make("cap_array", "small", GOOD_CAP | {"unit": 72.975}).unit_ff == pytest.approx(7999.7, abs=0.05)
    with pytest.raises(records.RecordError, match="a unit of 8000.8 fF is above the cmim maximum 8000 fF"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 72.98})
    with pytest.raises(records.RecordError, match="a unit of 8449.5 fF is above the cmim maximum 8000 fF"):
        records.make("cap_array", "small", GOOD_CAP | {"unit": 75.0})

    # units
    assert records.make("cap_array", "small", GOOD_CAP | {"units": 4}).units == 4
    with pytest.raises(records.RecordError, match="units = 3 is below the minimum 4"):
        records.make("cap_array", "small", GOOD_CAP | {"units": 3})


def test_cap_array_strip_limits():
    # A strip narrower than two Vmim columns, or nearer the units than TM1.b allows between the plates, is refused.
    with pytest.raises(records.RecordError, match="strip = 2.395 is below the minimum 2.4"):
        records.make("cap_array_strip", "small", GOOD_CAP | {"strip": 2.395})
    with pytest.raises(records.RecordError, match="strip_space = 1.725 is below the minimum 1.73"):
        records.make("cap_array_strip", "small", GOOD_CAP | {"strip_space": 1.725})
    record = records.make("cap_array_strip", "small", GOOD_CAP | {"strip": 2.4, "strip_space": 1.73})
    assert (record.dummy, record.strip, record.strip_space) == ("strip", 2.4, 1.73)
    assert records.make("cap_array_strip", "small", GOOD_CAP | {"strip": 3.0, "strip_space": 2.0}).strip == 3.0


@pytest.mark.parametrize("kind, dummy, message", [
    ("cap_array", "strip", "dummy = 'strip', but a cap_array record takes dummy = 'unit'"),
    ("cap_array_strip", "unit", "dummy = 'unit', but a cap_array_strip record takes dummy = 'strip'"),
    ("cap_array_strip", "strips", "dummy = 'strips', but a cap_array_strip record takes dummy = 'strip'"),
    ("cap_array_strip", 2, "dummy = 2 is not a str"),
])
def test_cap_array_kind_holds_its_dummy(kind, dummy, message):
    with pytest.raises(records.RecordError, match=message):
        records.make(kind, "small", GOOD_CAP | {"dummy": dummy})


def test_cap_array_dummy_outside_the_kinds_is_refused():
    with pytest.raises(records.RecordError, match="dummy must be one of 'unit', 'strip', not 'ring'"):
        records.CapArray(name="cap_array_ring", unit=5.0, units=8, dummy="ring").check()


def test_cap_unit_top_metal_width():
    assert records.top_metal_width(2.395) == pytest.approx(1.26)
    assert records.top_metal_width(2.4) == pytest.approx(2.52)
    assert records.top_metal_width(7.5) == pytest.approx(7.56)


def test_cap_arrays_of_the_design_load():
    arrays = {name: record.unit for name, record in records.load().items() if isinstance(record, records.CapArray)}
    assert arrays == {f"cap_array{kind}_{size}": unit for kind in ("", "_strip") for size, unit in (("small", 5.0), ("medium", 7.5), ("large", 7.5))}


# the kit's cmim PCell, drawn in KLayout
def test_cap_unit_top_metal_width_matches_the_kit_pcell(tmp_path):
    sides = [2.395, 2.4, 5.0, 7.5]
    done = run_klayout(ROOT / "tests/cases/cmim_top_metal.py", tmp_path, sides=",".join(f"{side:g}" for side in sides))
    assert done.returncode == 0, done.stdout + done.stderr
    drawn = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"side (\S+) width (\S+) height (\S+)", line.strip())
        assert found, f"unparsed line {line!r}"
        drawn[float(found[1])] = (float(found[2]), float(found[3]))
    assert sorted(drawn) == sides, done.stdout + done.stderr
    for side, (width, height) in drawn.items():
        assert width == pytest.approx(records.top_metal_width(side), abs=0.001), side
        assert height == pytest.approx(records.top_metal_width(side), abs=0.001), side
