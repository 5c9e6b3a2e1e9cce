# Runs under KLayout's Python too, so it imports only the standard library.
import dataclasses

from . import DESIGN, RecordError, at_least, at_most, read_design, typed_fields
from .ota import CELLS, OTA, load_ota
from .primitives import CapArray, make_record

BANDPASS = DESIGN / "bandpass.toml"

# Each OTA role of the filter and the cell kind that it takes, in netlist order
ROLES = {"bias": "bias", "gm4": "symmetric", "gm5": "symmetric", "gm2": "loop", "gm3": "loop"}

# The capacitors and the node that each holds
CAPACITORS = {"c7": "vo", "c6": "vm"}
CAPACITOR_KINDS = ("cap_array", "cap_array_strip")

LOAD_RANGE = (0.0, 0.2)     # OUT load capacitance that the filter is specified for, pF


@dataclasses.dataclass(frozen=True)
class Bandpass:
    name: str
    cload: float            # nominal OUT load, pF, counted in C7
    bias: str               # cell names of design/ota.toml
    gm4: str
    gm5: str
    gm2: str
    gm3: str
    c7: CapArray
    c6: CapArray

    def capacitance_pf(self, part):
        """Nominal capacitance of a capacitor part, both sides of its array on one node, pF."""
        record = getattr(self, part)
        return 2 * record.units * record.unit_ff / 1000

    def check(self, cells):
        at_least(self, "cload", LOAD_RANGE[0])
        at_most(self, "cload", LOAD_RANGE[1])
        for role, kind in ROLES.items():
            cell = getattr(self, role)
            if cell not in cells:
                raise RecordError(f"{self.name}: {role} = {cell!r} is no cell of the OTA records (known: {', '.join(sorted(cells))})")
            if cells[cell].kind != kind:
                raise RecordError(f"{self.name}: {role} = {cell!r} is a {cells[cell].kind} cell, but {role} takes a {kind} cell")


def make_bandpass(name, table, cells):
    """The filter record from its TOML table, checked against the OTA cells by name."""
    if not isinstance(table, dict):
        raise RecordError(f"{name}: a filter is a table of its roles and capacitors, not {table!r}")
    parts = {}
    for part in CAPACITORS:
        fields = table.get(part)
        if fields is None:
            raise RecordError(f"{name}: missing capacitor {part}")
        if not isinstance(fields, dict):
            raise RecordError(f"{name}: capacitor {part} is a table of its kind and fields, not {fields!r}")
        fields = dict(fields)
        kind = fields.pop("kind", None)
        if kind not in CAPACITOR_KINDS:
            raise RecordError(f"{name}: capacitor {part} is a {kind!r}, but the filter takes {' or '.join(CAPACITOR_KINDS)}")
        parts[part] = make_record(kind, f"{name}_{part}", fields)
    own = {key: value for key, value in table.items() if key not in CAPACITORS}
    values = typed_fields(Bandpass, name, own, skip=("name", *CAPACITORS), lengths=False)
    record = Bandpass(name=name, **values, **parts)
    record.check(cells)
    return record


def load_bandpass(source=BANDPASS, ota=OTA):
    """The filter record of a design file, with the OTA cells of ota that it names."""
    tables = read_design(source)
    unknown = sorted(set(tables) - {"bandpass"})
    if unknown:
        raise RecordError(f"{source}: unknown tables {', '.join(unknown)} (the file holds one table, bandpass)")
    if "bandpass" not in tables:
        raise RecordError(f"{source}: lacks the table bandpass")
    return make_bandpass("bandpass", tables["bandpass"], load_ota(ota))


def quarter_cut(record, part="c6"):
    """A copy of a capacitor record with a quarter of its units cut, as the c6_quarter_cut fault plants it."""
    capacitor = getattr(record, part)
    if capacitor.units % 4:
        raise RecordError(f"{capacitor.name}: units = {capacitor.units} has no quarter")
    cut = dataclasses.replace(capacitor, units=capacitor.units * 3 // 4)
    cut.check()
    return dataclasses.replace(record, **{part: cut})
