from .. import kit
from . import draw, islands, rings

CHANNEL = ("gates", "na", "nb", "na above", "nb above")  # between the rows, bottom to top
ABOVE = ("vcas", "iin", "iout")                          # above the cascode row, bottom to top, all pins
MIRROR_DRAINS = {"A": "na", "B": "nb"}
CASCODE_SOURCES = {"A": "na above", "B": "nb above"}
CASCODE_DRAINS = {"A": "iin", "B": "iout"}


def mirror_cascoded(layout, record):
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    width = draw.via_pad()
    taps = {name: [] for name in CHANNEL + ABOVE}   # x centres of the Via1 pads on each track

    # MIRROR ROW
    # The narrower row is centred over the wider one, so that both rows keep one axis of symmetry.
    mirror_width = row_width(record.device, record.w, record.l, record.fingers, record.order)
    cascode_width = row_width(record.device, record.cascode_w, record.cascode_l, record.fingers, record.order)
    span = max(mirror_width, cascode_width)
    mirror = islands.row(canvas, record.device, record.w, record.l, record.fingers, record.order,
                         x=draw.snap((span - mirror_width) / 2))
    mirror_pads = [islands.gate_contacts(canvas, island) for island in mirror]
    origin = mirror[0].activ.bottom

    # CHANNEL
    bottom = max(pad.top for pads in mirror_pads for pad in pads) + kit.rule("M1_b")
    tracks = islands.stack(CHANNEL, 0.0, span, bottom)

    # CASCODE ROW
    # Its drain strips start a Metal1 space above the via pads of the top channel track.
    bottom = tracks["nb above"].top + kit.rule("M1_b")
    cascode = islands.row(canvas, record.device, record.cascode_w, record.cascode_l, record.fingers, record.order,
                          x=draw.snap((span - cascode_width) / 2), y=bottom - origin)
    cascode_pads = [islands.gate_contacts(canvas, island) for island in cascode]
    bottom = max(pad.top for pads in cascode_pads for pad in pads) + kit.rule("M1_b")
    tracks.update(islands.stack(ABOVE, 0.0, span, bottom))

    # TRACKS
    for name, track in tracks.items():
        if name in ABOVE:
            canvas.pin("Metal2", name, track.left, track.bottom, track.right, track.top)
        else:
            canvas.box("Metal2", track.left, track.bottom, track.right, track.top)

    # RING
    metal = islands.bounds(list(tracks.values()) + [pad for pads in mirror_pads + cascode_pads for pad in pads])
    box = islands.ring_box(mirror + cascode, metal)
    rings.nwell_ring(canvas, box.left, box.bottom, box.right, box.top)
    band = kit.rule("pSD_c") + draw.contact_band() / 2
    ring_left, ring_bottom, ring_right = box.left - band, box.bottom - band, box.right + band

    # MIRROR NETS
    for island, pads in zip(mirror, mirror_pads):
        for strip in island.sources:
            canvas.box("Metal1", strip.left, ring_bottom, strip.right, strip.top)
        if island.letter == "D":
            islands.tie_dummy(canvas, island, pads)
            continue
        for strip in island.drains:
            to_track(canvas, taps, tracks, MIRROR_DRAINS[island.letter], strip.center().x, strip.width(), strip.bottom)
        for pad in pads:
            to_track(canvas, taps, tracks, "gates", pad.center().x, width, pad.bottom)

    # CASCODE NETS
    # A dummy's band runs out sideways to the ring, as the tracks above cover its column.
    for island, pads in zip(cascode, cascode_pads):
        if island.letter == "D":
            tied = islands.tie_dummy(canvas, island, pads)
            if tied.center().x < span / 2:
                canvas.box("Metal1", ring_left, tied.bottom, tied.left, tied.top)
            else:
                canvas.box("Metal1", tied.right, tied.bottom, ring_right, tied.top)
            continue
        for strip in island.sources:
            to_track(canvas, taps, tracks, CASCODE_SOURCES[island.letter], strip.center().x, strip.width(), strip.top)
        for strip in island.drains:
            to_track(canvas, taps, tracks, CASCODE_DRAINS[island.letter], strip.center().x, strip.width(), strip.bottom)
        for pad in pads:
            to_track(canvas, taps, tracks, "vcas", pad.center().x, width, pad.bottom)

    # LINKS
    # na and nb each reach the channel twice, from the mirror below and from the cascode above.
    # Metal1 links join each pair at both ends, na outermost, and a Metal3 strap joins the gates to iin.
    pitch = width + kit.rule("M1_b")
    for outer, inward in ((width / 2, pitch), (span - width / 2, -pitch)):
        for x, net in ((outer, "na"), (outer + inward, "nb")):
            canvas.box("Metal1", x - width / 2, tracks[net].bottom, x + width / 2, tracks[net + " above"].top)
            taps[net].append(x)
            taps[net + " above"].append(x)
        islands.strap(canvas, outer, width, tracks["gates"], tracks["iin"])

    for name, centres in taps.items():
        tap(canvas, tracks[name], centres)
    return cell


def row_width(device, w, l, fingers, letters):
    """The Activ width of a row as islands.row draws it, measured in a scratch layout."""
    layout = draw.new_layout()
    placed = islands.row(draw.Canvas(layout, layout.create_cell("scratch")), device, w, l, fingers, letters)
    return placed[-1].activ.right - placed[0].activ.left


def to_track(canvas, taps, tracks, name, x, width, y):
    """A Metal1 run at x from y to the far edge of the named track, whose Via1 tap() draws later."""
    track = tracks[name]
    canvas.box("Metal1", x - width / 2, min(y, track.bottom), x + width / 2, max(y, track.top))
    taps[name].append(x)


def tap(canvas, track, centres):
    """Via1 from Metal1 up to a Metal2 track at each x centre.

    Pads that would stand closer than the Metal1 space are drawn as one, so that
    the cuts keep their space and no slit opens between two wires of the net.
    """
    half = draw.via_pad() / 2
    groups = []
    for x in sorted(centres):
        if groups and x - half < groups[-1][1] + kit.rule("M1_b"):
            groups[-1][1] = max(groups[-1][1], x + half)
        else:
            groups.append([x - half, x + half])
    for left, right in groups:
        canvas.via("Metal1", "Metal2", left, track.bottom, right, track.top)
