import argparse
import math
import os
import re
import sys
import tempfile
import time
from collections import namedtuple
from pathlib import Path

import numpy

from .. import kit, records
from ..model import predict
from ..model.curves import read_table
from ..sim import SimError, finite, parse, run
from . import ota_roles, q30
from .common import CELLS, DATA, ROOT, RUNS, STUDY_BENCHES, StudyError, check_grid, corners, ibias_lines, number, pool, write_csv

MODULE = "yanora.study.tau_q"
DECK = STUDY_BENCHES / "tau_q.sp"
OUT = DATA / "tau_q_ac.csv"
ROLES_OUT = DATA / "q30_roles.csv"

INCLUDES = ("ota_bias", "ota_loop", "ota_gain", "ota_damping", "bandpass")
CASES = (("q10", "tt", 1), ("q10", "slow", 1), ("q10", "fast", 1),
         ("q30", "tt", 0.5), ("q30", "slow", 0.5), ("q30", "fast", 0.5), ("q30", "tt", 1))
# The copy's f0 at half bias lies near 0.81 MHz at tt and 0.67 MHz at slow, below the role study's lowest
# frequency, so its roles run from 0.6 MHz.
ROLE_FREQUENCIES_HZ = (0.6e6, 0.7e6, *ota_roles.FREQUENCIES_HZ)
ROLE_POINTS = tuple((corner, ratio) for case, corner, ratio in CASES if case == "q30")

FIGURES = ("f0_hz", "q", "gain_db")
GRID_POINTS = 80
GRID_HEADER = re.compile(r"^Index\s+frequency\s+tau_q_re\s+tau_q_im\s*$")
RESIDUAL_LIMIT = 0.01       # largest relative misfit of the biquad on its band
MIN_POINTS = 5              # in the -3 dB band, for five unknowns
SLOPE_LIMIT = 1.0           # rad of lag per unit of f over the peak's
SLOPE_STEPS = 30
SLOPE_SETTLED = 1e-13       # rad

COLUMNS = ("case", "corner", "ibias_ratio", "f0_hz", "q_3db", "gain_db", "f0_fit_hz", "q_fit", "gain_fit_db", "residual")
NUMBERS = COLUMNS[2:]

Fit = namedtuple("Fit", "f0_hz q gain_db lag_deg delay_s residual points")


class FitError(StudyError):
    pass


# BIQUAD FIT
def _turned(x, inverse, weight, slope):
    """The real and imaginary rows of 1/H turned back by a lag rising as slope (x - 1), one column each for the
    cosine and the sine of the lag at x = 1."""
    turned = inverse * numpy.exp(-1j * slope * (x - 1))
    return weight * numpy.vstack([numpy.column_stack([turned.real, turned.imag]),
                                  numpy.column_stack([turned.imag, -turned.real])])


def fit_biquad(frequencies_hz, responses, limit=RESIDUAL_LIMIT):
    """f0, Q, peak gain and lag, and largest relative residual of H = c s / (s^2 + a s + b) fitted to the -3 dB band
    of responses, with a and b real and c of a lag that rises linearly with frequency.

    The band is the run of points at or above 1/sqrt(2) of the highest. It must hold MIN_POINTS or more with a point
    under it at each end, and a residual above limit fails. c carries the lag of gm4, which turns the response without
    changing |H|, and in the filter it is nearly proportional to frequency. With c of one phase, the 0.16 degree that
    it changes across the band of the Q = 30 copy at tt and half bias raised the fitted Q by 0.35%.

    For a given lag, 1/H = s/c + a/c + b/(c s) is linear in 1/|c|, a/|c| and b/|c|, and the misfit of the linear
    least-squares fit is a quadratic form in the cosine and sine of the lag at the highest point, so that lag is the
    eigenvector of its least eigenvalue. The lag's slope is found by Gauss-Newton steps from zero. Each point
    is weighted by |H|, so the fit minimises the relative misfit.
    """
    frequencies = numpy.asarray(frequencies_hz, dtype=float)
    values = numpy.asarray(responses, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != values.shape:
        raise FitError(f"{frequencies.size} frequencies for {values.size} responses")
    if not (numpy.all(numpy.isfinite(frequencies)) and numpy.all(numpy.isfinite(values))):
        raise FitError("a frequency or response is not finite")
    if frequencies.size < 3 or frequencies[0] <= 0 or numpy.any(numpy.diff(frequencies) <= 0):
        raise FitError("the frequencies must be three or more, positive and rising")

    # -3 dB band
    magnitudes = numpy.abs(values)
    top = int(numpy.argmax(magnitudes))
    if top in (0, frequencies.size - 1):
        raise FitError(f"the response is highest at {frequencies[top]:.7g} Hz, an end of the points, so it has no peak "
                       f"inside them")
    band = numpy.nonzero(magnitudes >= magnitudes[top] / math.sqrt(2))[0]
    if band[0] == 0 or band[-1] == frequencies.size - 1:
        raise FitError("the -3 dB band reaches an end of the points")
    if band[-1] - band[0] + 1 != band.size:
        raise FitError("the points at or above -3 dB are not one run, so the response has more than one peak")
    if band.size < MIN_POINTS:
        raise FitError(f"the -3 dB band holds {band.size} points, fewer than {MIN_POINTS}")

    # least squares
    # The frequencies are scaled by that of the highest point, to keep the columns of one order. The real parts of
    # 1/H turned back by the lag give a/|c|, the imaginary parts 1/|c| and b/|c|.
    x = frequencies[band] / frequencies[top]
    inverse = 1 / values[band]
    weight = numpy.concatenate([magnitudes[band]] * 2)[:, None]
    zeros, ones = numpy.zeros_like(x), numpy.ones_like(x)
    model = weight * numpy.vstack([numpy.column_stack([zeros, ones, zeros]), numpy.column_stack([x, zeros, -1 / x])])
    basis, _, _ = numpy.linalg.svd(model, full_matrices=False)

    def least(slope):
        turned = _turned(x, inverse, weight, slope)
        left = turned - basis @ (basis.T @ turned)
        return numpy.linalg.eigh(left.T @ left)[1][:, 0], left

    # Gauss-Newton steps on the slope, each with the lag at the highest point held
    slope = 0.0
    for _ in range(SLOPE_STEPS):
        phase, left = least(slope)
        turning = _turned(x, -1j * (x - 1) * inverse, weight, slope)
        change = turning @ phase - basis @ (basis.T @ (turning @ phase))
        step = -float(change @ (left @ phase)) / float(change @ change)
        slope += step
        if abs(step) <= SLOPE_SETTLED:
            break
    else:
        raise FitError(f"the lag's slope still moved by {step:.3g} rad in the last of {SLOPE_STEPS} steps")
    if abs(slope) > SLOPE_LIMIT:
        raise FitError(f"the lag of c rises by {slope:.4g} rad per unit of f over the peak's, more than {SLOPE_LIMIT:g}")
    phase, _ = least(slope)
    turned = _turned(x, inverse, weight, slope)
    (rise, real, pole), *_ = numpy.linalg.lstsq(model, turned @ phase, rcond=None)
    if real < 0:
        phase, rise, real, pole = -phase, -rise, -real, -pole
    if not (rise > 0 and real > 0 and pole > 0):
        raise FitError(f"the fit is no bandpass biquad (1/|c|, a/|c| and b/|c| scaled: {rise:.4g}, {real:.4g}, "
                       f"{pole:.4g})")

    lag = math.atan2(phase[1], phase[0])
    fitted = numpy.exp(-1j * (lag + slope * (x - 1))) / (real + 1j * (rise * x - pole / x))
    residual = float(numpy.max(numpy.abs(fitted - values[band]) / magnitudes[band]))
    if not residual <= limit:
        raise FitError(f"the biquad misses the band by up to {residual:.3g} of |H|, more than {limit:g}")
    return Fit(f0_hz=float(frequencies[top] * math.sqrt(pole / rise)), q=float(math.sqrt(rise * pole) / real),
               gain_db=float(-20 * math.log10(real)), lag_deg=math.degrees(lag),
               delay_s=float(slope / (2 * math.pi * frequencies[top])), residual=residual, points=int(band.size))


# LOG OF A RUN
def grid_of_log(text, source="log", points=GRID_POINTS):
    """Frequencies and complex v(out) of the printed grid table; every point once, in order, as finite numbers."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if GRID_HEADER.match(line)]
    if len(starts) != 1:
        raise StudyError(f"{source}: holds {len(starts)} grid tables, not one")
    frequencies, responses = [], []
    for line_number, line in enumerate(lines[starts[0] + 1:], start=starts[0] + 2):
        fields = line.split()
        if fields and set(line.strip()) == {"-"}:
            continue
        if not fields or not fields[0].isdigit():
            break
        where = f"{source} line {line_number}"
        if len(fields) != 4:
            raise StudyError(f"{where}: has {len(fields)} fields, not 4")
        if int(fields[0]) != len(frequencies):
            raise StudyError(f"{where}: holds point {fields[0]}, not {len(frequencies)}")
        frequency, real, imaginary = (finite(field, where, StudyError) for field in fields[1:])
        frequencies.append(frequency)
        responses.append(complex(real, imaginary))
    if len(frequencies) != points:
        raise StudyError(f"{source}: the grid table holds {len(frequencies)} points, not {points}")
    return numpy.array(frequencies), numpy.array(responses)


def row_of_log(text, case, corner, ratio, source="log"):
    """The row of one case: the printed peak figures and the biquad fitted to the grid."""
    try:
        found = parse(text, FIGURES, source)
    except SimError as error:
        raise StudyError(str(error)) from None
    frequencies, responses = grid_of_log(text, source)
    try:
        fit = fit_biquad(frequencies, responses)
    except FitError as error:
        raise FitError(f"{source}: {error}") from None
    return {"case": case, "corner": corner, "ibias_ratio": ratio, "f0_hz": found["f0_hz"], "q_3db": found["q"],
            "gain_db": found["gain_db"], "f0_fit_hz": fit.f0_hz, "q_fit": fit.q, "gain_fit_db": fit.gain_db,
            "residual": fit.residual}


# RUNS
def measure_cases(cases, lines_by_corner, cells_by_case, jobs, parent):
    """Rows of every (case, corner, ratio); cells_by_case gives the files that each case includes."""
    def work(point):
        case, corner, ratio = point
        own = Path(tempfile.mkdtemp(prefix=f"{case}-{corner}-", dir=parent))
        run(DECK, FIGURES, own, lines_by_corner[corner] + ibias_lines(ratio), cells_by_case[case])
        logs = list(own.glob("*/run.log"))
        if len(logs) != 1:
            raise StudyError(f"{own} holds {len(logs)} run logs, not one")
        return row_of_log(logs[0].read_text(), case, corner, ratio, logs[0])

    results = pool(work, cases, jobs)
    return [results[point] for point in cases]


def measure_roles(lines_by_corner, cells, jobs, parent):
    """Role rows of the copy's OTA cells at each of its cases' corners and ratios, over ROLE_FREQUENCIES_HZ."""
    points = [(corner, ratio, frequency) for corner, ratio in ROLE_POINTS for frequency in ROLE_FREQUENCIES_HZ]
    rows = ota_roles.measure(points, lines_by_corner, jobs, parent, cells=cells)
    check_grid(rows, ("corner", "ibias_ratio", "frequency_hz"), set(points))
    return rows


# CSV
def format_row(row):
    return {"case": row["case"], "corner": row["corner"], "ibias_ratio": f"{row['ibias_ratio']:g}",
            **{name: number(row[name]) for name in NUMBERS[1:]}}


def load(path=OUT):
    """The rows of tau_q_ac.csv by (case, corner, ibias_ratio); every case of the study once, each figure finite."""
    path = Path(path)
    rows = {}
    for where, fields in read_table(path, COLUMNS, StudyError):
        key = (fields["case"], fields["corner"], finite(fields["ibias_ratio"], f"{where}: ibias_ratio", StudyError))
        if key not in CASES:
            raise StudyError(f"{where}: {key[0]} {key[1]} {key[2]:g}x is none of the study's cases")
        if key in rows:
            raise StudyError(f"{where}: {key[0]} {key[1]} {key[2]:g}x appears twice")
        rows[key] = {"case": key[0], "corner": key[1], "ibias_ratio": key[2],
                     **{name: finite(fields[name], f"{where}: {name}", StudyError) for name in NUMBERS[1:]}}
    missing = [f"{case} {corner} {ratio:g}x" for case, corner, ratio in CASES if (case, corner, ratio) not in rows]
    if missing:
        raise StudyError(f"{path}: lacks the cases {', '.join(missing)}")
    return rows


def write_checked(path, argv, columns, rows, check):
    """Write rows beside path, read them back with check, and only then put the file in place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draft = path.with_name(f".{path.name}.draft")
    write_csv(draft, MODULE, argv, columns, rows)
    try:
        check(draft)
    except Exception:
        draft.unlink()
        raise
    os.replace(draft, path)


def check_roles_file(path):
    try:
        tables = predict.load_roles(path)
    except predict.PredictionError as error:
        raise StudyError(str(error)) from None
    wanted = {(corner, float(ratio)) for corner, ratio in ROLE_POINTS}
    if set(tables) != wanted:
        raise StudyError(f"{path}: load_roles reads {sorted(tables)}, not {sorted(wanted)}")
    for key, (frequencies, _) in tables.items():
        if list(frequencies) != sorted(ROLE_FREQUENCIES_HZ):
            raise StudyError(f"{path}: load_roles reads {key[0]} {key[1]:g}x at other frequencies")


# SCRIPT
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="The filter's and its Q = 30 copy's .ac figures and fitted Q, and the "
                                     "copy's OTA role figures, for the tau_Q proof.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default 2)")
    parser.add_argument("--out", type=Path, default=OUT, help=f"CSV of the cases (default {OUT.relative_to(ROOT)})")
    parser.add_argument("--roles-out", type=Path, default=ROLES_OUT,
                        help=f"CSV of the copy's roles (default {ROLES_OUT.relative_to(ROOT)})")
    parser.add_argument("--runs", type=Path, default=RUNS, help="parent of the run folders")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        lines = corners()
        args.runs.mkdir(parents=True, exist_ok=True)
        parent = Path(tempfile.mkdtemp(prefix="tau_q-", dir=args.runs))
        copy = q30.build(parent / "q30")
        cells = {"q10": [CELLS / f"{name}.spice" for name in INCLUDES], "q30": copy}
        rows = measure_cases(CASES, lines, cells, args.jobs, parent)
        roles = measure_roles(lines, [path for path in copy if path.stem in ota_roles.INCLUDES], args.jobs, parent)
        write_checked(args.roles_out, argv, ota_roles.COLUMNS, [ota_roles.format_row(row) for row in roles],
                      check_roles_file)
        write_checked(args.out, argv, COLUMNS, [format_row(row) for row in rows], load)
    except (StudyError, SimError, records.RecordError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'case':5} {'corner':6} {'IBIAS':>5} {'f0 (MHz)':>9} {'q_3db':>7} {'q_fit':>7} {'gain (dB)':>9} {'residual':>9}")
    for row in rows:
        print(f"{row['case']:5} {row['corner']:6} {row['ibias_ratio']:>4g}x {row['f0_hz'] / 1e6:9.4f} {row['q_3db']:7.3f} "
              f"{row['q_fit']:7.3f} {row['gain_db']:+9.3f} {row['residual']:9.2e}")
    print(f"{args.out}: {len(rows)} cases, {args.roles_out}: {len(roles)} rows, in {time.monotonic() - start:.0f} s, "
          f"run folders in {parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
