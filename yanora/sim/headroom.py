import os
import re
import sys
from itertools import product
from pathlib import Path

from .ngspice import finite

INSTANCES = ("loop", "gain", "damping", "bias")
POINTS = set(product((-1, 1), repeat=3))

POINT = re.compile(r"^headroom point inp (-?1) inn (-?1) out (-?1)$")
END = "headroom end"
TRIMMED = "headroom trimmed"
# show prints each device as four lines: its name, its model, vds and vdss. Only the kit MOS
# have the two values, and every other device prints UNSET for both.
DEVICE = re.compile(r"^(\S+):$")
MODEL = re.compile(r"^\s+model\s+=\s+(\S+)$")
VALUE = re.compile(r"^\s+(vds|vdss)\s+(\S+)$")
MOS = re.compile(r":sg13g2_hv_[np]mos_psp$")
UNSET = "?????????"


class HeadroomError(Exception):
    pass


def _table(lines, start, source):
    """The MOS rows of one show table from lines[start] to its end line: (device, vds, vdss)."""
    rows = []
    number = start
    while number < len(lines) and lines[number].strip() != END:
        where = f"{source}, line {number + 1}"
        block = lines[number:number + 4]
        device = DEVICE.match(block[0])
        if device is None or len(block) < 4:
            raise HeadroomError(f"{where}: cannot parse {lines[number].strip()!r}")
        model = MODEL.match(block[1])
        values = [VALUE.match(line) for line in block[2:]]
        if model is None or None in values or [value[1] for value in values] != ["vds", "vdss"]:
            raise HeadroomError(f"{where}: device {device[1]} is not followed by its model, vds and vdss")
        texts = [value[2] for value in values]
        if MOS.search(model[1]):
            rows.append((device[1], *(abs(finite(text, f"{where}, {device[1]}", HeadroomError)) for text in texts)))
        elif texts != [UNSET, UNSET]:
            raise HeadroomError(f"{where}: {device[1]} of model {model[1]} prints vds but is no kit MOS")
        number += 4
    if number == len(lines):
        raise HeadroomError(f"{source}: the table from line {start} has no '{END}' line")
    return rows


def tables(text, source="log"):
    """Every table of the log, by its point (inp, inn, out signs)."""
    lines = text.splitlines()
    found = {}
    for number, line in enumerate(lines):
        point = POINT.match(line.strip())
        if point is None:
            continue
        key = tuple(int(sign) for sign in point.groups())
        if key in found:
            raise HeadroomError(f"{source}, line {number + 1}: point {key} appears twice")
        found[key] = _table(lines, number + 1, source)
    if not found:
        raise HeadroomError(f"{source} holds no headroom table")
    missing = sorted(POINTS - set(found))
    if missing:
        raise HeadroomError(f"{source} misses {len(missing)} of 8 points: {missing}")
    return found


def headroom(text, source="log"):
    """name -> (smallest |vds| - |vdss| in mV, its device, its point)."""
    found = tables(text, source)
    result = {}
    for name in INSTANCES:
        prefix = f"n.x{name}."
        devices = None
        least = None
        for point, rows in sorted(found.items()):
            mine = [row for row in rows if row[0].startswith(prefix)]
            if not mine:
                raise HeadroomError(f"{source}: instance x{name} has no MOS at point {point}")
            names = sorted(row[0] for row in mine)
            if devices is not None and names != devices:
                raise HeadroomError(f"{source}: instance x{name} lists other devices at point {point}")
            devices = names
            for device, vds, vdss in mine:
                margin = 1000 * (vds - vdss)
                if least is None or margin < least[0]:
                    least = (margin, device, point)
        result[name] = least
    return result


def trimmed(text, source="log"):
    """(smallest |vds| - |vdss| in mV, its device) over the one table of the tune bench."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == TRIMMED]
    if not starts:
        raise HeadroomError(f"{source} holds no '{TRIMMED}' table")
    if len(starts) > 1:
        raise HeadroomError(f"{source}, line {starts[1] + 1}: a second '{TRIMMED}' table")
    rows = _table(lines, starts[0] + 1, source)
    if not rows:
        raise HeadroomError(f"{source}: the '{TRIMMED}' table holds no kit MOS")
    return min((1000 * (vds - vdss), device) for device, vds, vdss in rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    single = argv[:1] == ["--single"]
    if single:
        argv = argv[1:]
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("error: give a log, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if not log.is_file():
            raise HeadroomError(f"{log} does not exist")
        text = log.read_text(errors="replace")
        result = trimmed(text, str(log)) if single else headroom(text, str(log))
    except HeadroomError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if single:
        margin, device = result
        print(f"headroom_mv = {margin:.3f}")
        print(f"  least in {device}")
        return 0

    for name, (margin, device, point) in result.items():
        side = dict(zip(("inp", "inn", "out"), ("high" if sign > 0 else "low" for sign in point)))
        print(f"headroom_{name}_mv = {margin:.3f}")
        print(f"  x{name}: least in {device} with inp {side['inp']}, inn {side['inn']}, out {side['out']}")
    print(f"headroom_mv = {min(margin for margin, _, _ in result.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
