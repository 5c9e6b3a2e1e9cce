import math

import pya

from .. import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def snap(value):
    """The nearest grid point, in um."""
    step = kit.grid()
    return round(round(value / step) * step, 6)


def snap_up(value):
    step = kit.grid()
    return round(math.ceil(value / step - 1e-9) * step, 6)


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    return layout


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, purpose="drawing"):
        number, datatype = kit.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2, purpose="drawing"):
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} box {box}")
        self.cell.shapes(self.layer(name, purpose)).insert(box)
        return box

    def region(self, name, region, purpose="drawing"):
        self.cell.shapes(self.layer(name, purpose)).insert(region)

    def pin(self, metal, text, x1, y1, x2, y2):
        """A pin: the metal itself, its pin shape and its name on the metal's text layer, at the centre."""
        self.box(metal, x1, y1, x2, y2)
        self.box(metal, x1, y1, x2, y2, "pin")
        centre = pya.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        self.cell.shapes(self.layer(metal, "text")).insert(pya.DText(text, pya.DTrans(centre)))

    def pcell(self, device, params, x, y, rotation=0):
        """A kit PCell from SG13_dev, its origin placed at (x, y)."""
        values = {key: str(value) for key, value in params.items()}
        child = self.layout.create_cell(device, kit.LIBRARY, values)
        if child is None:
            raise RuntimeError(f"the kit library {kit.LIBRARY} has no PCell {device}; is KLAYOUT_PATH set to the kit's klayout folder?")
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))))
        return child

    def child_shapes(self, child, name, purpose="drawing", x=0.0, y=0.0):
        """The boxes of a placed child on one layer, moved by (x, y)."""
        found = []
        shapes = child.begin_shapes_rec(self.layer(name, purpose))
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.append(shapes.shape().dbbox().transformed(shapes.dtrans()).moved(x, y))
            shapes.next()
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def cuts(self, cut, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the box, centred; at least one, else an error."""
        columns = int((x2 - x1 + space + 1e-6) // (size + space))
        rows = int((y2 - y1 + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no {cut} fits in ({x1}, {y1}; {x2}, {y2})")
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)

    def contacts(self, x1, y1, x2, y2):
        """Cont cuts in a box that already has its Activ or GatPoly enclosure taken off; the caller draws the Metal1."""
        self.cuts("Cont", x1, y1, x2, y2, kit.rule("Cnt_a"), kit.rule("Cnt_b"))

    def via(self, bottom, top, x1, y1, x2, y2):
        """The metal of every level from bottom to top over the box, and a via array between each pair."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        if len(levels) < 2:
            raise ValueError(f"no via from {bottom} to {top}")
        margin = via_enclosure()
        for metal in levels:
            self.box(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            cut = VIAS[metal]
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, via_size(cut), via_space(cut))


def via_size(cut):
    return kit.rule("V1_a") if cut == "Via1" else kit.rule("Vn_a")


def via_space(cut):
    return kit.rule("V1_b") if cut == "Via1" else kit.rule("Vn_b")


def via_enclosure():
    """Metal over a via on every side, taken as the end-cap value so that every side may be an end."""
    return max(kit.rule("V1_c1"), kit.rule("Vn_c1"), kit.rule("Mn_c1"))


def via_pad():
    """The smallest square metal that holds one via of any level."""
    return snap_up(max(via_size("Via1"), via_size("Via2")) + 2 * via_enclosure())


def contact_band():
    """The narrowest Activ or Metal1 band that holds a row of contacts."""
    return snap_up(kit.rule("Cnt_a") + 2 * max(kit.rule("Cnt_c"), kit.rule("M1_c1")))


def tie_ring(canvas, x1, y1, x2, y2, implant, well=None):
    """A closed tie ring whose implant starts at the inner box: Activ, implant, Cont and Metal1. Returns the outer box.

    A well, where given, covers the inner box and the ring.
    """
    return tie_ladder(canvas, [pya.DBox(x1, y1, x2, y2)], implant, well)


def tie_ladder(canvas, boxes, implant, well=None):
    """A closed tie ring around inner boxes stacked bottom to top, with a rung of the ring across each gap between them.
    Returns the outer box.

    The implant starts at each inner box. A gap must hold at least one side of the ring, else an error. A well, where
    given, covers the inner boxes, the rungs and the ring.
    """
    band = contact_band()
    enclosure = IMPLANT_ENCLOSURE[implant]()
    boxes = [pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)) for box in boxes]
    inner = [box.enlarged(enclosure, enclosure) for box in boxes]
    for lower, upper in zip(inner, inner[1:]):
        if upper.bottom - lower.top < band - 1e-9:
            raise ValueError(f"the gap between the inner boxes {lower} and {upper} holds no {implant} tie rung")
    span = pya.DBox()
    for box in inner:
        span += box
    outer_activ = span.enlarged(band, band)
    activ = pya.Region(_dbu(canvas, outer_activ))
    for box in inner:
        activ -= pya.Region(_dbu(canvas, box))
    canvas.region("Activ", activ)
    canvas.region("Metal1", activ)
    outer = outer_activ.enlarged(enclosure, enclosure)
    doped = pya.Region(_dbu(canvas, outer))
    for box in boxes:
        doped -= pya.Region(_dbu(canvas, box))
    canvas.region(implant, doped)
    if well:
        margin = WELL_ENCLOSURE[well]()
        canvas.box(well, outer_activ.left - margin, outer_activ.bottom - margin, outer_activ.right + margin, outer_activ.top + margin)

    # contacts, the sides clear of the rows across
    edge = kit.rule("Cnt_c")
    clear = kit.rule("Cnt_b") - edge
    across = [outer_activ.bottom] + [y for box in inner for y in (box.bottom, box.top)] + [outer_activ.top]
    for bottom, top in zip(across[0::2], across[1::2]):
        canvas.contacts(outer_activ.left + edge, bottom + edge, outer_activ.right - edge, top - edge)
    for box in inner:
        canvas.contacts(outer_activ.left + edge, box.bottom + clear, box.left - edge, box.top - clear)
        canvas.contacts(box.right + edge, box.bottom + clear, outer_activ.right - edge, box.top - clear)
    return outer


# nSD has no rule of its own in the kit's deck, so it takes pSD's enclosure.
IMPLANT_ENCLOSURE = {"pSD": lambda: kit.rule("pSD_c"), "nSD": lambda: kit.rule("pSD_c")}
WELL_ENCLOSURE = {"NWell": lambda: kit.rule("NW_e")}


def _dbu(canvas, box):
    return box.to_itype(canvas.layout.dbu)
