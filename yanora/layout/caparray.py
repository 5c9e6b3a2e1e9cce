from .. import kit
from . import draw


def cap_array(layout, record):
    """cmim units on one Metal5 plate, c, in columns of one side each, between a dummy row above and below and a dummy
    column at both ends. Each column's top plates are joined on TopMetal1. A's columns run up to the a bus above the
    matched rows and B's down to the b bus below them, so that a turn by 180 degrees with A and B exchanged gives the
    same layout back. The dummies' top plates reach c through TopVia1 on the outer side of the ring.
    """
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    params = {"w": f"{record.unit:g}u", "l": f"{record.unit:g}u"}
    side = record.unit
    letters = columns(record)

    # SPACING
    # The bottom left dummy goes first, and its TopMetal1 plate sets the spaces.
    first = canvas.pcell(record.device, params, 0.0, 0.0)
    plate = canvas.child_shapes(first, "TopMetal1")[0]
    overhang = max(-plate.left, -plate.bottom, plate.right - side, plate.top - side)
    column_pitch = draw.snap_up(side + max(kit.rule("Mim_b"), kit.rule("TM1_b") + 2 * overhang, kit.rule("Mim_e") + overhang))
    row_pitch = draw.snap_up(side + kit.rule("Mim_b"))
    gap = draw.snap_up(max(kit.rule("TM1_b") + overhang, kit.rule("Mim_e")))     # MIM to a bus
    bus = kit.rule("TM1_a")

    # The TopVia1 of c keep 1.17 um from every MIM, the MIM contact to TopVia1 space of Magic's rules
    # (MIM.c + MIM.d + M5.b), as the KLayout deck states no such space.
    clear = draw.snap_up(kit.rule("Mim_c") + kit.rule("Mim_d") + kit.rule("Mn_b"))
    band = draw.snap_up(clear + kit.rule("TV1_a") + kit.rule("TV1_d"))

    # UNITS
    lower = side + gap
    first_matched = lower + bus + gap
    heights = [0.0] + [first_matched + index * row_pitch for index in range(len(record.rows) - 2)]
    upper = heights[-1] + side + gap
    heights.append(upper + bus + gap)
    lefts = [index * column_pitch for index in range(len(letters))]
    for y in heights:
        for x in lefts:
            if (x, y) != (0.0, 0.0):
                canvas.pcell(record.device, params, x, y)

    # outline, one band beyond the MIM on every side
    left, bottom = -band, -band
    right, top = lefts[-1] + side + band, heights[-1] + side + band
    canvas.box("Metal5", left, bottom, right, top)

    # COLUMNS
    # Each column of the matched rows is one TopMetal1 strip; A's rise to the a bus, B's drop to the b bus.
    floor, ceiling = heights[1] + plate.bottom, heights[-2] + plate.top
    buses = {"A": (upper, upper + bus), "B": (lower, lower + bus)}
    for letter, x in zip(letters, lefts):
        canvas.box("TopMetal1", x + plate.left, floor, x + plate.right, ceiling)
        if letter == "A":
            canvas.box("TopMetal1", x + plate.left, ceiling, x + plate.right, buses["A"][0])
        elif letter == "B":
            canvas.box("TopMetal1", x + plate.left, buses["B"][1], x + plate.right, floor)
    canvas.pin("TopMetal1", "a", left, buses["A"][0], right, buses["A"][1])
    canvas.pin("TopMetal1", "b", left, buses["B"][0], right, buses["B"][1])

    # DUMMIES
    # Each dummy row and each dummy column is one TopMetal1 box with its band of TopVia1 outside it.
    enclosure = kit.rule("TV1_d")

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
    return cell


def columns(record):
    """The letter of each column, dummy columns included; every matched row must read the same."""
    matched = record.rows[1:-1]
    if any(row != matched[0] for row in matched):
        raise ValueError(f"{record.name}: the matched rows {matched} differ, and a column holds one side only")
    return matched[0]


def tie(canvas, x1, y1, x2, y2):
    """TopVia1 cuts from a dummy's TopMetal1 down to the Metal5 plate, as many as fit in the box."""
    canvas.cuts("TopVia1", x1, y1, x2, y2, kit.rule("TV1_a"), kit.rule("TV1_b"))
