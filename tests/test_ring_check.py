import klayout.db as kdb

from yanora import kit
from yanora.checks import ring


def copy_with(source, target, change):
    layout = kdb.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def test_built_rings_pass(layouts):
    for name, path in layouts("ring_psub_small", "ring_psub_medium", "ring_psub_large").items():
        assert ring.problems(path, name) == []


def test_one_grid_gap_fails(layouts, tmp_path):
    path = layouts("ring_psub_small")["ring_psub_small"]

    def cut(layout, cell):
        box = cell.bbox()
        slit = kdb.Region(kdb.Box(box.center().x, box.bottom - 10, box.center().x + 5, box.bottom + 1000))  # through the lower side only
        for name in ("Activ", "Metal1"):
            index = layout.find_layer(*kit.layer(name))
            shapes = kdb.Region(cell.begin_shapes_rec(index)).merged() - slit
            layout.clear_layer(index)
            cell.shapes(index).insert(shapes)

    found = ring.problems(copy_with(path, tmp_path / "gap.gds", cut), "ring_psub_small")
    assert "Activ of the ring is not closed around one hole" in found
    assert "Metal1 of the ring is not closed around one hole" in found


def test_missing_label_fails(layouts, tmp_path):
    path = layouts("ring_psub_small")["ring_psub_small"]
    unlabelled = copy_with(path, tmp_path / "bare.gds", lambda layout, cell: layout.clear_layer(layout.find_layer(*kit.layer("Metal1", "text"))))
    assert ring.problems(unlabelled, "ring_psub_small") == ["no VSS label on the ring's Metal1"]


def test_missing_empty_and_garbled_gds_fail(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout at all")
    for path in (tmp_path / "absent.gds", empty, garbled):
        found = ring.problems(path, "ring_psub_small")
        assert found and ("cannot be read" in found[0] or "has no cell" in found[0]), found


def test_command_line_exit_code(layouts, tmp_path, capsys):
    path = layouts("ring_psub_small")["ring_psub_small"]
    assert ring.main([str(path), "ring_psub_small"]) == 0
    assert ring.main([str(tmp_path / "absent.gds"), "ring_psub_small"]) == 1
    assert "ring check failed" in capsys.readouterr().out
