from .. import kit
from . import draw, islands, rings

DRAINS = {"A": "iin", "B": "iout"}
RINGS = {"n": rings.psub_ring, "p": rings.nwell_ring}   # the PMOS ring also ties the bulk to VDD


def mirror_simple(layout, record):
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    row = islands.row(canvas, record.device, record.w, record.l, record.fingers, record.order)
    pads = [islands.gate_contacts(canvas, island) for island in row]

    # TRACKS
    # iin runs below iout, as it takes every gate and the input drains.
    width = draw.via_pad()
    bottom = max(pad.top for pad in pads[0]) + kit.rule("M1_b")
    tracks = islands.stack(("iin", "iout"), row[0].activ.left, row[-1].activ.right, bottom)
    for net, track in tracks.items():
        canvas.pin("Metal2", net, track.left, track.bottom, track.right, track.top)

    # RING
    box = islands.ring_box(row, tracks["iin"] + tracks["iout"])
    RINGS[record.polarity](canvas, box.left, box.bottom, box.right, box.top)
    ring_middle = box.bottom - kit.rule("pSD_c") - draw.contact_band() / 2

    # NETS
    for island, gates in zip(row, pads):
        for strip in island.sources:
            canvas.box("Metal1", strip.left, ring_middle, strip.right, strip.top)
        if island.letter == "D":
            islands.tie_dummy(canvas, island, gates)
            continue
        for strip in island.drains:
            track = tracks[DRAINS[island.letter]]
            islands.through(canvas, strip.center().x, strip.width(), strip.bottom, track.top, track)
        for pad in gates:
            islands.through(canvas, pad.center().x, width, pad.bottom, tracks["iin"].top, tracks["iin"])
    return cell
