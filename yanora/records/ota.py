# Runs under KLayout's Python too, so it imports only the standard library.
import dataclasses
import types

from .. import kit
from . import DESIGN, RecordError, at_most, read_design, typed_fields
from .primitives import make_record

OTA = DESIGN / "ota.toml"

PAIRS = ("pair_interdigitated", "pair_common_centroid")

# Parts of each cell kind, in netlist order, and the primitive kinds that each may be
PARTS = {
    "loop": {
        "pair": PAIRS,
        "degeneration": ("rppd_segment",),
        "tail": ("pair_interdigitated",),
        "cascode": ("pair_interdigitated",),
        "load": ("mirror_cascoded",),
    },
    "symmetric": {
        "pair": PAIRS,
        "degeneration": ("rppd_segment",),
        "tail": ("pair_interdigitated",),
        "cascode": ("pair_interdigitated",),
        "load": ("mirror_cascoded",),
        "sink": ("mirror_simple",),
    },
    "bias": {
        "reference": ("mirror_simple",),
        "feed": ("mirror_simple_pmos",),
        "replica": PAIRS,
        "replica_tail": ("pair_interdigitated",),
        "level": ("pair_interdigitated",),
        "copy": ("mirror_simple",),
        "diode": ("mirror_simple_pmos",),
    },
}

# The cells of the design file and their kinds
CELLS = {
    "ota_loop": "loop",
    "ota_gain": "symmetric",
    "ota_damping": "symmetric",
    "ota_bias": "bias",
}


@dataclasses.dataclass(frozen=True)
class Ota:
    name: str
    kind: str               # loop, symmetric or bias
    parts: types.MappingProxyType   # part name -> primitive record named CELL_PART

    def check(self):
        divide = self.parts["load"].divide if "load" in self.parts else None
        if self.kind == "loop" and divide != 1:
            raise RecordError(f"{self.name}: part load has divide = {divide}, but the load of a loop cell takes divide = 1")
        if self.kind == "symmetric" and divide < 2:
            raise RecordError(f"{self.name}: part load has divide = {divide}, but the load of a symmetric cell divides "
                              f"its output and takes divide above 1")


@dataclasses.dataclass(frozen=True)
class OtaBias(Ota):
    ibias: float            # nominal IBIAS, uA

    def check(self):
        super().check()
        if not self.ibias > 0:
            raise RecordError(f"{self.name}: ibias = {self.ibias} must be above 0")
        at_most(self, "ibias", 20)


CLASSES = {"loop": Ota, "symmetric": Ota, "bias": OtaBias}


def make_cell(name, table):
    """One OTA cell from its TOML table: its kind, its own fields and a primitive record for each of its parts."""
    if not isinstance(table, dict):
        raise RecordError(f"{name}: a cell is a table of its kind and parts, not {table!r}")
    if "kind" not in table:
        raise RecordError(f"{name}: missing kind")
    kind = table["kind"]
    if not isinstance(kind, str) or kind not in PARTS:
        raise RecordError(f"{name}: unknown cell kind {kind!r} (known: {', '.join(PARTS)})")
    if name not in CELLS:
        raise RecordError(f"{name}: unknown cell (known: {', '.join(CELLS)})")
    if kind != CELLS[name]:
        raise RecordError(f"{name}: kind = {kind!r}, but {name} is a {CELLS[name]} cell")

    # PARTS
    wanted = PARTS[kind]
    given = {key: value for key, value in table.items() if isinstance(value, dict)}
    for key, value in table.items():
        if key in wanted and key not in given:
            raise RecordError(f"{name}: part {key} is a table of its kind and fields, not {value!r}")
    missing = [part for part in wanted if part not in given]
    unknown = sorted(set(given) - set(wanted))
    if missing or unknown:
        raise RecordError(f"{name}: " + "; ".join([f"missing part {', '.join(missing)}"] * bool(missing) + [f"unknown part {', '.join(unknown)}"] * bool(unknown)))
    parts = {}
    for part, allowed in wanted.items():
        fields = dict(given[part])
        part_kind = fields.pop("kind", None)
        if part_kind is None:
            raise RecordError(f"{name}: part {part} lacks its kind")
        if part_kind not in allowed:
            raise RecordError(f"{name}: part {part} is a {part_kind!r}, but a {kind} cell takes {' or '.join(allowed)}")
        parts[part] = make_record(part_kind, f"{name}_{part}", fields)

    # OWN FIELDS
    # Cell fields are no lengths, so they are not held to the grid.
    own = {key: value for key, value in table.items() if key != "kind" and key not in given}
    values = typed_fields(CLASSES[kind], name, own, skip=("name", "kind", "parts"), lengths=False)
    record = CLASSES[kind](name=name, kind=kind, parts=types.MappingProxyType(parts), **values)
    record.check()
    return record


def load_ota(source=OTA):
    """Every OTA cell of a design file, by cell name; each cell of CELLS must be there."""
    tables = read_design(source)
    found = {name: make_cell(name, table) for name, table in tables.items()}
    absent = [name for name in CELLS if name not in found]
    if absent:
        raise RecordError(f"{source}: lacks the cells {', '.join(absent)}")
    return found


def halve_on_grid(length):
    """Half a length in um, rounded to the kit's grid, a half step up."""
    step = round(kit.grid() * 1000)
    nanometres = round(length * 1000)
    return (nanometres + step) // (2 * step) * step / 1000


def tail_halved(cell, name):
    """A study copy of a cell under name, its parts named NAME_PART, whose tail has half the finger width."""
    parts = {}
    for part, record in cell.parts.items():
        changes = {"name": f"{name}_{part}"}
        if part == "tail":
            changes["w"] = halve_on_grid(record.w)
        parts[part] = dataclasses.replace(record, **changes)
        parts[part].check()
    copy = dataclasses.replace(cell, name=name, parts=types.MappingProxyType(parts))
    copy.check()
    return copy
