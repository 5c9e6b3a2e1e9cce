import math
import re
import sys

from ..sim import finite
from .common import CELLS, DATA, STUDY_BENCHES, StudyError, check_grid, grid_study, ibias_lines, number, pool, run_log

MODULE = "yanora.study.ota_thd"
DECK = STUDY_BENCHES / "ota_thd.sp"
OUT = DATA / "ota_thd.csv"

# The vector of each cell's output current in the deck
VECTORS = {"ota_loop": "i(vout_loop)", "ota_gain": "i(vout_gain)", "ota_damping": "i(vout_damping)"}
INCLUDES = ("ota_bias", "ota_loop", "ota_gain", "ota_damping")
RATIOS = (0.25, 0.5, 1, 2, 4)

# Differential peak amplitudes in mV, log spaced in eight steps from 10 mV to the 141 mV of the filter's
# THD point and in three from there to 400 mV
AMPLITUDES_MV = (10.0, 13.9, 19.4, 27.0, 37.5, 52.3, 72.8, 101.3, 141.0, 199.6, 282.6, 400.0)

F0 = 1e6
HARMONICS = 9               # above the fundamental, DC not counted
FLOOR = 1e-12               # least fundamental in A; an OTA without gain leaves rounding noise
THD_TOLERANCE = 1e-3        # relative, between ngspice's THD and ours from the printed magnitudes

COLUMNS = ("cell", "corner", "ibias_ratio", "amplitude_mv", "fundamental_ua", "thd_pct", "hd2_pct", "hd3_pct")

TITLE = re.compile(r"^Fourier analysis for (\S+):\s*$")
SUMMARY = re.compile(r"^\s*No\. Harmonics: (\d+), THD: (\S+) %, Gridsize: (\d+), Interpolation Degree: (\d+)\s*$")
HEADING = re.compile(r"^Harmonic\s+Frequency\s+Magnitude\s+Phase\s+Norm\. Mag\s+Norm\. Phase\s*$")
RULE = re.compile(r"^-+(\s+-+){5}\s*$")


class FourierError(StudyError):
    pass


def _skip_blank(lines, index):
    while index < len(lines) and not lines[index].strip():
        index += 1
    return index


def fourier(text, frequency=F0, harmonics=HARMONICS):
    """The magnitudes of DC and each harmonic of every table that ngspice's fourier printed in text, by vector.

    A table must hold exactly DC and harmonics rows at multiples of frequency, and its THD must agree with its rows.
    """
    lines = text.splitlines()
    tables = {}
    index = 0
    while index < len(lines):
        title = TITLE.match(lines[index])
        index += 1
        if not title:
            continue
        vector = title[1].lower()
        if vector in tables:
            raise FourierError(f"the fourier table of {vector} appears twice")

        # summary and heading
        index = _skip_blank(lines, index)
        summary = SUMMARY.match(lines[index]) if index < len(lines) else None
        if not summary:
            raise FourierError(f"{vector}: cannot parse the summary line {lines[index] if index < len(lines) else ''!r}")
        count = int(summary[1])
        if count != harmonics + 1:
            raise FourierError(f"{vector}: {count} rows, not DC and {harmonics} harmonics")
        thd_printed = finite(summary[2], f"{vector} THD", FourierError)
        index = _skip_blank(lines, index + 1)
        if index + 1 >= len(lines) or not HEADING.match(lines[index]) or not RULE.match(lines[index + 1]):
            raise FourierError(f"{vector}: the table heading is missing")
        index += 2

        # rows
        magnitudes = []
        for order in range(count):
            where = f"{vector} harmonic {order}"
            if index >= len(lines):
                raise FourierError(f"{where}: missing")
            fields = lines[index].split()
            if len(fields) != 6:
                raise FourierError(f"{where}: cannot parse {lines[index]!r}")
            if fields[0] != str(order):
                raise FourierError(f"{where}: the row reads harmonic {fields[0]}")
            found = finite(fields[1], where, FourierError)
            if not math.isclose(found, order * frequency, rel_tol=1e-6, abs_tol=1e-3):
                raise FourierError(f"{where}: at {found:g} Hz, not {order * frequency:g} Hz")
            for field in fields[3:]:
                finite(field, where, FourierError)
            magnitude = finite(fields[2], where, FourierError)
            if order > 0 and magnitude < 0:
                raise FourierError(f"{where}: magnitude {magnitude:g} is negative")
            magnitudes.append(magnitude)
            index += 1
        if index < len(lines) and lines[index].strip():
            raise FourierError(f"{vector}: cannot parse {lines[index]!r} after the last harmonic")

        # ngspice's THD against the rows
        if magnitudes[1] > 0:
            ours = 100 * math.sqrt(sum(value ** 2 for value in magnitudes[2:])) / magnitudes[1]
            if not math.isclose(ours, thd_printed, rel_tol=THD_TOLERANCE, abs_tol=1e-6):
                raise FourierError(f"{vector}: THD {thd_printed:g} % printed, {ours:g} % from its rows")
        tables[vector] = magnitudes
    return tables


def distortion(magnitudes, floor=FLOOR):
    """Fundamental in uA and THD, HD2 and HD3 in % of the fundamental, from the magnitudes of DC and the harmonics."""
    first = magnitudes[1]
    if not first >= floor:
        raise FourierError(f"fundamental {first:g} A is under the floor of {floor:g} A")
    return {"fundamental_ua": 1e6 * first,
            "thd_pct": 100 * math.sqrt(sum(value ** 2 for value in magnitudes[2:])) / first,
            "hd2_pct": 100 * magnitudes[2] / first,
            "hd3_pct": 100 * magnitudes[3] / first}


def rows_of_log(text, corner, ratio, amplitude_mv, cells=tuple(VECTORS)):
    """One row a cell from the log of one run."""
    tables = fourier(text)
    rows = []
    for cell in cells:
        vector = VECTORS[cell]
        if vector not in tables:
            raise FourierError(f"no fourier table of {vector}")
        try:
            figures = distortion(tables[vector])
        except FourierError as error:
            raise FourierError(f"{vector}: {error}") from None
        rows.append({"cell": cell, "corner": corner, "ibias_ratio": ratio, "amplitude_mv": amplitude_mv, **figures})
    return rows


def check_rows(rows, cells=tuple(VECTORS), corner_names=("tt", "slow", "fast"), ratios=RATIOS, amplitudes=AMPLITUDES_MV):
    """Every (cell, corner, bias, amplitude) row must be there exactly once, and no other."""
    wanted = {(cell, corner, ratio, amplitude)
              for cell in cells for corner in corner_names for ratio in ratios for amplitude in amplitudes}
    check_grid(rows, ("cell", "corner", "ibias_ratio", "amplitude_mv"), wanted)


def measure(points, lines_by_corner, jobs, parent, cells=None, deck=DECK):
    """Rows of every (corner, ratio, amplitude_mv) point; cells are the files included, the project's by default."""
    cells = cells or [CELLS / f"{name}.spice" for name in INCLUDES]

    def work(point):
        corner, ratio, amplitude_mv = point
        lines = lines_by_corner[corner] + ibias_lines(ratio) + [f".param amplitude={amplitude_mv / 1000:g}"]
        text = run_log(deck, parent, lines, cells)
        return rows_of_log(text, corner, ratio, amplitude_mv)

    results = pool(work, points, jobs)
    return [row for point in points for row in results[point]]


def format_row(row):
    return {**row, "ibias_ratio": f"{row['ibias_ratio']:g}", "amplitude_mv": f"{row['amplitude_mv']:g}",
            **{column: number(row[column]) for column in COLUMNS[4:]}}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return grid_study(MODULE, "THD curves of the OTA cells over amplitude, corner and IBIAS.", OUT, argv,
                      (RATIOS, AMPLITUDES_MV), measure, check_rows, COLUMNS, format_row)


if __name__ == "__main__":
    sys.exit(main())
