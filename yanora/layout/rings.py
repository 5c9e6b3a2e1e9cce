import pya

from . import draw


def ring_psub(layout, record):
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    psub_ring(canvas, 0.0, 0.0, record.width, record.height)
    return cell


def ring_nwell(layout, record):
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    nwell_ring(canvas, 0.0, 0.0, record.width, record.height)
    return cell


def psub_ring(canvas, x1, y1, x2, y2):
    """A pSD tie ring around the box, on VSS, labelled on its lower side. Returns the outer box."""
    return psub_ladder(canvas, [pya.DBox(x1, y1, x2, y2)])


def nwell_ring(canvas, x1, y1, x2, y2):
    """An nSD tie ring in an NWell that also covers the box, on VDD, labelled on its lower side. Returns the outer box."""
    return nwell_ladder(canvas, [pya.DBox(x1, y1, x2, y2)])


def psub_ladder(canvas, boxes):
    """A pSD tie ring around boxes stacked bottom to top, with a rung between each two, on VSS, labelled on its lower side."""
    return _labelled(canvas, draw.tie_ladder(canvas, boxes, "pSD"), "pSD", "VSS")


def nwell_ladder(canvas, boxes):
    """An nSD tie ring around boxes stacked bottom to top, with a rung between each two, in an NWell that covers them all,
    on VDD, labelled on its lower side."""
    return _labelled(canvas, draw.tie_ladder(canvas, boxes, "nSD", well="NWell"), "nSD", "VDD")


def _labelled(canvas, outer, implant, net):
    margin = draw.IMPLANT_ENCLOSURE[implant]()
    canvas.pin("Metal1", net, outer.left + margin, outer.bottom + margin, outer.right - margin, outer.bottom + margin + draw.contact_band())
    return outer
