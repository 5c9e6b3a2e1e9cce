from .. import kit
from . import draw, islands, rings

DRAINS = {"A": "iin", "B": "iout"}
RINGS = {"n": rings.psub_ladder, "p": rings.nwell_ladder}   # the PMOS ring also ties the bulk to VDD
IMPLANTS = {"n": "pSD", "p": "nSD"}                          # of the ring


def mirror_simple(layout, record):
    """The record's rows bottom to top, each with its iin and iout tracks above it, in one tie ring with a rung between
    each two rows. Metal3 straps join the rows' tracks at the ends, and the bottom row's tracks carry the pins."""
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    width = draw.via_pad()
    enclosure = draw.IMPLANT_ENCLOSURE[IMPLANTS[record.polarity]]()

    # ROWS
    # Each row starts one rung above the box of the row below it, the rung being a side of the ring.
    rung = draw.contact_band() + 2 * enclosure
    rows = []
    y = 0.0
    for letters in record.rows:
        row = islands.row(canvas, record.device, record.w, record.l, record.fingers, letters, y=y,
                          dummy_fingers=record.dummy_fingers)
        pads = [islands.gate_contacts(canvas, island) for island in row]

        # iin runs below iout, as it takes every gate and the input drains.
        bottom = max(pad.top for gates in pads for pad in gates) + kit.rule("M1_b")
        tracks = islands.stack(("iin", "iout"), row[0].activ.left, row[-1].activ.right, bottom)
        box = islands.ring_box(row, tracks["iin"] + tracks["iout"])
        rows.append((row, pads, tracks, box))
        y = draw.snap(y + box.height() + rung)

    # TRACKS
    for index, (_, _, tracks, _) in enumerate(rows):
        for net, track in tracks.items():
            if index == 0:
                canvas.pin("Metal2", net, track.left, track.bottom, track.right, track.top)
            else:
                canvas.box("Metal2", track.left, track.bottom, track.right, track.top)

    # STRAPS
    # iin at the left end and iout at the right, over the end dummies, which have no taps on the tracks.
    first, last = rows[0][2], rows[-1][2]
    for net, x in (("iin", first["iin"].left + width / 2), ("iout", first["iout"].right - width / 2)):
        if len(rows) > 1:
            islands.strap(canvas, x, width, first[net], last[net])
        for _, _, tracks, _ in rows[1:-1]:
            canvas.via("Metal2", "Metal3", x - width / 2, tracks[net].bottom, x + width / 2, tracks[net].top)

    # RING
    RINGS[record.polarity](canvas, [box for _, _, _, box in rows])

    # NETS
    # Sources run down to the middle of the ring's side or rung below their row.
    for row, pads, tracks, box in rows:
        tie = box.bottom - enclosure - draw.contact_band() / 2
        for island, gates in zip(row, pads):
            for strip in island.sources:
                canvas.box("Metal1", strip.left, tie, strip.right, strip.top)
            if island.letter == "D":
                islands.tie_dummy(canvas, island, gates)
                continue
            for strip in island.drains:
                track = tracks[DRAINS[island.letter]]
                islands.through(canvas, strip.center().x, strip.width(), strip.bottom, track.top, track)
            for pad in gates:
                islands.through(canvas, pad.center().x, width, pad.bottom, tracks["iin"].top, tracks["iin"])
    return cell
