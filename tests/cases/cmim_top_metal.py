import sys
from pathlib import Path

import pya

# KLayout's own Python does not see the repository, so it goes on the path here.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from yanora import kit  # noqa: E402


def main():
    sides = [side for side in globals().get("sides", "").split(",") if side]
    if not sides:
        raise ValueError("no sides given")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    top_metal = layout.layer(*kit.layer("TopMetal1"))
    for side in sides:
        cell = layout.create_cell("cmim", kit.LIBRARY, {"w": f"{side}u", "l": f"{side}u"})
        if cell is None:
            raise RuntimeError(f"the kit library {kit.LIBRARY} has no PCell cmim")
        plates = [shape.dbbox() for shape in cell.shapes(top_metal).each() if not shape.is_text()]
        if len(plates) != 1:
            raise RuntimeError(f"cmim of side {side} holds {len(plates)} TopMetal1 shapes, not one")
        print(f"side {side} width {plates[0].width():.3f} height {plates[0].height():.3f}")


try:
    main()
except (ValueError, RuntimeError, kit.KitError) as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
