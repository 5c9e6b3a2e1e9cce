# Runs under KLayout's Python too, so it imports only the standard library.
import dataclasses
import math
import tomllib
from pathlib import Path

from .. import kit

DESIGN = Path(__file__).resolve().parents[2] / "design"
PRIMITIVES = DESIGN / "primitives.toml"


class RecordError(Exception):
    pass


# SHARED CHECKS
def on_grid(value):
    steps = value / kit.grid()
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def at_least(record, field, limit):
    value = getattr(record, field)
    if value < limit - 1e-9:
        raise RecordError(f"{record.name}: {field} = {value} is below the minimum {limit}")


def at_most(record, field, limit):
    value = getattr(record, field)
    if value > limit + 1e-9:
        raise RecordError(f"{record.name}: {field} = {value} is above the maximum {limit}")


def typed_fields(cls, name, table, skip=("name",), lengths=True):
    """The field values of a cls record from its TOML table, each of its field's type.

    A field with a default may be left out, every other must be present, and no other may be given. With lengths, every
    float is a length in um and must sit on the kit's grid.
    """
    fields = {field.name: field for field in dataclasses.fields(cls) if field.name not in skip}
    required = {field for field, found in fields.items()
                if found.default is dataclasses.MISSING and found.default_factory is dataclasses.MISSING}
    missing = sorted(required - set(table))
    unknown = sorted(set(table) - set(fields))
    if missing or unknown:
        raise RecordError(f"{name}: " + "; ".join([f"missing {', '.join(missing)}"] * bool(missing) + [f"unknown {', '.join(unknown)}"] * bool(unknown)))
    values = {}
    for field in fields:
        if field not in table:
            continue
        kind_of = getattr(fields[field].type, "__name__", str(fields[field].type))
        value = table[field]
        if kind_of == "float" and isinstance(value, (int, float)) and not isinstance(value, bool):
            value = float(value)
            if lengths and not on_grid(value):
                raise RecordError(f"{name}: {field} = {value} is not on the {kit.grid()} um grid")
        elif kind_of == "int" and isinstance(value, int) and not isinstance(value, bool):
            pass
        elif kind_of == "str" and isinstance(value, str):
            pass
        else:
            raise RecordError(f"{name}: {field} = {value!r} is not a {kind_of}")
        values[field] = value
    return values


def read_design(source):
    """The top-level tables of a design file. A missing, empty or garbled file fails."""
    source = Path(source)
    try:
        text = source.read_text()
    except OSError as error:
        raise RecordError(f"{source}: cannot be read ({error.strerror})") from None
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{source}: not valid TOML ({error})") from None
    if not tables:
        raise RecordError(f"{source}: holds no records")
    return tables


# FAMILIES
# The family modules take the helpers above from this package, so they are imported after them.
from .primitives import (  # noqa: E402
    FIXED, KINDS, SIZES, VMIM_SPACE,
    CapArray, MirrorCascoded, MirrorSimple, PairCommonCentroid, PairInterdigitated, RingNwell, RingPsub, RppdSegment,
    interdigitated, make, make_record, mirror_order, spread, top_metal_width, unit_capacitance,
)
from .ota import CELLS, OTA, PARTS, Ota, OtaBias, halve_on_grid, load_ota, make_cell, tail_halved  # noqa: E402, F401
from .bandpass import BANDPASS, Bandpass, load_bandpass, make_bandpass, quarter_cut  # noqa: E402, F401


def load(source=PRIMITIVES):
    """Every primitive record of a design file, by cell name. A missing, empty or garbled file fails."""
    source = Path(source)
    tables = read_design(source)
    found = {}
    for kind, sizes in tables.items():
        if not isinstance(sizes, dict) or not sizes:
            raise RecordError(f"{source}: {kind} holds no sizes")
        for size, table in sizes.items():
            record = make(kind, size, table)
            found[record.name] = record
        absent = [size for size in SIZES if size not in sizes]
        if absent:
            raise RecordError(f"{source}: {kind} lacks the sizes {', '.join(absent)}")
    return found
