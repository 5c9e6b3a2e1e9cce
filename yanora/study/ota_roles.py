import math
import sys
import tempfile
import time

from .. import kit, records
from ..sim import SimError, parse
from .common import CELLS, DATA, STUDY_BENCHES, StudyError, arguments, corners, ibias_lines, number, pool, run_log, write_csv

MODULE = "yanora.study.ota_roles"
DECK = STUDY_BENCHES / "ota_roles.sp"
OUT = DATA / "ota_roles.csv"

INCLUDES = ("ota_bias", "ota_loop", "ota_gain", "ota_damping")
RATIOS = (0.25, 0.5, 1, 2, 4)
FREQUENCIES_HZ = (0.8e6, 0.9e6, 1.0e6, 1.1e6, 1.2e6, 1.3e6, 1.4e6)
FREQUENCY_TOLERANCE = 1e-6  # relative, between the frequency asked for and the one ngspice ran

FIGURES = ("gm2_us", "gm3_us", "gm4_us", "gm5_us",
           "theta_p_deg", "theta4_deg", "theta5_deg",
           "gout_loop_ns", "gout_gain_ns", "gout_damping_ns",
           "cout_loop_ff", "cout_gain_ff", "cout_damping_ff",
           "cin_loop_inp_ff", "cin_loop_inn_ff", "cin_damping_inn_ff",
           "gin_loop_inp_ns", "gin_loop_inn_ns", "gin_damping_inn_ns")
COLUMNS = ("corner", "ibias_ratio", "frequency_hz", *FIGURES)


def row_of_log(text, corner, ratio, frequency, source="log"):
    """The row of one run: every figure printed once as a finite number, at the frequency asked for."""
    try:
        found = parse(text, ("f_hz", *FIGURES), source)
    except SimError as error:
        raise StudyError(str(error)) from None
    if not math.isclose(found["f_hz"], frequency, rel_tol=FREQUENCY_TOLERANCE):
        raise StudyError(f"{source}: ran at {found['f_hz']:.9g} Hz, not {frequency:.9g} Hz")
    return {"corner": corner, "ibias_ratio": ratio, "frequency_hz": frequency,
            **{name: found[name] for name in FIGURES}}


def check_rows(rows, corner_names=("tt", "slow", "fast"), ratios=RATIOS, frequencies=FREQUENCIES_HZ):
    """Every (corner, bias, frequency) row must be there exactly once, and no other."""
    wanted = {(corner, ratio, frequency) for corner in corner_names for ratio in ratios for frequency in frequencies}
    seen = set()
    for row in rows:
        key = (row["corner"], row["ibias_ratio"], row["frequency_hz"])
        if key in seen:
            raise StudyError(f"row {' '.join(map(str, key))} appears twice")
        if key not in wanted:
            raise StudyError(f"row {' '.join(map(str, key))} is none of the study's")
        seen.add(key)
    missing = sorted(wanted - seen, key=str)
    if missing:
        shown = ", ".join(" ".join(map(str, key)) for key in missing[:5])
        raise StudyError(f"{len(missing)} rows are missing: {shown}{' ...' if len(missing) > 5 else ''}")


def frequency_line(frequency):
    return f".param f_ac={frequency:.9g}"


def measure(points, lines_by_corner, jobs, parent, cells=None, deck=DECK):
    """Rows of every (corner, ratio, frequency) point; cells are the files included, the project's by default."""
    cells = cells or [CELLS / f"{name}.spice" for name in INCLUDES]

    def work(point):
        corner, ratio, frequency = point
        lines = lines_by_corner[corner] + ibias_lines(ratio) + [frequency_line(frequency)]
        return row_of_log(run_log(deck, parent, lines, cells), corner, ratio, frequency)

    results = pool(work, points, jobs)
    return [results[point] for point in points]


def format_row(row):
    return {"corner": row["corner"], "ibias_ratio": f"{row['ibias_ratio']:g}", "frequency_hz": f"{row['frequency_hz']:.0f}",
            **{name: number(row[name]) for name in FIGURES}}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = arguments("Gm, excess phase and admittances of the OTA cells in their filter roles, over corner, IBIAS "
                     "and frequency.", OUT, argv)
    start = time.monotonic()
    try:
        lines = corners()
        points = [(corner, ratio, frequency) for corner in lines for ratio in RATIOS for frequency in FREQUENCIES_HZ]
        args.runs.mkdir(parents=True, exist_ok=True)
        parent = tempfile.mkdtemp(prefix="ota_roles-", dir=args.runs)
        rows = measure(points, lines, args.jobs, parent)
        check_rows(rows, corner_names=tuple(lines))
    except (StudyError, SimError, records.RecordError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_csv(args.out, MODULE, argv, COLUMNS, [format_row(row) for row in rows])
    print(f"{args.out}: {len(rows)} rows from {len(points)} runs in {time.monotonic() - start:.0f} s, run folders in {parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
