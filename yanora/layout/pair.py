import pya

from .. import kit
from . import draw, islands, rings

ABOVE = ("da", "ga", "gb", "db")    # gate and drain tracks, from the row up
BELOW = ("sa", "sb")                # source tracks, from the row down
GATES = {"A": "ga", "B": "gb"}
DRAINS = {"A": "da", "B": "db"}
SOURCES = {"A": "sa", "B": "sb"}
SWAP = {"da": "db", "db": "da", "ga": "gb", "gb": "ga", "sa": "sb", "sb": "sa"}


def pair_interdigitated(layout, record):
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    row, tracks, bands = matched_row(canvas, record, record.order, 0.0, (ABOVE, BELOW))

    # RING
    box = islands.ring_box(row, islands.bounds(list(tracks.values()) + bands))
    rings.psub_ring(canvas, box.left, box.bottom, box.right, box.top)
    tie_to_ring(canvas, row, bands, box)
    return cell


def pair_common_centroid(layout, record):
    """The upper half, a matched row with its tracks and the dummy row above them, drawn in place, and the lower half
    drawn alike and turned by 180 degrees. Where the matched row reads the same both ways (ABBA), turning the cell and
    exchanging A and B gives the same layout back.
    """
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    top, upper, lower, bottom = record.rows

    # HALVES
    # The lower half's own cell has its letters reversed and its tracks stacked B first, as the turn undoes the one
    # and the exchange of A and B the other.
    upper_rows, upper_tracks = half(canvas, record, upper, top, (ABOVE, BELOW))
    child = layout.create_cell(f"{record.name}_lower")
    stacks = tuple(tuple(SWAP[net] for net in stack) for stack in (ABOVE, BELOW))
    lower_rows, lower_tracks = half(draw.Canvas(layout, child), record, lower[::-1], bottom[::-1], stacks, labelled=False)

    # the halves' outer source tracks one Metal2 space apart
    matched = upper_rows[0][0]
    span = matched[0].activ.left + matched[-1].activ.right
    floor = upper_tracks[BELOW[-1]].bottom
    turn = pya.DTrans(2, False, pya.DVector(span, 2 * floor - kit.rule("Mn_b")))
    cell.insert(pya.DCellInstArray(child.cell_index(), turn))
    lower_rows = [([turned(island, turn) for island in row[::-1]], [band.transformed(turn) for band in bands[::-1]])
                  for row, bands in lower_rows]
    lower_tracks = {net: track.transformed(turn) for net, track in lower_tracks.items()}
    rows = upper_rows + lower_rows

    # STRAPS
    # A left of the centre and B mirrored on the right, each strap one net's lower track to its upper one.
    width = draw.via_pad()
    pitch = width + kit.rule("Mn_b")
    centre = span / 2
    for index, (net_a, net_b) in enumerate([("sa", "sb"), ("ga", "gb"), ("da", "db")]):
        offset = pitch / 2 + index * pitch
        islands.strap(canvas, draw.snap(centre - offset), width, lower_tracks[net_a], upper_tracks[net_a])
        islands.strap(canvas, draw.snap(centre + offset), width, lower_tracks[net_b], upper_tracks[net_b])

    # RING
    everything = [island for row, _ in rows for island in row]
    metal = list(lower_tracks.values()) + list(upper_tracks.values()) + [band for _, bands in rows for band in bands]
    box = islands.ring_box(everything, islands.bounds(metal))
    rings.psub_ring(canvas, box.left, box.bottom, box.right, box.top)
    for row, bands in rows:
        tie_to_ring(canvas, row, bands, box)
    return cell


def half(canvas, record, letters, dummies, stacks, labelled=True):
    """A matched row at y = 0 with its tracks, and a dummy row above them. Returns the rows, each with its dummies'
    bands, and the tracks by net.
    """
    matched, tracks, bands = matched_row(canvas, record, letters, 0.0, stacks, labelled)
    y = draw.snap_up(max(track.top for track in tracks.values()) + kit.rule("M1_b"))
    dummy, dummy_bands = dummy_row(canvas, record, dummies, y)
    return [(matched, bands), (dummy, dummy_bands)], tracks


def matched_row(canvas, record, letters, y, stacks, labelled=True):
    """A row of A, B and end dummy islands, the gate and drain tracks above it and the source tracks below.

    stacks gives the nets of both stacks, each from the row outwards. The tracks carry the pins unless labelled is
    false. Returns the islands, the Metal2 tracks by net and the dummies' bands.
    """
    row, pads = island_row(canvas, record, letters, y)
    bands = []
    left, right = row[0].activ.left, row[-1].activ.right
    above, below = stacks
    tracks = islands.stack(above, left, right, max(pad.top for gates in pads for pad in gates) + kit.rule("M1_b"))
    tracks.update(islands.stack(below, left, right, row[0].activ.bottom - kit.rule("M1_b"), upward=False))
    for net, track in tracks.items():
        if labelled:
            canvas.pin("Metal2", net, track.left, track.bottom, track.right, track.top)
        else:
            canvas.box("Metal2", track.left, track.bottom, track.right, track.top)

    # NETS
    # Every riser runs to the top track and every drop to the bottom one, so that A and B cross the same tracks.
    ceiling, floor = tracks[above[-1]].top, tracks[below[-1]].bottom
    for island, gates in zip(row, pads):
        if island.letter == "D":
            bands.append(islands.tie_dummy(canvas, island, gates))
            continue
        for strip in island.sources:
            islands.through(canvas, strip.center().x, strip.width(), floor, strip.top, tracks[SOURCES[island.letter]])
        for strip in island.drains:
            islands.through(canvas, strip.center().x, strip.width(), strip.bottom, ceiling, tracks[DRAINS[island.letter]])
        for pad in gates:
            islands.through(canvas, pad.center().x, kit.rule("M1_a"), pad.bottom, ceiling, tracks[GATES[island.letter]])
    return row, tracks, bands


def dummy_row(canvas, record, letters, y):
    """A row of dummies, each tied. Returns the islands and their bands."""
    row, pads = island_row(canvas, record, letters, y)
    return row, [islands.tie_dummy(canvas, island, gates) for island, gates in zip(row, pads)]


def island_row(canvas, record, letters, y):
    """A row of islands with their gate contacts. Returns the islands and their gate pads."""
    if "D" in letters.strip("D"):
        raise ValueError(f"{record.name}: the row {letters} has a dummy away from its ends, which nothing ties to the ring")
    row = islands.row(canvas, record.device, record.w, record.l, record.fingers, letters, y=y)
    return row, [islands.gate_contacts(canvas, island) for island in row]


def tie_to_ring(canvas, row, bands, box):
    """Metal1 bars from the ring's sides along the bands of the dummies at each end of a row, left to right."""
    middle = kit.rule("pSD_c") + draw.contact_band() / 2
    left, right = box.left - middle, box.right + middle
    bottom, top = bands[0].bottom, bands[0].top
    leading, trailing = _dummies(row), _dummies(row[::-1])
    if leading == len(row):
        canvas.box("Metal1", left, bottom, right, top)
        return
    if leading:
        canvas.box("Metal1", left, bottom, bands[leading - 1].right, top)
    if trailing:
        canvas.box("Metal1", bands[-trailing].left, bottom, right, top)


def _dummies(row):
    """Dummy islands at the start of a row."""
    count = 0
    for island in row:
        if island.letter != "D":
            break
        count += 1
    return count


def turned(island, trans):
    """An island as it lies in the cell above after trans."""
    return islands.Island(island.letter, island.activ.transformed(trans), island.oxide.transformed(trans),
                          island.implant.transformed(trans), [strip.transformed(trans) for strip in island.strips[::-1]],
                          [finger.transformed(trans) for finger in island.fingers[::-1]])
