import sys
from pathlib import Path

import klayout.db as kdb

# Found from anywhere, so the case script needs no PYTHONPATH.
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from yanora import kit  # noqa: E402

NEIGHBOUR = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


# LATCH-UP
def tie(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


def n_plus(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1)), ("nSD", (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


def latchup_cases():
    # 3-4-5 triangles from the tie's corner at (1, 1): 11.94, 15.92 gives 19.9 and 12.06, 16.08 gives 20.1
    return {
        "lu_inside": tie(0, 0, 1, 1) + n_plus(10.94, 14.92, 12.94, 16.92),
        "lu_past": tie(0, 0, 1, 1) + n_plus(11.06, 15.08, 13.06, 17.08),
        "lu_island_axis": tie(0, 0, 1, 1) + n_plus(21.1, 0.35, 21.4, 0.65),
        "lu_island_diagonal": tie(0, 0, 1, 1) + n_plus(13.06, 17.08, 13.36, 17.38),
        "lu_strip": tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + n_plus(1.5, 0, 39.5, 3) + [("GatPoly", (20, -0.5, 21, 3.5))],
        "lu_islands_near_first": tie(0, 0, 1, 1) + n_plus(5, 0, 6, 1) + n_plus(-13, 0, -12, 1),
        "lu_islands_far_first": tie(0, 0, 1, 1) + n_plus(13, 0, 14, 1) + n_plus(-6, 0, -5, 1),
        "lu_ties_near_first": n_plus(0, 0, 1, 1) + tie(-6, 0, -5, 1) + tie(16, 0, 17, 1),
        "lu_ties_far_first": n_plus(0, 0, 1, 1) + tie(-16, 0, -15, 1) + tie(6, 0, 7, 1),
        "lu_nwell": (tie(0, 0, 1, 1) + n_plus(10, 0, 11, 1) + [("NWell", (8, 3, 60, 20))]
                     + tie(10, 4, 11, 5) + n_plus(50, 10, 51, 11)),
        "lu_no_n_plus": tie(0, 0, 1, 1),
        "lu_no_tie": n_plus(0, 0, 1, 1),
    }


# WIDE-LINE SPACE
def wide(layer, width, run, above, below=None):
    """A wide line with a neighbour above it, and one below it if given, each over a run of run."""
    neighbour = NEIGHBOUR[layer]
    shapes = [(layer, (0, 0, run + 2, width)), (layer, (1, width + above, 1 + run, width + above + neighbour))]
    if below is not None:
        shapes.append((layer, (1, -below - neighbour, 1 + run, -below)))
    return shapes


def on_metals(make):
    return [shape for layer in METALS for shape in make(layer)]


def e_class(layer):
    return {"limit": 0.22, "width": 0.3} if layer == "Metal1" else {"limit": 0.24, "width": 0.39}


def wide_cases():
    cases = {}
    for name, step in (("under", -0.005), ("over", 0.005)):
        cases[f"e_{name}"] = on_metals(lambda layer: wide(layer, e_class(layer)["width"] + 0.005, 1.005, e_class(layer)["limit"] + step))
        cases[f"f_{name}"] = on_metals(lambda layer: wide(layer, 10.005, 10.005, 0.6 + step))
        cases[f"tm2_{name}"] = wide("TopMetal2", 5.005, 50.005, 5 + step)

    # widths and runs at or under their thresholds, each beside a space under the limit
    for name, step in (("at", 0.0), ("below", -0.005)):
        cases[f"e_width_{name}"] = on_metals(lambda layer: wide(layer, e_class(layer)["width"] + step, 2.0, e_class(layer)["limit"] - 0.005))
        cases[f"e_run_{name}"] = on_metals(lambda layer: wide(layer, e_class(layer)["width"] + 0.005, 1.0 + step, e_class(layer)["limit"] - 0.005))
        cases[f"f_width_{name}"] = on_metals(lambda layer: wide(layer, 10.0 + step, 12.0, 0.595))
        cases[f"f_run_{name}"] = on_metals(lambda layer: wide(layer, 10.005, 10.0 + step, 0.595))
        cases[f"tm2_width_{name}"] = wide("TopMetal2", 5.0 + step, 52.0, 4.995)
        cases[f"tm2_run_{name}"] = wide("TopMetal2", 5.005, 50.0 + step, 4.995)

    # two spaces, the smaller above and drawn first, or below and drawn last
    cases["e_two_near_first"] = on_metals(lambda layer: wide(layer, e_class(layer)["width"] + 0.005, 2.0, e_class(layer)["limit"] + 0.01, e_class(layer)["limit"] + 0.04))
    cases["e_two_far_first"] = on_metals(lambda layer: wide(layer, e_class(layer)["width"] + 0.005, 2.0, e_class(layer)["limit"] + 0.04, e_class(layer)["limit"] + 0.01))
    cases["f_two_near_first"] = on_metals(lambda layer: wide(layer, 10.005, 12.0, 0.62, 0.7))
    cases["f_two_far_first"] = on_metals(lambda layer: wide(layer, 10.005, 12.0, 0.7, 0.62))
    cases["tm2_two_near_first"] = wide("TopMetal2", 5.005, 52.0, 5.2, 6.0)
    cases["tm2_two_far_first"] = wide("TopMetal2", 5.005, 52.0, 6.0, 5.2)
    return cases


def side_by_side(cases, names, pitch=200.0):
    """The named cases in one cell, pitch apart along x, for one run of the kit deck."""
    return [(layer, (x0 + k * pitch, y0, x1 + k * pitch, y1)) for k, name in enumerate(names) for layer, (x0, y0, x1, y1) in cases[name]]


def write(folder, name, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*kit.layer(layer))).insert(kdb.DBox(*box))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    cases = {**latchup_cases(), **wide_cases()}
    wide_names = [name for name in cases if name.startswith(("e_", "f_", "tm2_"))]
    cases["deck_wide_under"] = side_by_side(cases, [name for name in wide_names if name.endswith("_under")])
    cases["deck_wide_clean"] = side_by_side(cases, [name for name in wide_names if not name.endswith("_under")])
    for name, shapes in cases.items():
        write(folder, name, shapes)

    # a GDS whose only cell is not the one asked for, an empty file and a garbled one
    write(folder, "other_cell", tie(0, 0, 1, 1)).rename(Path(folder) / "missing_cell.gds")
    (Path(folder) / "empty.gds").write_bytes(b"")
    (Path(folder) / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout at all")
    print(f"wrote {len(cases) + 3} cases to {folder}")


if __name__ == "__main__":
    main(sys.argv[1])
