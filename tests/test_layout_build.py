import pytest

from conftest import ROOT, run_klayout
from yanora import kit


def test_unknown_cell_fails(tmp_path):
    done = run_klayout(ROOT / "yanora/layout/build.py", tmp_path, out=tmp_path, cells="mirror_simple_huge")
    assert done.returncode == 1
    assert "no record for mirror_simple_huge" in done.stdout + done.stderr


PAIR_PINS = {"da", "db", "ga", "gb", "sa", "sb", "VSS"}
PINS = {
    "rppd_segment_small": {"a", "b", "VSS"},
    "mirror_simple_small": {"iin", "iout", "VSS"},
    **{f"mirror_simple_pmos_{size}": {"iin", "iout", "VDD"} for size in ("small", "medium", "large")},
    **{f"pair_{kind}_{size}": PAIR_PINS for kind in ("interdigitated", "common_centroid") for size in ("small", "medium", "large")},
    **{f"mirror_cascoded_{size}": {"iin", "iout", "vcas", "VDD"} for size in ("small", "medium", "large")},
    "ring_nwell_small": {"VDD"},
    **{f"cap_array{kind}_{size}": {"a", "b", "c"} for kind in ("", "_strip") for size in ("small", "medium", "large")},
}


@pytest.mark.parametrize("name", list(PINS))
def test_cell_is_written_with_its_pins(layouts, name):
    import klayout.db as kdb

    path = layouts(name)[name]
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in cell.each_shape(index):
            labels.add(shape.text_string)
    assert labels == PINS[name]


# The common-centroid pair holds its lower half turned by 180 degrees.
@pytest.mark.parametrize("name", ["mirror_simple_small", "mirror_simple_pmos_large", "pair_common_centroid_small", "mirror_cascoded_medium", "cap_array_medium", "cap_array_strip_medium"])
def test_all_shapes_on_the_grid(layouts, name):
    import klayout.db as kdb

    path = layouts(name)[name]
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), (layout.get_info(index), box)
            shapes.next()


@pytest.mark.parametrize("kind", ["cap_array", "cap_array_strip"])
@pytest.mark.parametrize("size", ["small", "medium", "large"])
def test_cap_array_outline_within_three_to_one(layouts, kind, size):
    import klayout.db as kdb

    name = f"{kind}_{size}"
    layout = kdb.Layout()
    layout.read(str(layouts(name)[name]))
    box = layout.cell(name).dbbox()
    assert max(box.width(), box.height()) <= 3 * min(box.width(), box.height()), box


@pytest.mark.parametrize("name", [f"mirror_simple{kind}_{size}" for kind in ("", "_pmos") for size in ("small", "medium", "large")])
def test_simple_mirror_outline_within_three_to_one(layouts, name):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(layouts(name)[name]))
    box = layout.cell(name).dbbox()
    assert max(box.width(), box.height()) <= 3 * min(box.width(), box.height()), box


# A turn by 180 degrees about the centre gives every layer back, and a's TopMetal1 as b's.
@pytest.mark.parametrize("kind", ["cap_array", "cap_array_strip"])
@pytest.mark.parametrize("size", ["small", "medium", "large"])
def test_cap_array_reads_the_same_turned(layouts, kind, size):
    import klayout.db as kdb

    name = f"{kind}_{size}"
    layout = kdb.Layout()
    layout.read(str(layouts(name)[name]))
    cell = layout.cell(name)
    box = cell.bbox()
    turn = kdb.Trans(2, False, box.left + box.right, box.bottom + box.top)

    def region(layer, purpose="drawing"):
        return kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer(layer, purpose)))).merged()

    for layer in ("MIM", "Vmim", "Metal5", "TopVia1", "TopMetal1"):
        shapes = region(layer)
        assert not shapes.is_empty(), layer
        assert (shapes.transformed(turn) ^ shapes).is_empty(), layer

    metal = region("TopMetal1")
    nets = {}
    for shape in cell.each_shape(layout.find_layer(*kit.layer("TopMetal1", "text"))):
        point = kdb.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)
        nets[shape.text_string] = metal.interacting(kdb.Region(point))
    assert set(nets) == {"a", "b"}
    assert nets["a"].count() == nets["b"].count() == 1
    assert (nets["a"].transformed(turn) ^ nets["b"]).is_empty()


# The strips lie 1.73 um from the outer units and beyond the buses, and the PCell draws each one 2.40 um wide.
@pytest.mark.parametrize("size", ["small", "large"])
def test_cap_array_strips_as_the_record_places_them(layouts, size):
    import klayout.db as kdb

    from yanora import records

    name = f"cap_array_strip_{size}"
    record = records.load()[name]
    layout = kdb.Layout()
    layout.read(str(layouts(name)[name]))
    cell = layout.cell(name)
    mim = [polygon.bbox() for polygon in kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("MIM")))).each()]
    unit = round(record.unit / layout.dbu)
    units = [box for box in mim if box.width() == box.height() == unit]
    strips = [box for box in mim if box not in units]
    assert len(units) == 2 * record.units and len(strips) == 4
    assert sorted(min(box.width(), box.height()) for box in strips) == [round(record.strip / layout.dbu)] * 4
    inner = kdb.Box()
    for box in units:
        inner += box
    ends = sorted((box for box in strips if box.height() > box.width()), key=lambda box: box.left)
    assert (inner.left - ends[0].right, ends[1].left - inner.right) == (1730, 1730)
    assert all(box.bottom == inner.bottom and box.top == inner.top for box in ends)
    rows = [box for box in strips if box.width() > box.height()]
    assert all(box.left == ends[0].left and box.right == ends[1].right for box in rows)
