import argparse
import dataclasses
import json
import os
import shutil
import subprocess
import sys
import tempfile
import types
from pathlib import Path

from .. import kit, records

ENTRY = Path(__file__).with_name("measure.py")
PREFIX = "outline"          # the line prefix that measure.py prints
TIMEOUT = 600               # s, one KLayout run

runs = 0                    # KLayout runs of this process
drawn = 0                   # records drawn in them
_outlines = {}              # cache key -> (width, height), um


class AreaError(Exception):
    pass


# DRAWING
def key(record):
    """A record's cache key: its class and every field but the name, which only names the cell."""
    if not dataclasses.is_dataclass(record) or isinstance(record, type):
        raise AreaError(f"{record!r} is no record")
    fields = {field.name: getattr(record, field.name) for field in dataclasses.fields(record)}
    other = [name for name, value in fields.items() if not isinstance(value, (str, int, float)) or isinstance(value, bool)]
    if other:
        raise AreaError(f"{getattr(record, 'name', record)} cannot be drawn: {type(record).__name__} is no primitive record "
                        f"(its field {other[0]} is no number or string)")
    return type(record), tuple((name, value) for name, value in fields.items() if name != "name")


def area(record):
    """The bounding box of a primitive record's cell as the layout builder draws it, um2."""
    width, height = outline(record)
    return width * height


def outline(record):
    """Width and height in um of a primitive record's cell as the layout builder draws it."""
    return outlines([record])[0]


def areas(found):
    """The area in um2 of each record, all drawn in one KLayout run."""
    return [width * height for width, height in outlines(found)]


def outlines(found):
    """Width and height in um of each record, in order. Records not yet drawn in this process are drawn in one KLayout
    run; a record that cannot be drawn fails with its name, after the others are kept."""
    found = list(found)
    wanted = {}
    for record in found:
        wanted.setdefault(key(record), []).append(record.name)
    missing = [entry for entry in wanted if entry not in _outlines]
    if missing:
        batch = [next(record for record in found if key(record) == entry) for entry in missing]
        _outlines.update(_draw(batch, {entry: wanted[entry] for entry in missing}))
    return [_outlines[key(record)] for record in found]


def forget():
    """Empty the cache."""
    _outlines.clear()


def run(argv, env, timeout):
    return subprocess.run(argv, env=env, capture_output=True, text=True, timeout=timeout)


def _draw(batch, names):
    """Draw the batch in one KLayout run; names holds, by cache key, every name under which a record was asked for."""
    global runs, drawn
    entries = [_entry(record) for record in batch]
    klayout = shutil.which("klayout")
    if klayout is None:
        raise AreaError(f"klayout is not on PATH, so {_names(batch)} cannot be drawn")
    try:
        klayout_path = kit.path(kit.KLAYOUT_PATH)
    except kit.KitError as error:
        raise AreaError(f"{error}, so {_names(batch)} cannot be drawn") from None

    # The kit's SG13_dev autorun writes to a fixed file in the temp folder, so every run gets a temp folder of its own.
    with tempfile.TemporaryDirectory(prefix="yanora_area_") as folder:
        source = Path(folder) / "batch.json"
        source.write_text(json.dumps(entries))
        temp = Path(folder) / "tmp"
        temp.mkdir()
        env = dict(os.environ, KLAYOUT_PATH=str(klayout_path), TMPDIR=str(temp), PYTHONDONTWRITEBYTECODE="1")
        argv = [klayout, "-zz", "-r", str(ENTRY), "-rd", f"batch={source}"]
        try:
            done = run(argv, env, TIMEOUT)
        except subprocess.TimeoutExpired:
            raise AreaError(f"KLayout took more than {TIMEOUT} s to draw {_names(batch)}") from None
        except OSError as error:
            raise AreaError(f"KLayout cannot be started ({error}), so {_names(batch)} cannot be drawn") from None
    runs += 1
    if done.returncode != 0:
        raise AreaError(f"KLayout failed with code {done.returncode} drawing {_names(batch)}: {_tail(done)}")

    results = _parse(done.stdout, batch)
    drawn += len(batch)
    failed = [f"{' and '.join(dict.fromkeys(names[key(batch[index])]))} cannot be drawn: {result}"
              for index, result in sorted(results.items()) if isinstance(result, str)]
    kept = {key(batch[index]): result for index, result in results.items() if not isinstance(result, str)}
    if failed:
        _outlines.update(kept)
        raise AreaError("; ".join(failed))
    return kept


def _entry(record):
    """A record as measure.py reads it: its class name and its fields. Its own check runs first, as it costs no run."""
    if not callable(getattr(record, "check", None)):
        raise AreaError(f"{record.name} cannot be drawn: {type(record).__name__} is no primitive record (it has no check)")
    try:
        record.check()
    except (records.RecordError, kit.KitError) as error:
        raise AreaError(f"{record.name} cannot be drawn: {_strip(record, str(error))}") from None
    return {"class": type(record).__name__, "fields": {field.name: getattr(record, field.name) for field in dataclasses.fields(record)}}


def _parse(text, batch):
    """Index -> (width, height) or the reason of a failure, from the lines of measure.py; every record must have one."""
    results = {}
    for line in text.splitlines():
        if not line.startswith(PREFIX + " "):
            continue
        try:
            found = json.loads(line[len(PREFIX) + 1:])
            index = found["index"]
            if not isinstance(index, int) or not 0 <= index < len(batch) or index in results or found["name"] != batch[index].name:
                raise ValueError("index")
            if "error" in found:
                results[index] = str(found["error"]) or "no reason given"
            else:
                width, height = found["width"], found["height"]
                if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in (width, height)):
                    raise ValueError("size")
                results[index] = (float(width), float(height))
        except (ValueError, KeyError, TypeError):
            raise AreaError(f"KLayout printed a line that does not parse: {line!r}") from None
    absent = [batch[index].name for index in range(len(batch)) if index not in results]
    if absent:
        raise AreaError(f"KLayout gave no outline for {', '.join(absent)}: {_tail(text)}")
    return results


def _strip(record, text):
    return text[len(record.name) + 2:] if text.startswith(f"{record.name}: ") else text


def _names(batch):
    names = [record.name for record in batch]
    return ", ".join(names) if len(names) <= 4 else f"{', '.join(names[:4])} and {len(names) - 4} more"


def _tail(done):
    text = done if isinstance(done, str) else (done.stdout or "") + (done.stderr or "")
    lines = [line for line in text.splitlines() if line.strip()]
    return " | ".join(lines[-4:]) or "no output"


# COMMAND LINE
def kind_of(record):
    """The primitive kind of a record, as the design files name it."""
    for kind, cls in records.KINDS.items():
        if cls is type(record) and all(getattr(record, field) == value for field, value in records.FIXED.get(kind, {}).items()):
            return kind
    return type(record).__name__


def _row(label, kind, size, value, indent="  ", width=16):
    outline_text = f"{size[0]:8.3f} x {size[1]:8.3f} um" if size else ""
    return f"{indent + label:<{width}} {kind:<22} {outline_text:<24} {value:10.1f} um2"


def _cell_lines(title, cell, found):
    """The lines of one OTA cell: each part and the sum. Returns the lines and the sum."""
    lines, total = [title], 0.0
    for part, record in cell.parts.items():
        size = found[key(record)]
        lines.append(_row(part, kind_of(record), size, size[0] * size[1]))
        total += size[0] * size[1]
    lines.append(_row("sum", "", None, total))
    return lines, total


def report_ota(cells):
    parts = [record for cell in cells.values() for record in cell.parts.values()]
    found = dict(zip(map(key, parts), outlines(parts)))
    lines, total = [], 0.0
    for name, cell in cells.items():
        cell_lines, cell_total = _cell_lines(f"{name} ({cell.kind})", cell, found)
        lines += cell_lines
        total += cell_total
    lines.append(_row("total", "", None, total, indent=""))
    return lines


def report_bandpass(filter_record, cells, dummy=None):
    capacitors = {}
    for part in records.bandpass.CAPACITORS:
        record = getattr(filter_record, part)
        if dummy:
            record = dataclasses.replace(record, dummy=dummy)
        capacitors[part] = record
    roles = {role: cells[getattr(filter_record, role)] for role in records.bandpass.ROLES}
    wanted = [record for cell in roles.values() for record in cell.parts.values()] + list(capacitors.values())
    found = dict(zip(map(key, wanted), outlines(wanted)))
    lines, ota_total = [], 0.0
    for role, cell in roles.items():
        cell_lines, cell_total = _cell_lines(f"{role} {cell.name} ({cell.kind})", cell, found)
        lines += cell_lines
        ota_total += cell_total
    lines.append("capacitors")
    capacitor_total = 0.0
    for part, record in capacitors.items():
        size = found[key(record)]
        lines.append(_row(part, kind_of(record), size, size[0] * size[1]))
        capacitor_total += size[0] * size[1]
    lines.append(_row("OTA sum", "", None, ota_total, indent=""))
    lines.append(_row("capacitor sum", "", None, capacitor_total, indent=""))
    lines.append(_row("total", "", None, ota_total + capacitor_total, indent=""))
    return lines


def report_primitives(found):
    sizes = outlines(found.values())
    width = max(map(len, found))
    return [_row(name, kind_of(record), size, size[0] * size[1], indent="", width=width) for (name, record), size in zip(found.items(), sizes)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yanora.layout.area",
                                     description="Bounding-box areas of the primitives of a design file, as the layout builder draws them.")
    parser.add_argument("design", help="an OTA design (design/ota.toml), a filter design (design/bandpass.toml) or a primitives design")
    parser.add_argument("--ota", default=str(records.OTA), help="the OTA design whose cells a filter design names")
    parser.add_argument("--dummy", choices=("unit", "strip"), help="the dummy ring of the filter's capacitors")
    options = parser.parse_args(argv)

    # READ THE DESIGN
    try:
        tables = records.read_design(options.design)
        if "bandpass" in tables:
            cells = records.load_ota(options.ota)
            filter_record = records.load_bandpass(options.design, options.ota)
            report, arguments = report_bandpass, (filter_record, cells, options.dummy)
        elif options.dummy:
            raise records.RecordError(f"{options.design}: --dummy applies to a filter design, with a [bandpass] table")
        elif set(tables) & set(records.KINDS):
            report, arguments = report_primitives, (records.load(options.design),)
        else:
            report, arguments = report_ota, (records.load_ota(options.design),)
    except records.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # DRAW AND PRINT
    try:
        lines = report(*arguments)
    except (AreaError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


class _Module(types.ModuleType):
    def __call__(self, record):
        return area(record)


sys.modules[__name__].__class__ = _Module

if __name__ == "__main__":
    sys.exit(main())
