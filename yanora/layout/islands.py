import dataclasses

import pya

from .. import kit
from . import draw

POLARITY = {"nmosHV": "n", "pmosHV": "p"}


@dataclasses.dataclass
class Island:
    letter: str
    activ: pya.DBox
    oxide: pya.DBox
    implant: pya.DBox       # the PCell's pSD, empty for NMOS
    strips: list            # Metal1 over the diffusions, left to right: source, drain, source, ...
    fingers: list           # gate poly, left to right

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def row(canvas, device, w, l, fingers, letters, x=0.0, y=0.0, dummy_fingers=None):
    """One PCell an island along a row from (x, y), spaced by the Activ space under one ThickGateOx.

    w is one finger's width. Every letter is drawn alike, but a dummy D has dummy_fingers fingers where given.
    """
    islands = []
    for letter in letters:
        count = dummy_fingers if letter == "D" and dummy_fingers else fingers
        params = {"w": f"{w * count:g}u", "l": f"{l:g}u", "ng": count}
        child = canvas.pcell(device, params, x, y)
        island = Island(letter,
                        bounds(canvas.child_shapes(child, "Activ", x=x, y=y)),
                        bounds(canvas.child_shapes(child, "ThickGateOx", x=x, y=y)),
                        bounds(canvas.child_shapes(child, "pSD", x=x, y=y)),
                        canvas.child_shapes(child, "Metal1", x=x, y=y),
                        canvas.child_shapes(child, "GatPoly", x=x, y=y))
        if len(island.fingers) != count or len(island.strips) != count + 1:
            raise RuntimeError(f"the {device} PCell drew {len(island.fingers)} gates and "
                               f"{len(island.strips)} Metal1 strips for ng = {count}")
        islands.append(island)
        x = draw.snap_up(island.activ.right + kit.rule("Act_b"))

    # One oxide box over the whole row, so that no gap narrower than TGO.e can open between the PCells' own boxes.
    oxide = bounds([island.oxide for island in islands])
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    if POLARITY[device] == "p":
        implant = bounds([island.implant for island in islands])
        canvas.box("pSD", implant.left, implant.bottom, implant.right, implant.top)
    return islands


def gate_contacts(canvas, island):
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


def through(canvas, x, width, y1, y2, track):
    """A Metal1 run at x from y1 to y2, which may cross other tracks, and a Via1 to the one track that it serves."""
    canvas.box("Metal1", x - width / 2, y1, x + width / 2, y2)
    pad = draw.via_pad() / 2
    canvas.via("Metal1", "Metal2", x - pad, track.bottom, x + pad, track.top)


def stack(names, left, right, edge, upward=True):
    """Metal2 tracks of via-pad width from left to right, a Metal2 space apart, stacked by name from edge up or down."""
    width = draw.via_pad()
    tracks = {}
    for name in names:
        if upward:
            tracks[name] = pya.DBox(left, edge, right, edge + width)
            edge = tracks[name].top + kit.rule("Mn_b")
        else:
            tracks[name] = pya.DBox(left, edge - width, right, edge)
            edge = tracks[name].bottom - kit.rule("Mn_b")
    return tracks


def strap(canvas, x, width, low, high):
    """A vertical Metal3 strap at x from one Metal2 track to another, with a Via2 on each."""
    canvas.box("Metal3", x - width / 2, low.bottom, x + width / 2, high.top)
    for track in (low, high):
        canvas.via("Metal2", "Metal3", x - width / 2, track.bottom, x + width / 2, track.top)


def tie_dummy(canvas, island, pads):
    """Gate, drains and sources of a dummy joined by a Metal1 band over its gate contacts. Returns the band."""
    band = pya.DBox(island.strips[0].left, pads[0].bottom, island.strips[-1].right, pads[0].top)
    canvas.box("Metal1", band.left, band.bottom, band.right, band.top)
    for strip in island.strips:
        canvas.box("Metal1", strip.left, strip.bottom, strip.right, band.top)
    return band


def ring_box(islands, metal):
    """The inner box of the tie ring around the islands and the Metal1 and Metal2 box metal.

    NMOS sit in a pSD ring: its pSD keeps clear of the oxide, the gates, the N+ Activ and the Metal1.
    PMOS sit in an N+ ring: its implant box keeps clear of the islands' pSD, and its Activ clear of the oxide and the Metal1.
    """
    activ = bounds([island.activ for island in islands])
    oxide = bounds([island.oxide for island in islands])
    enclosure = kit.rule("pSD_c")
    to_oxide = kit.rule("TGO_b") - enclosure
    to_metal = kit.rule("M1_b") - enclosure
    if all(island.implant.empty() for island in islands):
        gates = bounds([pya.DBox(island.fingers[0].left, island.activ.bottom, island.fingers[-1].right, island.activ.top)
                        for island in islands])
        keep = [oxide.enlarged(to_oxide, to_oxide), activ.enlarged(kit.rule("pSD_d"), kit.rule("pSD_d")),
                gates.enlarged(kit.rule("pSD_j1"), kit.rule("pSD_j1"))]
    else:
        keep = [oxide.enlarged(to_oxide, to_oxide), bounds([island.implant for island in islands])]
    keep.append(metal.enlarged(to_metal, to_metal))
    box = bounds(keep)
    return pya.DBox(-draw.snap_up(-box.left), -draw.snap_up(-box.bottom), draw.snap_up(box.right), draw.snap_up(box.top))


def bounds(boxes):
    found = pya.DBox()
    for box in boxes:
        found += box
    return found
