from . import draw


def ring_psub(layout, record):
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    psub_ring(canvas, 0.0, 0.0, record.width, record.height)
    return cell


def psub_ring(canvas, x1, y1, x2, y2):
    """A pSD tie ring around the box, on VSS, labelled on its lower side. Returns the outer box."""
    outer = draw.tie_ring(canvas, x1, y1, x2, y2, "pSD")
    margin = draw.IMPLANT_ENCLOSURE["pSD"]()
    canvas.pin("Metal1", "VSS", outer.left + margin, outer.bottom + margin, outer.right - margin, outer.bottom + margin + draw.contact_band())
    return outer
