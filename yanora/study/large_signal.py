import math
import re
import sys
import tempfile
import time

from .. import kit, records
from ..model.curves import read_table
from ..sim import SimError, finite, parse
from .common import CELLS, DATA, STUDY_BENCHES, StudyError, arguments, corners, ibias_lines, number, pool, run_log_path, \
    write_csv
from .ota_thd import FourierError, fourier

MODULE = "yanora.study.large_signal"
DECK = STUDY_BENCHES / "large_signal.sp"
OUT = DATA / "large_signal.csv"

INCLUDES = ("ota_bias", "ota_loop", "ota_gain", "ota_damping", "bandpass")
BIASES = ("nominal", "trimmed")
LEVELS_MVRMS = (30, 100, 150)
DIRECTIONS = ("up", "down")

# The deck's grid in ratios of the small-signal f0, rising; the falling branch takes the same points back
RATIOS = tuple(round(0.900 + 0.005 * index, 3) for index in range(27))
STEP_MOST = 200             # periods a step, as the deck sets step_most
VECTOR = "v(out)"

FOLD_DB = 1.0               # a gain step between neighbouring grid points over this marks a fold

# A set variable keeps 6 digits, so a step's frequency lies within 5e-6 of its ratio times f0.
FREQUENCY_TOLERANCE = 1e-5
AMPLITUDE_TOLERANCE = 1e-5

FIGURES = ("f0_hz", "gain0_db", "ibias_ratio", "input_mv")
COLUMNS = ("corner", "bias", "ibias_ratio", "out_mvrms", "f0_hz", "gain0_db", "input_mv", "direction", "step", "ratio",
           "frequency_hz", "out_mv", "gain_db", "thd_pct", "periods", "settled")
CASE_FIELDS = ("corner", "bias", "ibias_ratio", "out_mvrms")

MARKER = re.compile(r"^large signal: direction (\S+) ratio (\S+)\s*$", re.M)
STEP = re.compile(r"^step: amplitude (\S+) frequency (\S+) periods (\d+) settled ([01]) change (\S+)\s*$", re.M)


class LargeSignalError(StudyError):
    pass


def grid(ratios=RATIOS):
    """(direction, ratio) of every step in the deck's order: rising over the grid, then falling over it."""
    return [("up", ratio) for ratio in ratios] + [("down", ratio) for ratio in reversed(ratios)]


def _value(text, where):
    return finite(text, where, LargeSignalError)


# LOG
def rows_of_log(text, corner, bias, out_mvrms, source="log", ratios=RATIOS, step_most=STEP_MOST):
    """One row a step from the log of one case; anything missing, garbled or out of place voids the case."""
    try:
        figures = parse(text, FIGURES, source)
    except SimError as error:
        raise LargeSignalError(str(error)) from None
    f0, input_v = figures["f0_hz"], figures["input_mv"] / 1000
    if not f0 > 0 or not input_v > 0:
        raise LargeSignalError(f"{source}: f0 {f0:g} Hz and input {1000 * input_v:g} mV must both be positive")

    # steps
    markers = list(MARKER.finditer(text))
    wanted = grid(ratios)
    if len(markers) != len(wanted):
        raise LargeSignalError(f"{source}: {len(markers)} steps, not the grid's {len(wanted)}")
    rows = []
    for index, (marker, (direction, ratio)) in enumerate(zip(markers, wanted)):
        where = f"{source} step {index + 1}"
        if marker[1] != direction or not math.isclose(_value(marker[2], where), ratio, abs_tol=1e-9):
            raise LargeSignalError(f"{where}: runs {marker[1]} at ratio {marker[2]}, not {direction} at {ratio:.3f}")
        end = markers[index + 1].start() if index + 1 < len(markers) else len(text)
        segment = text[marker.end():end]
        found = list(STEP.finditer(segment))
        if len(found) != 1:
            raise LargeSignalError(f"{where}: {len(found)} step lines, not one")
        step = found[0]
        amplitude, frequency = _value(step[1], where), _value(step[2], where)
        periods, settled = int(step[3]), int(step[4])
        _value(step[5], where)
        if not math.isclose(frequency, ratio * f0, rel_tol=FREQUENCY_TOLERANCE):
            raise LargeSignalError(f"{where}: at {frequency:.9g} Hz, not {ratio:.3f} of f0 {f0:.9g} Hz")
        if not math.isclose(amplitude, input_v, rel_tol=AMPLITUDE_TOLERANCE):
            raise LargeSignalError(f"{where}: input {amplitude:g} V, not {input_v:g} V")
        if not 1 <= periods <= step_most or (not settled and periods != step_most):
            raise LargeSignalError(f"{where}: {periods} periods with settled {settled} against a most of {step_most}")

        # fourier table
        try:
            tables = fourier(segment[step.end():], frequency)
        except FourierError as error:
            raise LargeSignalError(f"{where}: {error}") from None
        if list(tables) != [VECTOR]:
            raise LargeSignalError(f"{where}: fourier tables of {', '.join(tables) or 'nothing'}, not of {VECTOR} alone")
        magnitudes = tables[VECTOR]
        if not magnitudes[1] > 0:
            raise LargeSignalError(f"{where}: the fundamental of OUT reads {magnitudes[1]:g} V")
        rows.append({"corner": corner, "bias": bias, "ibias_ratio": figures["ibias_ratio"], "out_mvrms": out_mvrms,
                     "f0_hz": f0, "gain0_db": figures["gain0_db"], "input_mv": 1000 * input_v,
                     "direction": direction, "step": index + 1, "ratio": ratio, "frequency_hz": frequency,
                     "out_mv": 1000 * magnitudes[1], "gain_db": 20 * math.log10(magnitudes[1] / input_v),
                     "thd_pct": 100 * math.sqrt(sum(value ** 2 for value in magnitudes[2:])) / magnitudes[1],
                     "periods": periods, "settled": settled})
    return rows


# PEAKS
def parabola(x, y, where):
    """(x, y) at the top of the parabola through the largest y and its two neighbours; a top at an end fails."""
    if len(x) != len(y) or len(y) < 3:
        raise LargeSignalError(f"{where}: {len(y)} points, at least 3 needed")
    top = max(range(len(y)), key=lambda index: y[index])
    if top in (0, len(y) - 1):
        raise LargeSignalError(f"{where}: the largest gain lies at an end of the grid ({x[top]:.9g})")
    (x0, x1, x2), (y0, y1, y2) = x[top - 1:top + 2], y[top - 1:top + 2]
    if not x0 < x1 < x2:
        raise LargeSignalError(f"{where}: the points around the largest gain are not in rising order")
    slope_low, slope_high = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    bend = (slope_high - slope_low) / (x2 - x0)
    if not bend < 0:
        raise LargeSignalError(f"{where}: the three points around the largest gain do not bend down")
    peak = (x0 + x1) / 2 - slope_low / (2 * bend)
    return peak, y1 + bend * (peak - x1) * (peak - x0) + slope_low * (peak - x1)


def interpolate(x, y, at, where):
    """y at x = at, on the straight line between the grid points around it."""
    for index in range(len(x) - 1):
        if x[index] <= at <= x[index + 1]:
            share = (at - x[index]) / (x[index + 1] - x[index])
            return y[index] + share * (y[index + 1] - y[index])
    raise LargeSignalError(f"{where}: {at:.9g} lies outside the grid")


def cases(rows):
    """Rows by case (corner, bias, ibias_ratio, out_mvrms), in their order."""
    found = {}
    for row in rows:
        found.setdefault(tuple(row[field] for field in CASE_FIELDS), []).append(row)
    return found


def peaks(rows):
    """The large-signal peak of every case on each direction, with its shift from f0 and the THD there and at f0.

    fold is true where the largest point and a neighbour lie across a gain step of more than FOLD_DB. The parabola
    then spans a jump of the response, and its top marks the fold rather than a peak.
    """
    if not rows:
        raise LargeSignalError("no rows")
    results = []
    for key, case in cases(rows).items():
        corner, bias, ratio, out_mvrms = key
        f0_values = {float(row["f0_hz"]) for row in case}
        if len(f0_values) != 1:
            raise LargeSignalError(f"{corner} {bias} {out_mvrms} mVrms: rows of {len(f0_values)} values of f0")
        f0 = f0_values.pop()
        for direction in DIRECTIONS:
            where = f"{corner} {bias} {float(out_mvrms):g} mVrms {direction}"
            branch = sorted((row for row in case if row["direction"] == direction), key=lambda row: float(row["ratio"]))
            if not branch:
                raise LargeSignalError(f"{where}: no steps")
            ratios = [float(row["ratio"]) for row in branch]
            if len(set(ratios)) != len(ratios):
                raise LargeSignalError(f"{where}: a ratio appears twice")
            x = [float(row["frequency_hz"]) for row in branch]
            gains = [float(row["gain_db"]) for row in branch]
            thds = [float(row["thd_pct"]) for row in branch]
            peak_hz, peak_gain = parabola(x, gains, where)
            top = gains.index(max(gains))
            fold = max(abs(gains[top] - gains[top - 1]), abs(gains[top + 1] - gains[top])) > FOLD_DB
            at_f0 = [thd for ratio_, thd in zip(ratios, thds) if ratio_ == 1.0]
            if len(at_f0) != 1:
                raise LargeSignalError(f"{where}: the grid does not hold the ratio 1.000")
            results.append({"corner": corner, "bias": bias, "ibias_ratio": float(ratio), "out_mvrms": float(out_mvrms),
                            "direction": direction, "f0_hz": f0, "peak_hz": peak_hz,
                            "shift_pct": 100 * (peak_hz / f0 - 1), "peak_gain_db": peak_gain,
                            "peak_thd_pct": interpolate(x, thds, peak_hz, where), "f0_thd_pct": at_f0[0],
                            "fold": fold})
    return results


# CSV
def load(path):
    """The rows of a large-signal CSV, with numbers as numbers; a missing, garbled or incomplete file fails."""
    rows = []
    for where, fields in read_table(path, COLUMNS, LargeSignalError):
        row = dict(fields)
        for column in COLUMNS:
            if column in ("corner", "bias", "direction"):
                continue
            row[column] = _value(fields[column], f"{where} {column}")
        for column in ("step", "periods", "settled"):
            if row[column] != int(row[column]):
                raise LargeSignalError(f"{where}: {column} {fields[column]!r} is not a whole number")
            row[column] = int(row[column])
        if row["bias"] not in BIASES or row["direction"] not in DIRECTIONS or row["settled"] not in (0, 1):
            raise LargeSignalError(f"{where}: bias {row['bias']!r}, direction {row['direction']!r} and settled "
                                   f"{fields['settled']!r} must be one of {BIASES}, {DIRECTIONS} and 0 or 1")
        if not row["corner"]:
            raise LargeSignalError(f"{where}: has no corner")
        rows.append(row)
    if not rows:
        raise LargeSignalError(f"{path}: holds no rows")
    return rows


def format_row(row):
    text = {column: number(row[column]) for column in ("f0_hz", "gain0_db", "input_mv", "out_mv", "gain_db", "thd_pct")}
    return {**row, **text, "ibias_ratio": number(row["ibias_ratio"]), "out_mvrms": f"{row['out_mvrms']:g}",
            "ratio": f"{row['ratio']:.3f}", "frequency_hz": f"{row['frequency_hz']:.9g}"}


# STUDY
def measure(points, lines_by_corner, jobs, parent, cells=None, deck=DECK):
    """Rows of every (corner, bias, out_mvrms) case; cells are the files included, the project's by default."""
    cells = cells or [CELLS / f"{name}.spice" for name in INCLUDES]

    def work(point):
        corner, bias, out_mvrms = point
        lines = lines_by_corner[corner] + ibias_lines(1) + [f".param out_mvrms={out_mvrms:g}",
                                                            f".param trim={BIASES.index(bias)}"]
        log = run_log_path(deck, parent, lines, cells, prefix=f"{corner}-{bias}-{out_mvrms:g}")
        return rows_of_log(log.read_text(), corner, bias, out_mvrms, source=str(log))

    results = pool(work, points, jobs)
    return [row for point in points for row in results[point]]


def table(found):
    lines = [f"{'corner':<6} {'bias':<8} {'IBIAS':>6} {'mVrms':>5} {'dir':<4} {'f0 (MHz)':>9} {'peak (MHz)':>10} "
             f"{'shift (%)':>9} {'gain (dB)':>9} {'THD pk (%)':>10} {'THD f0 (%)':>10} fold"]
    for peak in found:
        lines.append(f"{peak['corner']:<6} {peak['bias']:<8} {peak['ibias_ratio']:>5.3g}x {peak['out_mvrms']:>5g} "
                     f"{peak['direction']:<4} {peak['f0_hz'] / 1e6:>9.5f} {peak['peak_hz'] / 1e6:>10.5f} "
                     f"{peak['shift_pct']:>+9.3f} {peak['peak_gain_db']:>+9.3f} {peak['peak_thd_pct']:>10.3f} "
                     f"{peak['f0_thd_pct']:>10.3f} {'yes' if peak['fold'] else 'no'}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = arguments("Gain and THD of the filter schematic over a frequency grid at a fixed input, rising and "
                     "falling, at each corner, bias and level.", OUT, argv)
    start = time.monotonic()
    try:
        lines = corners()
        points = [(corner, bias, level) for corner in lines for bias in BIASES for level in LEVELS_MVRMS]
        args.runs.mkdir(parents=True, exist_ok=True)
        parent = tempfile.mkdtemp(prefix="large_signal-", dir=args.runs)
        rows = measure(points, lines, args.jobs, parent)
    except (StudyError, SimError, records.RecordError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_csv(args.out, MODULE, argv, COLUMNS, [format_row(row) for row in rows])
    unsettled = sum(1 for row in rows if not row["settled"])
    print(f"{args.out}: {len(rows)} rows from {len(points)} runs in {time.monotonic() - start:.0f} s, "
          f"run folders in {parent}")
    print(f"{unsettled} of {len(rows)} steps did not settle within {STEP_MOST} periods")
    try:
        found = peaks(rows)
    except LargeSignalError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
