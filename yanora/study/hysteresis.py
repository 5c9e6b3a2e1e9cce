import csv
import math
import re
import sys
import tempfile
import time
from pathlib import Path

from .. import kit, records
from ..sim import SimError, finite, parse
from . import q30
from .common import CELLS, CORNER_NAMES, DATA, STUDY_BENCHES, StudyError, arguments, corners, ibias_lines, number, \
    pool, run_log_path, write_csv
from .ota_thd import FourierError, fourier

MODULE = "yanora.study.hysteresis"
DECK = STUDY_BENCHES / "hysteresis.sp"
OUT = DATA / "hysteresis.csv"
INCLUDES = ("ota_bias", "ota_loop", "ota_gain", "ota_damping", "bandpass")

RATIO = 0.97                # drive frequency over the small-signal f0
MOST = 400                  # largest count of periods a step
# A step has settled when OUT's peak-to-peak and fundamental change by under 0.1% in a period. At 0.01% the
# peak-to-peak's sampling on 100 points a period kept small steps from settling, and a copy's step at 0.5x took up
# to the largest count, so the study ran for over an hour and a half.
SETTLE = 1e-3
JUMP_DB = 1.0               # gain change from the step before that counts as a jump
LOOP_DB = 1.0               # up-down difference that counts as a loop
FLOOR_V = 1e-6              # least fundamental at OUT
VECTORS = ("v(out)", "v(xdut.vm)")
FREQUENCY_TOLERANCE = 1e-5  # relative; a set variable keeps 6 digits

COLUMNS = ("case", "corner", "ibias_ratio", "f0_hz", "gain0_db", "frequency_hz", "direction", "step", "input_mv",
           "out_mv", "vm_mv", "gain_db", "thd_pct", "periods", "settled")
FLOATS = ("ibias_ratio", "f0_hz", "gain0_db", "frequency_hz", "input_mv", "out_mv", "vm_mv", "gain_db", "thd_pct")
INTEGERS = ("step", "periods", "settled")

STEP = re.compile(r"^step: amplitude (\S+) frequency (\S+) periods (\S+) settled (\S+) change (\S+)\s*$")


def ramp(start, *legs):
    """Input peaks in mV from start through each (stop, step) leg; every stop must lie a whole count of steps on."""
    values = [float(start)]
    for stop, step in legs:
        base = values[-1]
        count = round((stop - base) / step)
        if count < 1 or not math.isclose(base + count * step, stop, rel_tol=1e-9):
            raise StudyError(f"{stop} mV is not a whole count of {step} mV steps from {base} mV")
        values += [round(base + index * step, 6) for index in range(1, count + 1)]
    return tuple(values)


# INPUT GRIDS
# Rising input peaks in mV by (case, corner, IBIAS ratio). The fine legs span the expected loops (about 20 mV
# wide at 1x and 15 mV at 0.5x) in five and six steps.
GRIDS = {
    ("q10", "tt", 1): ramp(10, (150, 20), (300, 7.5)),
    ("q10", "tt", 0.5): ramp(10, (100, 15), (200, 5)),
    ("q30", "tt", 1): ramp(20, (200, 20), (320, 4)),
    ("q30", "tt", 0.5): ramp(10, (90, 10), (170, 2.5)),
}
CASES = tuple(GRIDS)
# The pool starts the longest runs first (30 and 24 minutes for the q30 cases, under 4 for each q10 case).
RUN_ORDER = (("q30", "tt", 0.5), ("q30", "tt", 1), ("q10", "tt", 0.5), ("q10", "tt", 1))


def sequence(rising):
    """(direction, input peak) of every step: the rising list, then the same list falling, its top twice."""
    rising = tuple(rising)
    return [("up", value) for value in rising] + [("down", value) for value in reversed(rising)]


def describe(point):
    case, corner, ratio = point
    return f"{case} {corner} {ratio:g}x"


# LOG
def _integer(text, where):
    if not re.fullmatch(r"\d+", text):
        raise StudyError(f"{where}: {text!r} is not a whole number")
    return int(text)


def rows_of_log(text, point, rising, source, most=MOST, settle=SETTLE):
    """One row a step from the log of one case; anything missing, garbled or out of place voids the case."""
    case, corner, ratio = point
    small = parse(text, ("f0_hz", "gain0_db", "q0"), source)
    f0 = small["f0_hz"]
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("step:")]
    wanted = sequence(rising)
    if len(starts) != len(wanted):
        raise StudyError(f"{source}: {len(starts)} step lines, not {len(wanted)}")
    try:
        early = fourier("\n".join(lines[:starts[0]]) if starts else text)
    except FourierError as error:
        raise StudyError(f"{source}: before the first step: {error}") from None
    if early:
        raise StudyError(f"{source}: a fourier table comes before the first step line")

    rows = []
    for step, (start, stop, (direction, input_mv)) in enumerate(zip(starts, starts[1:] + [len(lines)], wanted), 1):
        where = f"{source}: step {step}"
        match = STEP.match(lines[start])
        if not match:
            raise StudyError(f"{where}: cannot parse {lines[start]!r}")
        amplitude = finite(match[1], f"{where} amplitude", StudyError)
        frequency = finite(match[2], f"{where} frequency", StudyError)
        periods = _integer(match[3], f"{where} periods")
        settled = _integer(match[4], f"{where} settled")
        change = finite(match[5], f"{where} change", StudyError)

        # step line against the grid
        if not math.isclose(1000 * amplitude, input_mv, rel_tol=1e-6):
            raise StudyError(f"{where}: input {1000 * amplitude:g} mV, not the grid's {input_mv:g} mV")
        if not math.isclose(frequency, RATIO * f0, rel_tol=FREQUENCY_TOLERANCE):
            raise StudyError(f"{where}: drive at {frequency:g} Hz, not {RATIO:g} of f0 {f0:g} Hz")
        if not 1 <= periods <= most:
            raise StudyError(f"{where}: {periods} periods, outside 1 to {most}")
        if settled == 1 and not (periods >= 2 and change < settle):
            raise StudyError(f"{where}: settled after {periods} periods with a change of {change:g}")
        if settled == 0 and periods != most:
            raise StudyError(f"{where}: unsettled after {periods} periods, not {most}")
        if settled not in (0, 1):
            raise StudyError(f"{where}: settled reads {settled}")

        # fourier tables
        try:
            tables = fourier("\n".join(lines[start + 1:stop]), frequency)
        except FourierError as error:
            raise StudyError(f"{where}: {error}") from None
        for vector in VECTORS:
            if vector not in tables:
                raise StudyError(f"{where}: no fourier table of {vector}")
        out = tables["v(out)"]
        if not out[1] >= FLOOR_V:
            raise StudyError(f"{where}: the fundamental at OUT, {out[1]:g} V, is under {FLOOR_V:g} V")
        rows.append({"case": case, "corner": corner, "ibias_ratio": ratio, "f0_hz": f0,
                     "gain0_db": small["gain0_db"], "q0": small["q0"], "frequency_hz": frequency,
                     "direction": direction, "step": step, "input_mv": input_mv, "out_mv": 1000 * out[1],
                     "vm_mv": 1000 * tables["v(xdut.vm)"][1], "gain_db": 20 * math.log10(out[1] / amplitude),
                     "thd_pct": 100 * math.sqrt(sum(value ** 2 for value in out[2:])) / out[1],
                     "periods": periods, "settled": settled})
    return rows


# CHECKS
def check_rows(rows, grids=GRIDS):
    """Every case of grids must hold exactly its steps in order, at one f0 and one drive frequency, and no other."""
    by_case = {}
    for row in rows:
        point = (row["case"], row["corner"], row["ibias_ratio"])
        if point not in grids:
            raise StudyError(f"row of {row['case']} {row['corner']} {row['ibias_ratio']:g}x is none of the study's")
        by_case.setdefault(point, []).append(row)
    for point, rising in grids.items():
        found = by_case.get(point, [])
        wanted = sequence(rising)
        if len(found) != len(wanted):
            raise StudyError(f"{describe(point)}: {len(found)} steps, not {len(wanted)}")
        first = found[0]
        if not math.isclose(first["frequency_hz"], RATIO * first["f0_hz"], rel_tol=FREQUENCY_TOLERANCE):
            raise StudyError(f"{describe(point)}: drive at {first['frequency_hz']:g} Hz, not {RATIO:g} of f0")
        for step, (row, (direction, input_mv)) in enumerate(zip(found, wanted), 1):
            where = f"{describe(point)} step {step}"
            if row["step"] != step or row["direction"] != direction or \
                    not math.isclose(row["input_mv"], input_mv, rel_tol=1e-6):
                raise StudyError(f"{where}: reads {row['direction']} step {row['step']} at {row['input_mv']:g} mV, "
                                 f"not {direction} at {input_mv:g} mV")
            for column in ("f0_hz", "gain0_db", "frequency_hz"):
                if row[column] != first[column]:
                    raise StudyError(f"{where}: {column} {row[column]:g}, not the case's {first[column]:g}")
            if row["settled"] not in (0, 1) or not 1 <= row["periods"] <= MOST:
                raise StudyError(f"{where}: settled {row['settled']} after {row['periods']} periods")


def format_row(row):
    text = {column: row[column] for column in COLUMNS}
    text["ibias_ratio"] = f"{row['ibias_ratio']:g}"
    text["input_mv"] = f"{row['input_mv']:g}"
    for column in ("f0_hz", "gain0_db", "frequency_hz", "out_mv", "vm_mv", "gain_db", "thd_pct"):
        text[column] = number(row[column])
    return text


def load(path, grids=GRIDS):
    """The rows of a study CSV, typed, after the checks of a fresh run; fails naming the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror})") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith(f"# generated by {MODULE} "):
        raise StudyError(f"{path}:1: the first line does not name {MODULE}")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None:
        raise StudyError(f"{path}:2: no header")
    missing = [column for column in COLUMNS if column not in header]
    if missing or len(header) != len(COLUMNS):
        raise StudyError(f"{path}:2: the header lacks {', '.join(missing) or 'nothing'} and holds "
                         f"{len(header)} columns, not {len(COLUMNS)}")
    rows = []
    for line, fields in enumerate(reader, 3):
        where = f"{path}:{line}"
        if len(fields) != len(header):
            raise StudyError(f"{where}: {len(fields)} fields, not {len(header)}")
        raw = dict(zip(header, fields))
        row = {}
        for column in COLUMNS:
            if column in FLOATS:
                row[column] = finite(raw[column], f"{where}: {column}", StudyError)
            elif column in INTEGERS:
                row[column] = _integer(raw[column], f"{where}: {column}")
            else:
                row[column] = raw[column]
        if row["corner"] not in CORNER_NAMES or row["direction"] not in ("up", "down"):
            raise StudyError(f"{where}: corner {row['corner']!r} or direction {row['direction']!r} is unknown")
        rows.append(row)
    try:
        check_rows(rows, grids)
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None
    return rows


# SUMMARY
def summary(rows):
    """Printed lines for each case: the small-signal figures, the widest up-down difference, the loop and the jumps."""
    by_case = {}
    for row in rows:
        by_case.setdefault((row["case"], row["corner"], row["ibias_ratio"]), []).append(row)
    printed = []
    for point, found in by_case.items():
        count = len(found) // 2
        up, down = found[:count], found[count:][::-1]
        widest = max(range(count), key=lambda index: abs(up[index]["gain_db"] - down[index]["gain_db"]))
        width = up[widest]["gain_db"] - down[widest]["gain_db"]
        unsettled = sum(1 for row in found if not row["settled"])
        first = found[0]
        q0 = f", Q {first['q0']:.2f}" if "q0" in first else ""
        printed.append(f"{describe(point)}: f0 {first['f0_hz'] / 1e6:.4f} MHz{q0}, peak gain {first['gain0_db']:+.2f} dB, "
                       f"drive {first['frequency_hz'] / 1e6:.4f} MHz, {len(found)} steps, {unsettled} unsettled")
        printed.append(f"  widest up-down difference {width:+.3f} dB at {up[widest]['input_mv']:g} mV "
                       f"(up {up[widest]['gain_db']:+.3f} dB, down {down[widest]['gain_db']:+.3f} dB), "
                       f"loop {'present' if abs(width) > LOOP_DB else 'absent'}")
        for before, row in zip(found, found[1:]):
            change = row["gain_db"] - before["gain_db"]
            if abs(change) > JUMP_DB:
                printed.append(f"  jump at {row['direction']} step {row['step']}, {before['input_mv']:g} mV to "
                               f"{row['input_mv']:g} mV: {before['gain_db']:+.2f} dB to {row['gain_db']:+.2f} dB "
                               f"after {row['periods']} periods (the step before took {before['periods']})")
    return printed


# RUNS
def measure(points, lines_by_corner, jobs, parent, cells, grids=GRIDS, most=MOST, settle=SETTLE, deck=DECK):
    """Rows of every (case, corner, ratio) point, one ngspice run each; cells gives the files included by case."""
    def work(point):
        case, corner, ratio = point
        control = [".control",
                   f"set hysteresis_amplitudes = ( {' '.join(f'{value / 1000:g}' for value in grids[point])} )",
                   f"set hysteresis_ratio = {RATIO:g}",
                   f"set hysteresis_most = {most}",
                   f"set hysteresis_settle = {settle:g}",
                   ".endc"]
        log = run_log_path(deck, parent, lines_by_corner[corner] + ibias_lines(ratio) + control, cells[case],
                           prefix=f"{case}_{corner}_{ratio:g}x")
        return rows_of_log(log.read_text(), point, grids[point], log, most, settle)

    results = pool(work, points, jobs)
    return [row for point in points for row in results[point]]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = arguments("The filter's gain over stepped input peaks at 0.97 f0, rising and falling, at Q = 10 and on "
                     "the Q = 30 study copy.", OUT, argv)
    start = time.monotonic()
    try:
        lines = corners()
        args.runs.mkdir(parents=True, exist_ok=True)
        parent = Path(tempfile.mkdtemp(prefix="hysteresis-", dir=args.runs))
        cells = {"q10": [CELLS / f"{name}.spice" for name in INCLUDES], "q30": q30.build(parent / "q30")}
        rows = measure(RUN_ORDER, lines, args.jobs, parent, cells)
        rows.sort(key=lambda row: CASES.index((row["case"], row["corner"], row["ibias_ratio"])))
        check_rows(rows)
    except (StudyError, SimError, records.RecordError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_csv(args.out, MODULE, argv, COLUMNS, [format_row(row) for row in rows])
    for line in summary(rows):
        print(line)
    print(f"{args.out}: {len(rows)} rows from {len(CASES)} runs in {time.monotonic() - start:.0f} s, "
          f"run folders in {parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
