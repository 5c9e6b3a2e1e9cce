#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from yanora import kit  # noqa: E402

# ISLAND GEOMETRY, nm
DIFFUSION = 1000        # width of a source or drain
LENGTH = 500            # gate length
WIDTH = 1000            # Activ height
ISLAND = 3 * DIFFUSION + 2 * LENGTH
GAP = 400               # Activ space between islands of a row
CUT = 160
PAD = 300               # Metal1 pad around a cut
TRACK = 300             # Metal2 track width
PITCH = 700             # Metal2 track pitch
STRAP = 400             # Metal3 strap width
RING = 500              # tie ring band
MARGIN = 1000           # ring clear of everything inside

NETS = {"A": ("ga", "sa", "da"), "B": ("gb", "sb", "db"), "D": ("VSS", "VSS", "VSS")}


class Case:
    """One cell of plain rectangles, not kit PCells. An island is two fingers (source, drain, source), its gate and
    diffusions wired to Metal2 tracks, one track a net, and the tracks of one net joined by a Metal3 strap on the right.
    """

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.tracks = []    # (net, bottom) of the Metal2 tracks of the last wire()
        self.taps = []      # (net, x, y, up or down) of every Metal1 riser, which ends on its track
        self.rows = []
        self.wired = 0      # rows that wire() has done

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*kit.layer(name))).insert(kdb.Box(x1, y1, x2, y2))

    def contact(self, x, y):
        self.box("Cont", x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        self.box("Metal1", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)

    def island(self, x, y, nets, polarity="n", trim_left=0, trim_right=0):
        """Two fingers from x, Activ from y; nets gives the gate, source and drain nets."""
        gate, source, drain = nets
        self.box("Activ", x + trim_left, y, x + ISLAND - trim_right, y + WIDTH)
        fingers = [x + DIFFUSION, x + 2 * DIFFUSION + LENGTH]
        for left in fingers:
            self.box("GatPoly", left, y - 200, left + LENGTH, y + WIDTH + 600)
        self.box("GatPoly", fingers[0], y + WIDTH + 300, fingers[1] + LENGTH, y + WIDTH + 600)
        self.contact(x + ISLAND // 2, y + WIDTH + 450)
        self.taps.append((gate, x + ISLAND // 2, y + WIDTH + 450, "up"))
        for centre, net in ((x + DIFFUSION // 2, source), (x + ISLAND // 2, drain), (x + ISLAND - DIFFUSION // 2, source)):
            self.contact(centre, y + WIDTH // 2)
            self.taps.append((net, centre, y + WIDTH // 2, "down"))
        if polarity == "p":
            self.box("pSD", x - 100, y - 100, x + ISLAND + 100, y + WIDTH + 100)

    def row(self, letters, x=0, y=0, nets=None, polarity="n", trims=None):
        """Islands from x along a row at y; nets maps a letter to its (gate, source, drain)."""
        nets = dict(NETS, **(nets or {}))
        trims = trims or {}
        taps = len(self.taps)
        for index, letter in enumerate(letters):
            self.island(x + index * (ISLAND + GAP), y, nets[letter], polarity, *trims.get(index, (0, 0)))
        right = x + len(letters) * (ISLAND + GAP) - GAP
        self.rows.append((x, y, right, self.taps[taps:]))
        return right

    def wire(self):
        """Tracks above each new row for its gate nets and below it for its diffusion nets, then the Metal3 straps."""
        rows, self.wired = self.rows[self.wired:], len(self.rows)
        self.tracks = []
        right = max(row[2] for row in rows) + 1000
        for left, y, _, taps in rows:
            for direction, edge, step in (("up", y + WIDTH + 1000, PITCH), ("down", y - 600 - TRACK, -PITCH)):
                nets = list(dict.fromkeys(net for net, _, _, way in taps if way == direction))
                for index, net in enumerate(nets):
                    bottom = edge + index * step
                    self.tracks.append((net, bottom))
                    for _, x, height, _ in (tap for tap in taps if tap[0] == net and tap[3] == direction):
                        low, high = sorted((height, bottom + TRACK // 2))
                        self.box("Metal1", x - 80, low, x + 80, high)
                        self.box("Via1", x - 95, bottom + 55, x + 95, bottom + 245)
                        self.box("Metal1", x - 150, bottom, x + 150, bottom + TRACK)
        order = list(dict.fromkeys(net for net, _ in self.tracks))
        end = right + len(order) * (STRAP + 400) + 500
        for net, bottom in self.tracks:
            self.box("Metal2", min(row[0] for row in rows) - 200, bottom, end, bottom + TRACK)
        for index, net in enumerate(order):
            levels = [bottom for name, bottom in self.tracks if name == net]
            if len(levels) < 2:
                continue
            x = right + index * (STRAP + 400)
            self.box("Metal3", x, min(levels), x + STRAP, max(levels) + TRACK)
            for bottom in levels:
                self.box("Via2", x + 105, bottom + 55, x + STRAP - 105, bottom + 245)

    def ring(self, kind="psub", box=None, well="all", gaps=(), implant_gaps=()):
        """A tie ring around box (default everything drawn so far), with slits of (side, width) in its Activ or implant.

        well is all (NWell over the ring and its hole), band (over the ring only) or none.
        """
        inner = (box or self.cell.bbox()).enlarged(MARGIN, MARGIN)
        outer = inner.enlarged(RING, RING)
        activ = kdb.Region(outer) - kdb.Region(inner)
        implant = kdb.Region(outer.enlarged(100, 100)) - kdb.Region(inner.enlarged(-100, -100))
        activ -= slits(inner, outer, gaps)
        implant -= slits(inner.enlarged(-100, -100), outer.enlarged(100, 100), implant_gaps)
        self.cell.shapes(self.layout.layer(*kit.layer("Activ"))).insert(activ)
        self.cell.shapes(self.layout.layer(*kit.layer("pSD" if kind == "psub" else "nSD"))).insert(implant)
        if kind == "nwell" and well == "all":
            self.box("NWell", outer.left - 300, outer.bottom - 300, outer.right + 300, outer.top + 300)
        elif kind == "nwell" and well == "band":
            self.cell.shapes(self.layout.layer(*kit.layer("NWell"))).insert(
                kdb.Region(outer.enlarged(300, 300)) - kdb.Region(inner.enlarged(-300, -300)))
        return outer

    def write(self, folder):
        self.layout.write(str(Path(folder) / f"{self.name}.gds"))


def slits(inner, outer, gaps):
    """Cuts of the given widths through one side of a ring, at the middle of that side."""
    found = kdb.Region()
    centre = outer.center()
    for side, width in gaps:
        if side == "bottom":
            found += kdb.Region(kdb.Box(centre.x, outer.bottom - 10, centre.x + width, inner.bottom + 10))
        elif side == "left":
            found += kdb.Region(kdb.Box(outer.left - 10, centre.y, inner.left + 10, centre.y + width))
    return found


# CASES
def matched_row(name, letters, **ring):
    case = Case(name)
    case.row(letters)
    case.wire()
    case.ring(**ring)
    return case


def dummy_gate_off_rail(name):
    """DABD whose left dummy has its gate on a net of its own."""
    case = Case(name)
    case.row("XABD", nets={"X": ("stray", "VSS", "VSS")})
    case.wire()
    case.ring()
    return case


def rows_split_by_ring(name):
    """DAD and DBD at one height, each in its own ring, so two rows."""
    case = Case(name)
    case.row("DAD")
    case.wire()
    first = case.ring()
    case.row("DBD", x=first.right + 3000)
    case.wire()
    shapes = kdb.Box(first.right + 100, first.bottom - 10000, first.right + 100000, first.top + 10000)
    case.ring(box=case.cell.bbox() & shapes)
    return case


def pmos(name, ring, well="all", own_well=False, gaps=()):
    """DABD PMOS in its own NWell (own_well) or in the NWell of its ring."""
    case = Case(name)
    case.row("DABD", polarity="p")
    case.wire()
    if own_well:
        row = kdb.Box(0, 0, 4 * ISLAND + 3 * GAP, WIDTH)
        case.box("NWell", row.left - 500, row.bottom - 500, row.right + 500, row.top + 500)
    case.ring(ring, well=well, gaps=gaps)
    return case


def stacked(name, layers, gates=None, trims=None, between=False):
    """Rows stacked from the top down; D stands for a dummy. gates maps a row index to one gate net for its A and B,
    which else sit on ga and gb. trims maps a row index to {island index: (left, right)} cuts of its Activ. between
    draws a strip of tie Activ between the first two rows.
    """
    case = Case(name)
    step = 10000
    for index, letters in enumerate(layers):
        nets = {}
        if index in (gates or {}):
            nets = {"A": (gates[index], "sa", "da"), "B": (gates[index], "sb", "db")}
        case.row(letters, y=-index * step, nets=nets, trims=(trims or {}).get(index))
    case.wire()
    if between:
        right = case.rows[0][2]
        case.box("Activ", -500, -step // 2 - 150, right + 500, -step // 2 + 150)
        case.box("pSD", -600, -step // 2 - 250, right + 600, -step // 2 + 250)
    case.ring()
    return case


def no_mos(name):
    case = Case(name)
    case.box("Metal1", 0, 0, 2000, 2000)
    case.ring(box=kdb.Box(0, 0, 2000, 2000))
    return case


CC = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
CASES = {
    "row_clean": lambda name: matched_row(name, "DABD"),
    "row_left_missing_ab": lambda name: matched_row(name, "ABD"),
    "row_left_missing_ba": lambda name: matched_row(name, "BAD"),
    "row_right_missing_ab": lambda name: matched_row(name, "DAB"),
    "row_right_missing_ba": lambda name: matched_row(name, "DBA"),
    "row_both_missing": lambda name: matched_row(name, "AB"),
    "row_dummy_gate_off_rail": dummy_gate_off_rail,
    "rows_split_by_ring": rows_split_by_ring,
    "ring_closed": lambda name: matched_row(name, "DABD"),
    "ring_gap_bottom": lambda name: matched_row(name, "DABD", gaps=[("bottom", 5)]),
    "ring_gap_left": lambda name: matched_row(name, "DABD", gaps=[("left", 5)]),
    "ring_implant_gap": lambda name: matched_row(name, "DABD", implant_gaps=[("bottom", 5)]),
    "nmos_in_nwell_ring": lambda name: matched_row(name, "DABD", kind="nwell", well="band"),
    "pmos_in_nwell_ring": lambda name: pmos(name, "nwell"),
    "pmos_in_psub_ring": lambda name: pmos(name, "psub", own_well=True),
    "pmos_ring_in_other_well": lambda name: pmos(name, "nwell", well="band", own_well=True),
    "pmos_nwell_ring_gap": lambda name: pmos(name, "nwell", gaps=[("bottom", 5)]),
    "cc_clean": lambda name: stacked(name, CC),
    "cc_top_deleted": lambda name: stacked(name, CC[1:]),
    "cc_bottom_deleted": lambda name: stacked(name, CC[:-1]),
    "cc_top_short_right": lambda name: stacked(name, CC, trims={0: {5: (0, 5)}}),
    "cc_bottom_short_left": lambda name: stacked(name, CC, trims={3: {0: (5, 0)}}),
    "cc_top_wider": lambda name: stacked(name, ["DDDDDDD"] + CC[1:]),
    "cc_matched_row_above": lambda name: stacked(name, ["DABBAD"] + CC[1:], gates={0: "gc"}),
    "cascoded_like": lambda name: stacked(name, ["DABD", "DABD"], gates={0: "vcas", 1: "iin"}),
    "cascoded_like_shared_gates": lambda name: stacked(name, ["DABD", "DABD"], gates={0: "iin", 1: "iin"}),
    "shared_gates_apart": lambda name: stacked(name, ["DABD", "DABD"], between=True),
    "no_mos": no_mos,
}


def main(folder):
    """Every case NAME as FOLDER/NAME.gds with its top cell NAME."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        make(name).write(folder)

    # A cell with no shapes, an empty file and a garbled one
    empty = kdb.Layout()
    empty.create_cell("empty_cell")
    empty.write(str(folder / "empty_cell.gds"))
    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout at all")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
