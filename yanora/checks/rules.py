import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as kdb

from .. import kit
from . import gds


LATCHUP = ("LU.b", 20.0)        # largest distance from N+ Activ to a pSD tie, um

# figure, layer, smallest space, beside lines wider than, over a run above (um)
WIDE_SPACES = (
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
)

SEARCH = 10                     # spaces are looked for out to this many times their limit
BISECTION_STEPS = 48            # halvings of the LU.b interval, enough for 2^48 database units
SAGITTA = 0.25                  # largest gap between the polygonal circle and the true one, database units


class RulesError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    cell: str
    name: str
    limit: float                # um
    largest: bool               # True where the limit is a maximum
    value: float = None         # um; None when nothing was there to measure, inf for LU.b without a tie
    note: str = ""
    where: tuple = None         # x, y in um

    @property
    def margin(self):
        if self.value is None:
            return None
        return self.limit - self.value if self.largest else self.value - self.limit

    @property
    def failed(self):
        return self.margin is not None and self.margin < 0

    def line(self):
        if self.value is None:
            return f"{self.cell} {self.name} = none ({self.note})"
        if math.isinf(self.value):
            return f"{self.cell} {self.name} = inf um (limit {self.limit:g} um, margin -inf um) {self.note}"
        text = f"{self.cell} {self.name} = {self.value:.3f} um (limit {self.limit:g} um, margin {self.margin:.3f} um)"
        if self.where:
            text += f" at {self.where[0]:.3f}, {self.where[1]:.3f}"
        return text + (f" {self.note}" if self.note else "")


def read(path, cell_name):
    return gds.open_cell(path, cell_name, RulesError)


def merged(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*kit.layer(name, purpose))
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


# LATCH-UP
def circle(radius):
    """Points of a polygon inside the circle of radius (database units), at most SAGITTA inside it."""
    count = max(32, math.ceil(math.pi / math.acos(1 - SAGITTA / radius)))
    return [(int(radius * math.cos(2 * math.pi * k / count)), int(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]


def grown(region, distance):
    """The region with every point within distance of it, less at most a database unit or two."""
    if distance <= 0:
        return region.dup()
    result = region.dup()
    disk = circle(distance)
    for polygon in region.each():
        for edge in polygon.each_edge():
            result.insert(kdb.Polygon([kdb.Point(edge.p1.x + x, edge.p1.y + y) for x, y in disk]))

            # offsets rounded towards zero keep the band inside the true one
            length = math.hypot(edge.dx(), edge.dy())
            shift = kdb.Vector(int(-edge.dy() / length * distance), int(edge.dx() / length * distance))
            result.insert(kdb.Polygon([edge.p1 + shift, edge.p2 + shift, edge.p2 - shift, edge.p1 - shift]))
    return result.merged()


def latchup(layout, cell, cell_name):
    name, limit = LATCHUP
    activ, psd = merged(layout, cell, "Activ"), merged(layout, cell, "pSD")
    substrate = kdb.Region(cell.bbox()) - merged(layout, cell, "NWell") - merged(layout, cell, "PWell", "block")
    n_plus = (activ - psd - merged(layout, cell, "nSD", "block")) & substrate
    ties = activ & psd & substrate
    if n_plus.is_empty():
        return Figure(cell_name, name, limit, True, note="no N+ Activ outside NWell")
    if ties.is_empty():
        return Figure(cell_name, name, limit, True, math.inf, note="N+ Activ outside NWell and no pSD tie")

    # smallest distance whose grown ties cover the N+ Activ
    box = n_plus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    if not (n_plus - grown(ties, high)).is_empty():
        raise RulesError(f"{cell_name}: {name}: ties grown by the cell's diagonal do not cover the N+ Activ")
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (n_plus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    if high - low > 1:
        raise RulesError(f"{cell_name}: {name}: bisection did not end in {BISECTION_STEPS} steps")
    farthest = next((n_plus - grown(ties, low)).each()).bbox().center()
    return Figure(cell_name, name, limit, True, high * layout.dbu, where=(farthest.x * layout.dbu, farthest.y * layout.dbu))


# WIDE-LINE SPACE
def wide_space(layout, cell, cell_name, rule):
    name, layer, limit, width, run = rule

    def units(value):
        return round(value / layout.dbu)

    metal = merged(layout, cell, layer)

    # the deck's opening: half the width in and out again leaves only what is wider
    wide = metal.sized(-units(width / 2)).sized(units(width / 2))
    if wide.is_empty():
        return Figure(cell_name, name, limit, False, note=f"no {layer} wider than {width:g} um")
    reach = limit * SEARCH
    pairs = metal.separation_check(wide, units(reach), False, kdb.Region.Euclidian, None, units(run) + 1, None)
    if pairs.is_empty():
        return Figure(cell_name, name, limit, False, note=f"no space under {reach:g} um beside {layer} wider than {width:g} um over a run above {run:g} um")
    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    centre = nearest.bbox().center()
    return Figure(cell_name, name, limit, False, nearest.distance() * layout.dbu, where=(centre.x * layout.dbu, centre.y * layout.dbu))


def measure(path, cell_name):
    """Every figure of one cell; RulesError when the cell cannot be measured."""
    layout, cell = read(path, cell_name)
    try:
        figures = [latchup(layout, cell, cell_name)]
        figures += [wide_space(layout, cell, cell_name, rule) for rule in WIDE_SPACES]
    except kit.KitError as error:
        raise RulesError(f"{cell_name}: {error}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spaces of each GDS's cell of the same name.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to measure instead of the file's name, with one GDS only")
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args(argv)
    if args.cell and len(args.gds) > 1:
        parser.error("--cell takes one GDS only")

    lines, failed, broken, count = [], [], [], 0
    for path in args.gds:
        cell_name = args.cell or Path(path).stem
        try:
            figures = measure(path, cell_name)
        except RulesError as error:
            lines.append(f"{cell_name} error: {error}")
            broken.append(cell_name)
            continue
        count += len(figures)
        lines += [figure.line() for figure in figures]
        failed += [f"{figure.cell} {figure.name}" for figure in figures if figure.failed]

    if failed or broken:
        reasons = [f"{len(failed)} over the limit ({', '.join(failed)})" if failed else "",
                   f"{len(broken)} not measured ({', '.join(broken)})" if broken else ""]
        lines.append("verdict: FAIL, " + ", ".join(reason for reason in reasons if reason))
    else:
        lines.append(f"verdict: pass, {len(args.gds)} cells, {count} figures, none over the limit")
    print("\n".join(lines))
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(lines) + "\n")
    return 1 if failed or broken else 0


if __name__ == "__main__":
    sys.exit(main())
