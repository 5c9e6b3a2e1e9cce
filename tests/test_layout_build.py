import os
import subprocess

import pytest

from conftest import ROOT


def run_build(tmp_path, cells):
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "yanora/layout/build.py"), "-rd", f"out={tmp_path}", "-rd", f"cells={cells}"],
                          env=env, capture_output=True, text=True)


def test_unknown_cell_fails(tmp_path):
    done = run_build(tmp_path, "mirror_simple_huge")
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
@pytest.mark.parametrize("name", ["mirror_simple_small", "mirror_simple_pmos_large", "pair_common_centroid_small", "mirror_cascoded_medium"])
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
