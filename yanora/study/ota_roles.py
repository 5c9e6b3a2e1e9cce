import math
import sys

from ..sim import SimError, parse
from .common import CELLS, DATA, STUDY_BENCHES, StudyError, check_grid, grid_study, ibias_lines, number, pool, run_log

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
    check_grid(rows, ("corner", "ibias_ratio", "frequency_hz"), wanted)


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
    return grid_study(MODULE, "Gm, excess phase and admittances of the OTA cells in their filter roles, over corner, "
                      "IBIAS and frequency.", OUT, argv, (RATIOS, FREQUENCIES_HZ), measure, check_rows, COLUMNS,
                      format_row)


if __name__ == "__main__":
    sys.exit(main())
