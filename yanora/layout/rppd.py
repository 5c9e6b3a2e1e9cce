from .. import kit
from . import draw, rings


def stripe_space():
    """Poly to poly between neighbouring stripes, so that their SalBlock, EXTBlock and pSD keep apart."""
    salblock = kit.rule("Sal_c")    # SalBlock and EXTBlock beyond the poly
    implant = kit.rule("Rppd_b")    # pSD beyond the poly
    return draw.snap_up(max(
        2 * salblock + kit.rule("Sal_b"),
        2 * salblock + kit.rule("EXTB_b"),
        salblock + implant + kit.rule("EXTB_c"),
        2 * implant + kit.rule("pSD_b"),
    ))


def ring_clearance():
    """Space from the stripes' outline to the ring's pSD, which also keeps the ring's Activ off the SalBlock."""
    return draw.snap_up(max(kit.rule("pSD_b"), kit.rule("EXTB_c"), kit.rule("Sal_d") - kit.rule("pSD_c")))


def rppd_segment(layout, record):
    cell = layout.create_cell(record.name)
    canvas = draw.Canvas(layout, cell)
    params = {"w": f"{record.w:g}u", "l": f"{record.l:g}u", "b": "0"}
    pitch = draw.snap(record.w + stripe_space())

    # STRIPES
    # The dummies are the first and last of the row.
    heads = []
    outline = None
    for index in range(record.segments + 2):
        x = index * pitch
        child = canvas.pcell("rppd", params, x, 0.0)
        bottom, top = canvas.child_shapes(child, "Metal1", x=x)
        heads.append((bottom, top))
        box = child.dbbox().moved(x, 0.0)
        outline = box if outline is None else outline + box
    dummies = [heads[0], heads[-1]]
    stripes = heads[1:-1]

    # serpentine straps
    for index in range(len(stripes) - 1):
        end = 1 if index % 2 == 0 else 0
        left, right = stripes[index][end], stripes[index + 1][end]
        canvas.box("Metal1", left.left, left.bottom, right.right, right.top)

    # pins on the free heads
    last_free = 0 if len(stripes) % 2 == 0 else 1
    first, last = stripes[0][0], stripes[-1][last_free]
    canvas.pin("Metal1", "a", first.left, first.bottom, first.right, first.top)
    canvas.pin("Metal1", "b", last.left, last.bottom, last.right, last.top)

    # RING
    clearance = ring_clearance()
    inner = outline.enlarged(clearance, clearance)
    outer = rings.psub_ring(canvas, inner.left, inner.bottom, inner.right, inner.top)

    # dummy heads to the ring
    # The ring's Metal1 band sits midway between its inner and outer box.
    left_band = (outer.left + inner.left) / 2
    right_band = (outer.right + inner.right) / 2
    for head in dummies[0]:
        canvas.box("Metal1", left_band, head.bottom, head.right, head.top)
    for head in dummies[1]:
        canvas.box("Metal1", head.left, head.bottom, right_band, head.top)
    return cell
