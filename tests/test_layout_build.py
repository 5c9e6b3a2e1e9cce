import os
import subprocess

import pytest

from conftest import ROOT, build_layouts


def run_build(tmp_path, cells):
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "yanora/layout/build.py"), "-rd", f"out={tmp_path}", "-rd", f"cells={cells}"],
                          env=env, capture_output=True, text=True)


def test_unknown_cell_fails(tmp_path):
    done = run_build(tmp_path, "mirror_simple_huge")
    assert done.returncode == 1
    assert "no record for mirror_simple_huge" in done.stdout + done.stderr


@pytest.mark.parametrize("name", ["rppd_segment_small", "mirror_simple_small"])
def test_cell_is_written_with_its_pins(tmp_path, name):
    import klayout.db as kdb

    path = build_layouts(tmp_path, [name])[name]
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in cell.each_shape(index):
            labels.add(shape.text_string)
    assert labels == {"rppd_segment_small": {"a", "b", "VSS"}, "mirror_simple_small": {"iin", "iout", "VSS"}}[name]


def test_all_shapes_on_the_grid(tmp_path):
    import klayout.db as kdb

    path = build_layouts(tmp_path, ["mirror_simple_small"])["mirror_simple_small"]
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("mirror_simple_small")
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), (layout.get_info(index), box)
            shapes.next()
