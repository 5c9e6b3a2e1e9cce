import argparse
import dataclasses
import sys

import klayout.db as kdb

from .. import kit
from . import gds

# Conductors from diffusion up, and the pairs that touch
# MIM is a MIM unit's top plate, which reaches TopMetal1 through Vmim; Metal5 below it is the bottom plate, so the two
# never join by overlap.
CONDUCTORS = ("Diffusion", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "Vmim", "MIM")
JOINS = [("Diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"),
         ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"),
         ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"), ("TopMetal1", "Vmim"), ("Vmim", "MIM")]


class StructureError(Exception):
    """The check could not run, which is never a pass."""


@dataclasses.dataclass
class Island:
    activ: kdb.Polygon      # the Activ, or a MIM unit's MIM
    polarity: str           # n or p, or mim for a MIM unit
    gates: list             # nets of the gate fingers, left to right, or of a MIM unit's top plate
    diffusions: list        # nets of the diffusions, left to right, or of a MIM unit's bottom plate
    well: kdb.Polygon = None

    @property
    def box(self):
        return self.activ.bbox()

    @property
    def dummy(self):
        nets = set(self.gates) | set(self.diffusions)
        return len(nets) == 1 and None not in nets


@dataclasses.dataclass
class Row:
    islands: list

    @property
    def box(self):
        found = kdb.Box()
        for island in self.islands:
            found += island.box
        return found

    @property
    def matched(self):
        return any(not island.dummy for island in self.islands)

    @property
    def gate_nets(self):
        return {net for island in self.islands if not island.dummy for net in island.gates if net is not None}


@dataclasses.dataclass
class Structure:
    cell: str
    islands: list
    rows: list
    arrays: list            # lists of matched rows, top first
    findings: list


def inspect(path, cell_name):
    """Every MOS island and MIM unit of a cell, its rows and common-centroid arrays, and what the structure rules find wrong.

    A gate is GatPoly over Activ, a PMOS gate lies inside NWell and an NMOS gate outside. An island is one merged Activ
    polygon that holds gates. A dummy is an island whose gates and diffusions all sit on one net.

    A row is the islands of equal Activ bottom and top, side by side along x, and it ends where other Activ lies between
    two of them. A row with any island that is no dummy is a matched row, and it must begin and end with a dummy.

    Two matched rows of one polarity belong to one common-centroid array when they overlap along x, share a gate net of
    their islands that are no dummies, and no Activ lies between them. An array of two rows or more needs, as the next
    row above its top row and the next row below its bottom row, a row of dummies that spans that row from end to end.

    Each NMOS island must lie in the hole of a closed loop of tie Activ under pSD and outside NWell, each PMOS island in
    the hole of a closed loop of tie Activ clear of pSD inside the NWell of its gates. Tie Activ is Activ that no GatPoly
    overlaps.

    A MIM unit counts as an island of its own, whose top plate stands for the gates and whose bottom plate on Metal5 for
    the diffusions, so that a dummy unit has both plates on one net. MIM units make rows and arrays of their own, between
    which only MIM ends a row, and they need no ring. A MIM row may also end on a dummy strip beside it: the nearest MIM
    past that end within the row's height, a dummy that spans the row's whole height. A strip above or below an array
    is a row of one dummy and counts as its dummy row when it spans the array's row.
    """
    layout, cell = _read(path, cell_name)
    dbu = layout.dbu

    def merged(name):
        index = layout.find_layer(*kit.layer(name))
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

    activ, poly, nwell, implant, mim = merged("Activ"), merged("GatPoly"), merged("NWell"), merged("pSD"), merged("MIM")
    gates = activ & poly
    if gates.is_empty() and mim.is_empty():
        return Structure(cell_name, [], [], [], [])
    probe = _connectivity(layout, cell)
    between = {"n": activ, "p": activ, "mim": mim}

    # ISLANDS
    islands = []
    for polygon in activ.interacting(gates).each():
        piece = kdb.Region(polygon)
        fingers = sorted((gates & piece).each(), key=lambda gate: gate.bbox().left)
        diffusions = sorted((piece - poly).each(), key=lambda diffusion: diffusion.bbox().left)
        inside = kdb.Region(fingers).inside(nwell)
        polarity = "p" if inside.count() == len(fingers) else "n"
        well = next(nwell.interacting(kdb.Region(fingers)).each()) if polarity == "p" else None
        islands.append(Island(polygon, polarity, [probe("GatPoly", gate) for gate in fingers],
                              [probe("Diffusion", diffusion) for diffusion in diffusions], well))
    for unit in mim.each():
        islands.append(Island(unit, "mim", [probe("MIM", unit)], [probe("Metal5", unit)]))
    islands.sort(key=lambda island: (island.box.bottom, island.box.left))

    # ROWS
    rows = []
    levels = {}
    for island in islands:
        levels.setdefault((island.polarity == "mim", island.box.bottom, island.box.top), []).append(island)
    for (_, bottom, top), level in levels.items():
        level.sort(key=lambda island: island.box.left)
        rows.append(Row([level[0]]))
        for left, right in zip(level, level[1:]):
            if _activ_between(between[left.polarity], kdb.Box(left.box.right, bottom, right.box.left, top)):
                rows.append(Row([right]))
            else:
                rows[-1].islands.append(right)
    rows.sort(key=lambda row: (row.box.bottom, row.box.left))

    # END DUMMIES
    findings = []
    for row in rows:
        if not row.matched:
            continue
        for end, island in (("left", row.islands[0]), ("right", row.islands[-1])):
            if not island.dummy and not _strip_beside(islands, row, end):
                findings.append(f"end dummy missing at the {end} end of the {_place(row.box, dbu, 'row')}")

    # COMMON-CENTROID ARRAYS
    arrays = _arrays([row for row in rows if row.matched], between)
    for array in arrays:
        for side, row in (("above", array[0]), ("below", array[-1])):
            nearest = _next_row(rows, row, side)
            if nearest is None or nearest.matched or nearest.box.left > row.box.left or nearest.box.right < row.box.right:
                findings.append(f"dummy row missing {side} the {'top' if side == 'above' else 'bottom'} row of the "
                                f"common-centroid array, {_place(row.box, dbu, 'row')}")

    # RINGS
    ties = activ.not_overlapping(poly)
    psub_holes = _holes((ties & implant) - nwell)
    well_holes = {}
    for island in islands:
        if island.polarity == "mim":
            continue
        if island.polarity == "n":
            holes, kind = psub_holes, "pSD tie ring outside NWell"
        else:
            key = str(island.well)
            if key not in well_holes:
                well_holes[key] = _holes((ties - implant) & kdb.Region(island.well))
            holes, kind = well_holes[key], "N+ tie ring in its NWell"
        piece = kdb.Region(island.activ)
        if not any((piece - hole).is_empty() for hole in holes):
            findings.append(f"guard ring missing: the {'NMOS' if island.polarity == 'n' else 'PMOS'} "
                            f"{_place(island.box, dbu, 'island')} lies in no closed {kind}")
    return Structure(cell_name, islands, rows, arrays, findings)


def _read(path, cell_name):
    """A flat copy of the cell, so that every net lies in the one circuit."""
    layout, cell = gds.open_cell(path, cell_name, StructureError)
    cell.flatten(True)
    return layout, cell


def _connectivity(layout, cell):
    """The nets of the flat cell. Returns probe(layer, polygon), the net id of the polygon's conductor or None."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in CONDUCTORS[1:] + ("Activ",):
        index = layout.find_layer(*kit.layer(name))
        layers[name] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)
    layers["Diffusion"] = layers["Activ"] - layers["GatPoly"]
    l2n.register(layers["Diffusion"], "Diffusion")
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in JOINS:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    def probe(name, polygon):
        net = l2n.probe_net(layers[name], _point_in(polygon))
        return None if net is None else net.cluster_id

    return probe


def _point_in(polygon):
    """A point inside the polygon: the mean of the corners of its first convex piece."""
    corners = list(polygon.decompose_convex()[0].each_point())
    return kdb.Point(sum(point.x for point in corners) // len(corners), sum(point.y for point in corners) // len(corners))


def _activ_between(region, box):
    """Whether any of the region, Activ or MIM, reaches inside the box, whose edges touch the two neighbours."""
    if box.width() <= 2 or box.height() <= 2:
        return False
    return not region.interacting(kdb.Region(box.enlarged(-1, -1))).is_empty()


def _strip_beside(islands, row, end):
    """Whether a MIM row ends on a dummy strip: the nearest MIM past the end within the row's height is a dummy that
    spans that height."""
    box = row.box
    if row.islands[0].polarity != "mim":
        return False
    band = [island for island in islands if island.polarity == "mim" and island.box.bottom < box.top and island.box.top > box.bottom]
    if end == "left":
        nearest = max((island for island in band if island.box.right <= box.left), key=lambda island: island.box.right, default=None)
    else:
        nearest = min((island for island in band if island.box.left >= box.right), key=lambda island: island.box.left, default=None)
    return nearest is not None and nearest.dummy and nearest.box.bottom <= box.bottom and nearest.box.top >= box.top


def _arrays(matched, between):
    """Groups of two or more matched rows, joined as the rule in inspect() says, each top row first."""
    group = list(range(len(matched)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for i, lower in enumerate(matched):
        for j, upper in enumerate(matched):
            if upper.box.bottom < lower.box.top or i == j:
                continue
            left, right = max(lower.box.left, upper.box.left), min(lower.box.right, upper.box.right)
            same = lower.islands[0].polarity == upper.islands[0].polarity
            if same and left < right and lower.gate_nets & upper.gate_nets \
                    and not _activ_between(between[lower.islands[0].polarity], kdb.Box(left, lower.box.top, right, upper.box.bottom)):
                group[root(i)] = root(j)
    found = {}
    for index, row in enumerate(matched):
        found.setdefault(root(index), []).append(row)
    return [sorted(rows, key=lambda row: -row.box.top) for rows in found.values() if len(rows) > 1]


def _next_row(rows, row, side):
    """The nearest row above or below of the same kind, MOS or MIM, that overlaps the row along x."""
    mim = row.islands[0].polarity == "mim"
    rows = [other for other in rows if (other.islands[0].polarity == "mim") == mim]
    if side == "above":
        found = [other for other in rows if other.box.bottom >= row.box.top]
        distance = lambda other: other.box.bottom - row.box.top  # noqa: E731
    else:
        found = [other for other in rows if other.box.top <= row.box.bottom]
        distance = lambda other: row.box.bottom - other.box.top  # noqa: E731
    found = [other for other in found if max(other.box.left, row.box.left) < min(other.box.right, row.box.right)]
    return min(found, key=distance, default=None)


def _holes(region):
    """The holes of the region's merged polygons, each as a region."""
    found = []
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            found.append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index)))))
    return found


def _place(box, dbu, what):
    return (f"{what} at x {box.left * dbu:.3f} to {box.right * dbu:.3f} um, "
            f"y {box.bottom * dbu:.3f} to {box.top * dbu:.3f} um")


def _count(things, one, many=None):
    number = things if isinstance(things, int) else len(things)
    return f"{number} {one if number == 1 else many or one + 's'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the end dummies, dummy rows and guard rings of every MOS, and the dummies of every MIM array, in a cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        found = inspect(args.gds, args.cell)
    except (StructureError, kit.KitError) as error:
        print(f"{args.cell}: error: {error}")
        print(f"{args.cell}: structure check could not run")
        return 2
    if not found.islands:
        print(f"{args.cell}: holds no MOS or MIM, nothing to check")
        return 0
    for line in found.findings:
        print(f"{args.cell}: {line}")
    if found.findings:
        print(f"{args.cell}: structure check failed, {_count(found.findings, 'finding')}")
        return 1
    parts = []
    for kinds, one in ((("n", "p"), "MOS island"), (("mim",), "MIM unit")):
        chosen = [island for island in found.islands if island.polarity in kinds]
        if chosen:
            dummies = sum(island.dummy for island in chosen)
            parts.append(f"{_count(chosen, one)} ({_count(dummies, 'dummy', 'dummies')})")
    rings = ", each MOS island in a closed ring of its substrate type" if "MOS" in parts[0] else ""
    print(f"{args.cell}: structure clean: {' and '.join(parts)} in {_count(found.rows, 'row')}, "
          f"{_count(found.arrays, 'common-centroid array')}{rings}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
