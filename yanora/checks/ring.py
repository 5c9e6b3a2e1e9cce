import argparse
import sys

import klayout.db as kdb

from .. import kit
from . import gds


RINGS = {
    "psub": {"implant": "pSD", "net": "VSS", "well": None, "barred": "NWell"},
    "nwell": {"implant": "nSD", "net": "VDD", "well": "NWell", "barred": "pSD"},
}


def problems(path, cell_name, kind="psub"):
    """What keeps a lone tie ring of kind psub or nwell from being one closed, tied and labelled loop."""
    if kind not in RINGS:
        return [f"unknown ring kind {kind!r} (known: {', '.join(RINGS)})"]
    implant, net, well, barred = (RINGS[kind][key] for key in ("implant", "net", "well", "barred"))
    try:
        layout, cell = gds.open_cell(path, cell_name)
    except RuntimeError as error:
        return [str(error)]

    def merged(name, purpose="drawing"):
        number, datatype = kit.layer(name, purpose)
        index = layout.find_layer(number, datatype)
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

    found = []
    activ, metal1, implanted = merged("Activ"), merged("Metal1"), merged(implant)
    for name, region in (("Activ", activ), ("Metal1", metal1)):
        pieces = list(region.each())
        if len(pieces) != 1:
            found.append(f"{name} of the ring is in {len(pieces)} pieces")
        elif pieces[0].holes() != 1:
            found.append(f"{name} of the ring is not closed around one hole")
    if activ.is_empty() or not (activ - implanted).is_empty():
        found.append(f"Activ of the ring is not all under {implant}")
    if not (activ - metal1).is_empty():
        found.append("Activ of the ring is not all under Metal1")
    if well and not (activ - merged(well)).is_empty():
        found.append(f"Activ of the ring is not all inside {well}")
    if not (activ & merged(barred)).is_empty():
        found.append(f"Activ of the ring is under {barred}")

    # the net's label on the ring's Metal1
    number, datatype = kit.layer("Metal1", "text")
    index = layout.find_layer(number, datatype)
    labels = []
    if index is not None:
        texts = cell.begin_shapes_rec(index)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text_string == net:
                point = texts.trans() * kdb.Point(shape.text_pos)
                labels.append(metal1.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() > 0)
            texts.next()
    if not any(labels):
        found.append(f"no {net} label on the ring's Metal1")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a lone tie ring is one closed piece, tied and labelled.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--kind", default="psub", help="psub or nwell")
    args = parser.parse_args(argv)
    found = problems(args.gds, args.cell, args.kind)
    for line in found:
        print(f"{args.cell}: {line}")
    print(f"{args.cell}: " + ("ring check failed" if found else "ring closed, tied and labelled"))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
