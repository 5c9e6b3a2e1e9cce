import dataclasses

import pya

from .. import kit
from . import draw, rings

DRAINS = {"A": "iin", "B": "iout"}


@dataclasses.dataclass
class Island:
    letter: str
    activ: pya.DBox
    oxide: pya.DBox
    strips: list            # Metal1 over the diffusions, left to right: source, drain, source, ...
    fingers: list           # gate poly, left to right

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def mirror_simple(layout, record):
    if record.polarity != "n":
        raise NotImplementedError(f"{record.name}: only the NMOS mirror is drawn, in a pSD tie ring")
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    islands = _row(canvas, record)
    pads = [_gate_contacts(canvas, island) for island in islands]

    # TRACKS
    # iin runs below iout, as it takes every gate and the input drains.
    width = draw.via_pad()
    left, right = islands[0].activ.left, islands[-1].activ.right
    bottom = max(pad.top for pad in pads[0]) + kit.rule("M1_b")
    tracks = {"iin": pya.DBox(left, bottom, right, bottom + width)}
    bottom = tracks["iin"].top + kit.rule("Mn_b")
    tracks["iout"] = pya.DBox(left, bottom, right, bottom + width)
    for net, track in tracks.items():
        canvas.pin("Metal2", net, track.left, track.bottom, track.right, track.top)

    # RING
    box = _ring_box(islands, tracks["iout"].top)
    rings.psub_ring(canvas, box.left, box.bottom, box.right, box.top)
    ring_middle = box.bottom - kit.rule("pSD_c") - draw.contact_band() / 2

    # NETS
    for island, gates in zip(islands, pads):
        for strip in island.sources:
            canvas.box("Metal1", strip.left, ring_middle, strip.right, strip.top)
        if island.letter == "D":
            _tie_dummy(canvas, island, gates)
            continue
        for strip in island.drains:
            _riser(canvas, strip.center().x, strip.width(), strip.bottom, tracks[DRAINS[island.letter]])
        for pad in gates:
            _riser(canvas, pad.center().x, width, pad.bottom, tracks["iin"])
    return cell


def _row(canvas, record):
    """One nmosHV PCell an island, spaced by the Activ space under one ThickGateOx."""
    params = {"w": f"{record.w * record.fingers:g}u", "l": f"{record.l:g}u", "ng": record.fingers}
    islands, x = [], 0.0
    for letter in record.order:
        child = canvas.pcell(record.device, params, x, 0.0)
        island = Island(letter,
                        _bounds(canvas.child_shapes(child, "Activ", x=x)),
                        _bounds(canvas.child_shapes(child, "ThickGateOx", x=x)),
                        canvas.child_shapes(child, "Metal1", x=x),
                        canvas.child_shapes(child, "GatPoly", x=x))
        if len(island.fingers) != record.fingers or len(island.strips) != record.fingers + 1:
            raise RuntimeError(f"{record.name}: the {record.device} PCell drew {len(island.fingers)} gates and "
                               f"{len(island.strips)} Metal1 strips for ng = {record.fingers}")
        islands.append(island)
        x = draw.snap_up(island.activ.right + kit.rule("Act_b"))

    # One oxide box over the whole row, so that no gap narrower than TGO.e can open between the PCells' own boxes.
    oxide = _bounds([island.oxide for island in islands])
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    return islands


def _gate_contacts(canvas, island):
    """A GatPoly strap across the finger ends above the Activ, contacted over each finger. Returns the Metal1 pads."""
    enclosure = kit.rule("Cnt_d")
    end = kit.rule("M1_c1")
    bottom = island.activ.top + max(kit.rule("Gat_c"), kit.rule("Cnt_e") - enclosure)
    top = bottom + kit.rule("Cnt_a") + 2 * enclosure
    canvas.box("GatPoly", island.fingers[0].left, bottom, island.fingers[-1].right, top)

    # The pad keeps the Metal1 space to the diffusion strips beside its finger.
    pads = []
    for finger, strip in zip(island.fingers, island.strips):
        inset = max(enclosure, kit.rule("M1_b") + end - (finger.left - strip.right))
        x1, x2 = finger.left + inset, finger.right - inset
        canvas.contacts(x1, bottom + enclosure, x2, top - enclosure)
        pads.append(canvas.box("Metal1", x1 - end, bottom + enclosure - end, x2 + end, top - enclosure + end))
    return pads


def _riser(canvas, x, width, bottom, track):
    """A Metal1 riser from bottom up to a Metal2 track, and a Via1 where they cross."""
    canvas.box("Metal1", x - width / 2, bottom, x + width / 2, track.top)
    pad = draw.via_pad() / 2
    canvas.via("Metal1", "Metal2", x - pad, track.bottom, x + pad, track.top)


def _tie_dummy(canvas, island, gates):
    """Gate, drains and sources of a dummy joined by a Metal1 band over its gate contacts."""
    band = pya.DBox(island.strips[0].left, gates[0].bottom, island.strips[-1].right, gates[0].top)
    canvas.box("Metal1", band.left, band.bottom, band.right, band.top)
    for strip in island.strips:
        canvas.box("Metal1", strip.left, strip.bottom, strip.right, band.top)


def _ring_box(islands, metal_top):
    """The inner box of the tie ring: its pSD and Activ clear of the row's oxide, gates, N+ Activ and Metal1."""
    activ = _bounds([island.activ for island in islands])
    oxide = _bounds([island.oxide for island in islands])
    gates = pya.DBox(islands[0].fingers[0].left, activ.bottom, islands[-1].fingers[-1].right, activ.top)
    to_oxide = kit.rule("TGO_b") - kit.rule("pSD_c")
    to_metal = kit.rule("M1_b") - kit.rule("pSD_c")
    to_activ = kit.rule("pSD_d")
    to_gate = kit.rule("pSD_j1")
    left = min(oxide.left - to_oxide, activ.left - to_activ, gates.left - to_gate)
    bottom = min(oxide.bottom - to_oxide, activ.bottom - to_activ, gates.bottom - to_gate)
    right = max(oxide.right + to_oxide, activ.right + to_activ, gates.right + to_gate)
    top = max(oxide.top + to_oxide, activ.top + to_activ, gates.top + to_gate, metal_top + to_metal)
    return pya.DBox(-draw.snap_up(-left), -draw.snap_up(-bottom), draw.snap_up(right), draw.snap_up(top))


def _bounds(boxes):
    bounds = pya.DBox()
    for box in boxes:
        bounds += box
    return bounds
