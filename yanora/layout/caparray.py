from .. import kit
from . import draw


def cap_array(layout, record):
    """cmim units on one Metal5 plate, c, in columns of one side each, inside a ring of dummies: full units, or cmim strips
    as the record chooses. Each column's top plates are joined on TopMetal1. A's columns run up to the a bus above the
    matched rows and B's down to the b bus below them, so that a turn by 180 degrees with A and B exchanged gives the
    same layout back. The dummies' top plates reach c through TopVia1 on the outer side of the ring.
    """
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    if record.dummy == "strip":
        strip_ring(canvas, record)
    else:
        unit_ring(canvas, record)
    return cell


class Spacing:
    """The spaces of one array, from the TopMetal1 plate that the cmim PCell draws over a unit at the origin. A bus keeps
    TM1.b from the plates of the units and, where given, from the plates of strips that overhang their MIM by
    strip_overhang."""

    def __init__(self, record, strip_overhang=None):
        side = record.unit
        self.params = {"w": f"{side:g}u", "l": f"{side:g}u"}
        self.plate = plate = drawn_plate(record.device, self.params)
        overhang = max(-plate.left, -plate.bottom, plate.right - side, plate.top - side)
        self.overhang = overhang
        self.column_pitch = draw.snap_up(side + max(kit.rule("Mim_b"), kit.rule("TM1_b") + 2 * overhang, kit.rule("Mim_e") + overhang))
        self.row_pitch = draw.snap_up(side + kit.rule("Mim_b"))
        beside = overhang if strip_overhang is None else max(overhang, strip_overhang)
        self.gap = draw.snap_up(max(kit.rule("TM1_b") + beside, kit.rule("Mim_e")))    # MIM to a bus
        self.bus = kit.rule("TM1_a")

        # The TopVia1 of c keep 1.17 um from every MIM, the MIM contact to TopVia1 space of Magic's rules
        # (MIM.c + MIM.d + M5.b), as the KLayout deck states no such space.
        self.clear = draw.snap_up(kit.rule("Mim_c") + kit.rule("Mim_d") + kit.rule("Mn_b"))
        self.band = draw.snap_up(self.clear + kit.rule("TV1_a") + kit.rule("TV1_d"))


def unit_ring(canvas, record):
    """A dummy row above and below and a dummy column at both ends, all of full units."""
    space = Spacing(record)
    side, plate, gap, bus = record.unit, space.plate, space.gap, space.bus
    letters = columns(record)

    # UNITS
    lower = side + gap
    first_matched = lower + bus + gap
    heights = [0.0] + [first_matched + index * space.row_pitch for index in range(len(record.rows) - 2)]
    upper = heights[-1] + side + gap
    heights.append(upper + bus + gap)
    lefts = [index * space.column_pitch for index in range(len(letters))]
    for y in heights:
        for x in lefts:
            canvas.pcell(record.device, space.params, x, y)

    # outline, one band beyond the MIM on every side
    left, bottom = -space.band, -space.band
    right, top = lefts[-1] + side + space.band, heights[-1] + side + space.band
    canvas.box("Metal5", left, bottom, right, top)

    floor, ceiling = heights[1] + plate.bottom, heights[-2] + plate.top
    join_columns(canvas, letters, lefts, plate, floor, ceiling, {"A": (upper, upper + bus), "B": (lower, lower + bus)}, left, right)

    # DUMMIES
    # Each dummy row and each dummy column is one TopMetal1 box with its band of TopVia1 outside it.
    enclosure = kit.rule("TV1_d")
    clear = space.clear

    # bottom and top rows
    canvas.box("TopMetal1", left, bottom, right, heights[0] + plate.top)
    tie(canvas, left + enclosure, bottom + enclosure, right - enclosure, -clear)
    canvas.box("TopMetal1", left, heights[-1] + plate.bottom, right, top)
    tie(canvas, left + enclosure, heights[-1] + side + clear, right - enclosure, top - enclosure)

    # left and right columns
    canvas.box("TopMetal1", left, floor, lefts[0] + plate.right, ceiling)
    tie(canvas, left + enclosure, floor + enclosure, -clear, ceiling - enclosure)
    canvas.box("TopMetal1", lefts[-1] + plate.left, floor, right, ceiling)
    tie(canvas, lefts[-1] + side + clear, floor + enclosure, right - enclosure, ceiling - enclosure)

    # c on the plate beside the left column, clear of every MIM
    canvas.pin("Metal5", "c", left, floor, -kit.rule("Mim_c"), ceiling)


def strip_ring(canvas, record):
    """A cmim strip along each side of the matched units, its top plate tied to c. The strips above and below lie beyond
    the buses and span the ring from end to end; the strips at the ends span the matched rows."""
    width = record.strip
    strip_overhang = -drawn_plate(record.device, strip_params(width, width)).left
    space = Spacing(record, strip_overhang)
    side, plate, gap, bus = record.unit, space.plate, space.gap, space.bus
    letters = columns(record)[1:-1]
    rows = len(record.rows) - 2

    # The PCell's plates of a strip and an outer unit must keep TM1.b, which an overhang of 0.06 um on both can ask
    # beyond the record's space.
    apart = draw.snap_up(max(record.strip_space, kit.rule("Mim_b"), kit.rule("TM1_b") + space.overhang + strip_overhang))
    strip_gap = draw.snap_up(max(kit.rule("TM1_b") + strip_overhang, kit.rule("Mim_e")))    # strip to a bus

    # UNITS
    lower = width + strip_gap
    first_matched = lower + bus + gap
    heights = [first_matched + index * space.row_pitch for index in range(rows)]
    upper = heights[-1] + side + gap
    lefts = [width + apart + index * space.column_pitch for index in range(len(letters))]
    for y in heights:
        for x in lefts:
            canvas.pcell(record.device, space.params, x, y)

    # STRIPS
    span_right = lefts[-1] + side + apart + width
    span_top = upper + bus + strip_gap + width
    matched_height = heights[-1] + side - heights[0]
    check_strip(record, span_right)
    check_strip(record, matched_height)
    canvas.pcell(record.device, strip_params(span_right, width), 0.0, 0.0)
    canvas.pcell(record.device, strip_params(span_right, width), 0.0, span_top - width)
    canvas.pcell(record.device, strip_params(width, matched_height), 0.0, heights[0])
    canvas.pcell(record.device, strip_params(width, matched_height), span_right - width, heights[0])

    # outline, one band beyond the MIM on every side
    left, bottom = -space.band, -space.band
    right, top = span_right + space.band, span_top + space.band
    canvas.box("Metal5", left, bottom, right, top)

    floor, ceiling = heights[0] + plate.bottom, heights[-1] + plate.top
    join_columns(canvas, letters, lefts, plate, floor, ceiling, {"A": (upper, upper + bus), "B": (lower, lower + bus)}, left, right)

    # DUMMIES
    # Each strip's TopMetal1 runs out over its band of TopVia1 on the outer side of the ring.
    enclosure = kit.rule("TV1_d")
    clear = space.clear
    side_bottom, side_top = heights[0] - strip_overhang, heights[-1] + side + strip_overhang

    # bottom and top strips
    canvas.box("TopMetal1", left, bottom, right, width + strip_overhang)
    tie(canvas, left + enclosure, bottom + enclosure, right - enclosure, -clear)
    canvas.box("TopMetal1", left, span_top - width - strip_overhang, right, top)
    tie(canvas, left + enclosure, span_top + clear, right - enclosure, top - enclosure)

    # left and right strips
    canvas.box("TopMetal1", left, side_bottom, width + strip_overhang, side_top)
    tie(canvas, left + enclosure, side_bottom + enclosure, -clear, side_top - enclosure)
    canvas.box("TopMetal1", span_right - width - strip_overhang, side_bottom, right, side_top)
    tie(canvas, span_right + clear, side_bottom + enclosure, right - enclosure, side_top - enclosure)

    # c on the plate beside the left strip, clear of every MIM
    canvas.pin("Metal5", "c", left, side_bottom, -kit.rule("Mim_c"), side_top)


def join_columns(canvas, letters, lefts, plate, floor, ceiling, buses, left, right):
    """Each column of the matched rows as one TopMetal1 strip; A's rise to the a bus, B's drop to the b bus."""
    for letter, x in zip(letters, lefts):
        canvas.box("TopMetal1", x + plate.left, floor, x + plate.right, ceiling)
        if letter == "A":
            canvas.box("TopMetal1", x + plate.left, ceiling, x + plate.right, buses["A"][0])
        elif letter == "B":
            canvas.box("TopMetal1", x + plate.left, buses["B"][1], x + plate.right, floor)
    canvas.pin("TopMetal1", "a", left, buses["A"][0], right, buses["A"][1])
    canvas.pin("TopMetal1", "b", left, buses["B"][0], right, buses["B"][1])


def check_strip(record, length):
    """A strip of the record's width and of length um must stay within the cmim PCell's largest capacitance, which binds
    before MIM.g's area."""
    farads = record.strip * length * kit.rule("cmim_caspec") * 1e-18 + 2 * (record.strip + length) * kit.rule("cmim_cpspec") * 1e-12
    if farads > kit.rule("cmim_maxC") * 1e-6:
        raise ValueError(f"{record.name}: a dummy strip of {record.strip:g} by {length:g} um holds {farads * 1e15:.1f} fF, above the cmim maximum {kit.rule('cmim_maxC') * 1e9:g} fF")


def strip_params(width, height):
    """cmim parameters of a strip width by height um; the PCell takes w along x and l along y."""
    return {"w": f"{draw.snap(width):g}u", "l": f"{draw.snap(height):g}u"}


def drawn_plate(device, params):
    """The TopMetal1 plate that the kit's PCell draws for params, placed at the origin of a scratch layout."""
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, layout.create_cell("scratch"))
    return canvas.child_shapes(canvas.pcell(device, params, 0.0, 0.0), "TopMetal1")[0]


def columns(record):
    """The letter of each column, dummy columns included; every matched row must read the same."""
    matched = record.rows[1:-1]
    if any(row != matched[0] for row in matched):
        raise ValueError(f"{record.name}: the matched rows {matched} differ, and a column holds one side only")
    return matched[0]


def tie(canvas, x1, y1, x2, y2):
    """TopVia1 cuts from a dummy's TopMetal1 down to the Metal5 plate, as many as fit in the box."""
    canvas.cuts("TopVia1", x1, y1, x2, y2, kit.rule("TV1_a"), kit.rule("TV1_b"))
