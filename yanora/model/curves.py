import csv
import math
from pathlib import Path

import numpy
from scipy import interpolate


class CurveError(ValueError):
    pass


# Every curve takes the differential peak amplitude across the OTA's inputs in volts. A curve of the reference
# form gives THD as a fraction, and one of the describing form the share of the small-signal Gm. A curve given
# in rms converts here and nowhere else.
def peak_to_rms(peak):
    return peak / math.sqrt(2)


def _amplitude(peak):
    try:
        peak = float(peak)
    except (TypeError, ValueError):
        raise CurveError(f"amplitude {peak!r} is not a number") from None
    if not peak >= 0 or not math.isfinite(peak):
        raise CurveError(f"amplitude {peak!r} must be a finite number of 0 or more")
    return peak


def _fraction(thd, where):
    if not 0 <= thd < 1:
        raise CurveError(f"{where}: THD {thd!r} must be a fraction from 0 up to 1")
    return thd


class LinearCurve:
    """Eq. (9) of the reference: THD in % = slope times the rms differential amplitude in volts."""

    form = "reference"

    def __init__(self, slope_pct_per_vrms=0.658):
        if not slope_pct_per_vrms > 0 or not math.isfinite(slope_pct_per_vrms):
            raise CurveError(f"slope {slope_pct_per_vrms!r} %/Vrms must be a positive number")
        self.slope = slope_pct_per_vrms / 100

    def __call__(self, peak):
        return _fraction(self.slope * peak_to_rms(_amplitude(peak)), f"eq. (9) at {peak:g} V peak")


class TableCurve:
    """THD against differential peak amplitude, interpolated by a monotone cubic in log-log.

    Below the first point THD falls as a power of the amplitude with the slope of the first segment, so it
    reaches 0 at 0. Past the last point there is no data, and a call fails.
    """

    form = "reference"

    def __init__(self, amplitudes, thds, name="curve"):
        self.name = name
        amplitudes = numpy.asarray(amplitudes, dtype=float)
        thds = numpy.asarray(thds, dtype=float)
        if amplitudes.ndim != 1 or amplitudes.shape != thds.shape or len(amplitudes) < 2:
            raise CurveError(f"{name}: needs two or more points of amplitude and THD")
        if not numpy.all(numpy.isfinite(amplitudes)) or not numpy.all(numpy.isfinite(thds)):
            raise CurveError(f"{name}: holds a value that is not a finite number")
        if numpy.any(amplitudes <= 0):
            raise CurveError(f"{name}: an amplitude is 0 or negative")
        if numpy.any(numpy.diff(amplitudes) <= 0):
            raise CurveError(f"{name}: the amplitudes do not rise from point to point")
        for amplitude, thd in zip(amplitudes, thds):
            if not 0 < thd < 1:
                raise CurveError(f"{name}: THD {thd!r} at {amplitude:g} V must be a fraction over 0 and under 1")
        if numpy.any(numpy.diff(thds) <= 0):
            raise CurveError(f"{name}: THD does not rise with amplitude, so the curve is not monotonic")
        self.first = amplitudes[0]
        self.last = amplitudes[-1]
        self.first_thd = thds[0]
        self.low_slope = math.log(thds[1] / thds[0]) / math.log(amplitudes[1] / amplitudes[0])
        self._log = interpolate.PchipInterpolator(numpy.log(amplitudes), numpy.log(thds), extrapolate=False)

    def __call__(self, peak):
        peak = _amplitude(peak)
        where = f"{self.name} at {peak:g} V peak"
        if peak > self.last * (1 + 1e-12):
            raise CurveError(f"{where}: past the last point of the curve ({self.last:g} V)")
        if peak == 0:
            return 0.0
        if peak < self.first:
            return _fraction(self.first_thd * (peak / self.first) ** self.low_slope, where)
        return _fraction(float(numpy.exp(self._log(math.log(min(peak, self.last))))), where)


class DescribingCurve:
    """The describing share Gm(A)/Gm0 against differential peak amplitude, Gm(A) being the fundamental over A.

    Gm0 is the small-signal Gm from the two smallest amplitudes on the law Gm(A) = Gm0 - b A^2, exact for a pure
    cubic. Below the first point the share follows that law to 1 at 0. Past the last point there is no data, and a
    call fails. where may give a location of each point (a file's line), which errors about a point then name.
    """

    form = "describing"

    def __init__(self, amplitudes, fundamentals, name="curve", where=None):
        self.name = name
        amplitudes = numpy.asarray(amplitudes, dtype=float)
        fundamentals = numpy.asarray(fundamentals, dtype=float)
        if amplitudes.ndim != 1 or amplitudes.shape != fundamentals.shape:
            raise CurveError(f"{name}: needs an amplitude and a fundamental at every point")
        if where is not None and len(where) != len(amplitudes):
            raise CurveError(f"{name}: needs a location of every point")

        def fail(index, text):
            place = f"{where[index]}: " if where else ""
            raise CurveError(f"{place}{name}: {text}")

        if len(amplitudes) < 2:
            fail(0, "needs two or more points of amplitude and fundamental")
        for index, (amplitude, fundamental) in enumerate(zip(amplitudes, fundamentals)):
            if not math.isfinite(amplitude) or not math.isfinite(fundamental):
                fail(index, "holds a value that is not a finite number")
            if amplitude <= 0:
                fail(index, f"amplitude {amplitude:g} V is 0 or negative")
            if fundamental <= 0:
                fail(index, f"fundamental {fundamental:g} A at {amplitude:g} V is 0 or negative")
        for index in range(1, len(amplitudes)):
            if amplitudes[index] <= amplitudes[index - 1]:
                fail(index, "the amplitudes do not rise from point to point")

        # small-signal Gm
        gms = fundamentals / amplitudes
        squares = amplitudes[:2] ** 2
        self.gm0 = float((gms[0] * squares[1] - gms[1] * squares[0]) / (squares[1] - squares[0]))
        if not self.gm0 > 0:
            fail(1, f"Gm0 = {self.gm0:g} S from the two smallest amplitudes is not positive")
        shares = gms / self.gm0
        for index in range(1, len(shares)):
            if shares[index] >= shares[index - 1]:
                fail(index, f"the share does not fall from {amplitudes[index - 1]:g} V to {amplitudes[index]:g} V, "
                            "so the curve is not monotonic")

        self.first = amplitudes[0]
        self.last = amplitudes[-1]
        self.low_law = (1 - shares[0]) / squares[0]
        # The compression 1 - share is interpolated in log-log, where a cubic term is a line of slope 2 that the
        # A^2 law below the first point continues. On the study's curves, with every other point left out, this
        # came nearer the left-out points than the share against A^2 or against log A.
        self._log = interpolate.PchipInterpolator(numpy.log(amplitudes), numpy.log(1 - shares), extrapolate=False)

    def __call__(self, peak):
        peak = _amplitude(peak)
        if peak > self.last * (1 + 1e-12):
            raise CurveError(f"{self.name} at {peak:g} V peak: past the last point of the curve ({self.last:g} V)")
        if peak == 0:
            return 1.0
        if peak < self.first:
            return float(1 - self.low_law * peak ** 2)
        return float(1 - numpy.exp(self._log(math.log(min(peak, self.last)))))


# STUDY FILES
COLUMNS = ("cell", "corner", "ibias_ratio", "amplitude_mv", "thd_pct")
DESCRIBING_COLUMNS = ("cell", "corner", "ibias_ratio", "amplitude_mv", "fundamental_ua")


def read_table(path, columns, error):
    """(where, row) for every row of a study CSV whose '#' lines are its generator's, where naming the file's line.

    A missing or empty file, a missing column and a row of the wrong field count raise error.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if not line.startswith("#")]
    if not numbered or not numbered[0][1].strip():
        raise error(f"{path}: is empty")
    header = next(csv.reader([numbered[0][1]]))
    missing = [column for column in columns if column not in header]
    if missing:
        raise error(f"{path}: lacks the columns {', '.join(missing)}")
    for (number, _), fields in zip(numbered[1:], csv.reader(line for _, line in numbered[1:])):
        where = f"{path} line {number}"
        if len(fields) != len(header):
            raise error(f"{where}: has {len(fields)} fields, not {len(header)}")
        yield where, dict(zip(header, fields))


def load_study(path):
    """The THD curve of every (cell, corner, ibias_ratio) in a CSV of the OTA THD study, by that key.

    The file opens with its generator line, then the header. Amplitudes are differential peak mV and THD is
    in %, as the study writes them.
    """
    path = Path(path)
    points = {}
    for where, row in read_table(path, COLUMNS, CurveError):
        try:
            key = (row["cell"], row["corner"], float(row["ibias_ratio"]))
            amplitude = float(row["amplitude_mv"]) / 1000
            thd = float(row["thd_pct"]) / 100
        except ValueError as error:
            raise CurveError(f"{where}: cannot parse ({error})") from None
        if not key[0] or not key[1]:
            raise CurveError(f"{where}: has no cell or corner")
        points.setdefault(key, []).append((amplitude, thd, where))
    if not points:
        raise CurveError(f"{path}: holds no rows")

    curves = {}
    for key, rows in points.items():
        rows.sort()
        name = f"{path} {key[0]} {key[1]} {key[2]:g}x"
        if len({amplitude for amplitude, _, _ in rows}) != len(rows):
            raise CurveError(f"{name}: an amplitude appears twice")
        curves[key] = TableCurve([row[0] for row in rows], [row[1] for row in rows], name)
    return curves


def load_describing(path):
    """The describing curve of every (cell, corner, ibias_ratio) in a CSV of the OTA THD study, by that key.

    Amplitudes are differential peak mV and fundamentals the peak of the output current's fundamental in uA, as the
    study writes them. An error about a row names the file and its line.
    """
    path = Path(path)
    points = {}
    for where, row in read_table(path, DESCRIBING_COLUMNS, CurveError):
        try:
            key = (row["cell"], row["corner"], float(row["ibias_ratio"]))
            amplitude = float(row["amplitude_mv"]) / 1000
            fundamental = float(row["fundamental_ua"]) * 1e-6
        except ValueError as error:
            raise CurveError(f"{where}: cannot parse ({error})") from None
        if not key[0] or not key[1]:
            raise CurveError(f"{where}: has no cell or corner")
        if not key[2] > 0 or not math.isfinite(key[2]):
            raise CurveError(f"{where}: IBIAS ratio {key[2]:g} is not a positive number")
        rows = points.setdefault(key, [])
        if any(amplitude == earlier for earlier, _, _ in rows):
            raise CurveError(f"{where}: {key[0]} {key[1]} {key[2]:g}x has the amplitude {1000 * amplitude:g} mV twice")
        rows.append((amplitude, fundamental, where))
    if not points:
        raise CurveError(f"{path}: holds no rows")

    curves = {}
    for key, rows in points.items():
        rows.sort(key=lambda row: row[0])
        curves[key] = DescribingCurve([row[0] for row in rows], [row[1] for row in rows],
                                      f"{key[0]} {key[1]} {key[2]:g}x", [row[2] for row in rows])
    return curves
