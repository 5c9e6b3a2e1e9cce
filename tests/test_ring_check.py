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
    for name, path in layouts("ring_nwell_small", "ring_nwell_medium", "ring_nwell_large").items():
        assert ring.problems(path, name, "nwell") == []


def test_rings_of_the_other_kind_fail(layouts):
    paths = layouts("ring_psub_small", "ring_nwell_small")
    assert "Activ of the ring is not all under nSD" in ring.problems(paths["ring_psub_small"], "ring_psub_small", "nwell")
    assert "Activ of the ring is not all under pSD" in ring.problems(paths["ring_nwell_small"], "ring_nwell_small", "psub")
    assert ring.problems(paths["ring_psub_small"], "ring_psub_small", "nokind") == ["unknown ring kind 'nokind' (known: psub, nwell)"]


def test_nwell_ring_without_its_well_or_under_psd_fails(layouts, tmp_path):
    path = layouts("ring_nwell_small")["ring_nwell_small"]
    bare = copy_with(path, tmp_path / "bare.gds", lambda layout, cell: layout.clear_layer(layout.find_layer(*kit.layer("NWell"))))
    assert ring.problems(bare, "ring_nwell_small", "nwell") == ["Activ of the ring is not all inside NWell"]

    def implant(layout, cell):
        cell.shapes(layout.layer(*kit.layer("pSD"))).insert(cell.bbox())

    covered = copy_with(path, tmp_path / "covered.gds", implant)
    assert ring.problems(covered, "ring_nwell_small", "nwell") == ["Activ of the ring is under pSD"]


def test_psub_ring_in_an_nwell_fails(layouts, tmp_path):
    path = layouts("ring_psub_small")["ring_psub_small"]
    welled = copy_with(path, tmp_path / "welled.gds", lambda layout, cell: cell.shapes(layout.layer(*kit.layer("NWell"))).insert(cell.bbox()))
    assert ring.problems(welled, "ring_psub_small") == ["Activ of the ring is under NWell"]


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
    for path, says in ((tmp_path / "absent.gds", "no such file"), (empty, "the file is empty"), (garbled, "cannot be read as GDS")):
        found = ring.problems(path, "ring_psub_small")
        assert len(found) == 1 and says in found[0], found


def test_command_line_exit_code(layouts, tmp_path, capsys):
    path = layouts("ring_psub_small")["ring_psub_small"]
    assert ring.main([str(path), "ring_psub_small"]) == 0
    assert ring.main([str(path), "ring_psub_small", "--kind", "nwell"]) == 1
    assert ring.main([str(tmp_path / "absent.gds"), "ring_psub_small"]) == 1
    assert "ring check failed" in capsys.readouterr().out
