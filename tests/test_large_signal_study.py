import math
import re
from pathlib import Path

import pytest

from yanora import records
from yanora.sim import SimError, corner_lines, run
from yanora.study import large_signal
from yanora.study.common import write_csv
from yanora.study.large_signal import (COLUMNS, RATIOS, STEP_MOST, LargeSignalError, format_row, grid, interpolate, load,
                                       parabola, peaks, rows_of_log)

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "study" / "large_signal.sp"
CASES = Path(__file__).resolve().parent / "cases"
TT = corner_lines("tt", 3.3, 27)
INPUTS = [".param ibias_nominal=1.5u", ".param ibias_ratio=1"]


def exact_db(ratio, q=10):
    """Gain of a second-order bandpass of peak gain 1 at ratio of its f0."""
    return -10 * math.log10(1 + (q * (ratio - 1 / ratio)) ** 2)


# HANDWRITTEN LOGS
SMALL = (0.99, 1.0, 1.01)
F0 = 992402.0
INPUT_MV = 141.4


def table(frequency, magnitudes, vector="v(out)"):
    """A fourier table in ngspice's layout at numdgt = 9."""
    thd = 100 * math.sqrt(sum(value ** 2 for value in magnitudes[2:])) / magnitudes[1]
    lines = [f"Fourier analysis for {vector}:",
             f"  No. Harmonics: {len(magnitudes)}, THD: {thd:.9g} %, Gridsize: 200, Interpolation Degree: 1",
             "",
             "Harmonic Frequency         Magnitude         Phase             Norm. Mag         Norm. Phase",
             "-------- ---------         ---------         -----             ---------         -----------"]
    for order, value in enumerate(magnitudes):
        lines.append(f" {order:<7} {order * frequency:<17.9g} {value:<17.9g} {-3.5 * order:<17.9g} "
                     f"{value / magnitudes[1]:<17.9g} 0")
    return "\n".join(lines) + "\n\n"


def magnitudes(ratio):
    first = INPUT_MV / 1000 * 10 ** (exact_db(ratio) / 20)
    return [1.65, first, first / 200, first / 400] + [0.0] * 6


def step_text(direction, ratio, frequency=None, settled=1, periods=12, fourier=True, step=True, vector="v(out)"):
    frequency = float(f"{ratio * F0:.6g}") if frequency is None else frequency
    text = f"large signal: direction {direction} ratio {ratio:.3f}\n"
    if step:
        text += (f"step: amplitude {INPUT_MV / 1000:g} frequency {frequency:.9g} periods {periods} settled {settled} "
                 f"change 0.000812\n")
    if fourier:
        text += table(frequency, magnitudes(ratio), vector)
    return text


def log(steps=None, figures=True):
    text = "Circuit: yanora bandpass large-signal frequency study\n\n"
    if figures:
        text += f"f0_hz = {F0:.9e}\ngain0_db = 2.1e-03\nibias_ratio = 1.000000000e+00\ninput_mv = {INPUT_MV:.9e}\n"
    if steps is None:
        steps = [step_text(direction, ratio) for direction, ratio in grid(SMALL)]
    return text + "".join(steps) + "Note: Simulation executed from .control section\n"


def parsed(text, **change):
    return rows_of_log(text, "tt", "nominal", 100, source="case.log", ratios=SMALL, **change)


def test_rows_of_a_handwritten_log():
    rows = parsed(log())
    assert [(row["direction"], row["ratio"]) for row in rows] == grid(SMALL)
    assert [row["step"] for row in rows] == list(range(1, 7))
    for row in rows:
        assert row["gain_db"] == pytest.approx(exact_db(row["ratio"]), abs=1e-6)
        assert row["thd_pct"] == pytest.approx(100 * math.sqrt(1 / 200 ** 2 + 1 / 400 ** 2), rel=1e-6)
        assert row["f0_hz"] == F0 and row["input_mv"] == pytest.approx(INPUT_MV)


def test_unsettled_step_is_kept():
    steps = [step_text(direction, ratio) for direction, ratio in grid(SMALL)]
    steps[2] = step_text("up", 1.01, settled=0, periods=STEP_MOST)
    rows = parsed(log(steps))
    assert [row["settled"] for row in rows] == [1, 1, 0, 1, 1, 1]


def voided(steps=None, figures=True, match=None):
    with pytest.raises(LargeSignalError, match=match):
        parsed(log(steps, figures))


def changed(index, text):
    steps = [step_text(direction, ratio) for direction, ratio in grid(SMALL)]
    steps[index] = text
    return steps


def test_missing_fourier_table_voids():
    voided(changed(1, step_text("up", 1.0, fourier=False)), match="step 2: fourier tables of nothing")


def test_garbled_fourier_table_voids():
    text = step_text("up", 1.0).replace(" 3       ", " 3       garbled ", 1)
    voided(changed(1, text), match="step 2: v\\(out\\) harmonic 3")


def test_fourier_table_at_the_wrong_frequency_voids():
    steps = changed(1, step_text("up", 1.0))
    steps[1] = steps[1].replace(table(F0, magnitudes(1.0)), table(F0 * 1.001, magnitudes(1.0)))
    voided(steps, match="step 2: v\\(out\\) harmonic 1: at")


def test_fourier_table_of_another_vector_voids():
    voided(changed(4, step_text("down", 1.0, vector="v(in)")), match="step 5: fourier tables of v\\(in\\)")


def test_missing_step_line_voids():
    voided(changed(3, step_text("down", 1.01, step=False)), match="step 4: 0 step lines")


def test_missing_step_voids():
    steps = [step_text(direction, ratio) for direction, ratio in grid(SMALL)]
    voided(steps[:-1], match="5 steps, not the grid's 6")


def test_extra_step_voids():
    steps = [step_text(direction, ratio) for direction, ratio in grid(SMALL)]
    voided(steps + [step_text("down", 0.99)], match="7 steps, not the grid's 6")


def test_step_out_of_order_voids():
    voided(changed(0, step_text("up", 1.0)), match="step 1: runs up at ratio 1.000, not up at 0.990")


@pytest.mark.parametrize("share", [1 + 8e-6, 1 - 8e-6])
def test_step_just_within_its_ratio(share):
    rows = parsed(log(changed(2, step_text("up", 1.01, frequency=round(1.01 * F0 * share)))))
    assert rows[2]["frequency_hz"] == round(1.01 * F0 * share)


@pytest.mark.parametrize("share", [1 + 1.2e-5, 1 - 1.2e-5])
def test_step_off_its_ratio_voids(share):
    voided(changed(2, step_text("up", 1.01, frequency=round(1.01 * F0 * share))), match="not 1.010 of f0")


def test_unsettled_step_short_of_the_most_voids():
    voided(changed(2, step_text("up", 1.01, settled=0, periods=STEP_MOST - 1)), match="settled 0")


def test_missing_figure_voids():
    voided(figures=False, match="f0_hz was not printed")


# PEAK
# The parabola through (1, 0), (2, 1), (3, 0.5) is y = -0.75 x^2 + 3.25 x - 2.5, whose top is at 13/6 and
# reads 49/48.
@pytest.mark.parametrize("y, top", [((0.0, 1.0, 0.5), 13 / 6), ((0.5, 1.0, 0.0), 11 / 6)])
def test_parabola_by_hand_in_both_orders(y, top):
    x = [1.0, 2.0, 3.0]
    peak, value = parabola(x, list(y), "hand")
    assert peak == pytest.approx(top, rel=1e-12)
    assert value == pytest.approx(49 / 48, rel=1e-12)


def test_parabola_takes_the_largest_point_and_its_neighbours():
    x = [0.0, 1.0, 2.0, 3.0, 4.0]
    peak, value = parabola(x, [-5.0, -1.0, 0.0, -0.5, -9.0], "hand")
    assert peak == pytest.approx(2 + 1 / 6, rel=1e-12)
    assert value == pytest.approx(1 / 48, rel=1e-12)


@pytest.mark.parametrize("y", [[1.0, 0.9, 0.5, 0.1], [0.1, 0.5, 0.9, 1.0]], ids=["first", "last"])
def test_peak_at_an_end_of_the_grid_fails(y):
    with pytest.raises(LargeSignalError, match="at an end of the grid"):
        parabola([1.0, 2.0, 3.0, 4.0], y, "hand")


def test_interpolation_between_grid_points():
    assert interpolate([1.0, 2.0, 4.0], [0.2, 0.6, 0.1], 1.25, "hand") == pytest.approx(0.3)
    assert interpolate([1.0, 2.0, 4.0], [0.2, 0.6, 0.1], 3.0, "hand") == pytest.approx(0.35)
    with pytest.raises(LargeSignalError, match="outside the grid"):
        interpolate([1.0, 2.0, 4.0], [0.2, 0.6, 0.1], 4.01, "hand")


def test_peaks_of_handwritten_rows():
    rows = parsed(log())
    for row in rows:
        row["thd_pct"] = {0.99: 0.2, 1.0: 0.4, 1.01: 0.8}[row["ratio"]]
    found = peaks(rows)
    assert [peak["direction"] for peak in found] == ["up", "down"]
    x = [float(f"{ratio * F0:.6g}") for ratio in SMALL]
    top, gain = parabola(x, [exact_db(ratio) for ratio in SMALL], "hand")
    for peak in found:
        assert peak["peak_hz"] == pytest.approx(top, rel=1e-8)
        assert peak["shift_pct"] == pytest.approx(100 * (top / F0 - 1), abs=1e-6)
        assert peak["peak_gain_db"] == pytest.approx(gain, abs=1e-9)
        assert peak["f0_thd_pct"] == 0.4
        assert peak["peak_thd_pct"] == pytest.approx(0.4 + 0.4 * (top - x[1]) / (x[2] - x[1]), rel=1e-7)


def shaped(low, high):
    """Peaks of handwritten rows whose gains at 0.99 and 1.01 lie low and high dB under the gain at 1.000."""
    rows = parsed(log())
    for row in rows:
        row["gain_db"] = {0.99: -low, 1.0: 0.0, 1.01: -high}[row["ratio"]]
    return peaks(rows)


@pytest.mark.parametrize("low, high, fold", [(1.01, 0.2, True), (0.2, 1.01, True), (0.99, 0.2, False),
                                             (0.2, 0.99, False)])
def test_fold_beside_the_largest_point(low, high, fold):
    for peak in shaped(low, high):
        assert peak["fold"] is fold
        assert large_signal.table([peak]).splitlines()[1].endswith("yes" if fold else "no")


def test_peaks_without_the_ratio_one_fail():
    rows = [row for row in parsed(log()) if row["direction"] == "up"]
    for row, ratio in zip(rows, (0.99, 0.995, 1.01)):
        row["ratio"] = ratio
    with pytest.raises(LargeSignalError, match="does not hold the ratio 1.000"):
        peaks(rows)


def test_peaks_of_no_rows_fail():
    with pytest.raises(LargeSignalError, match="no rows"):
        peaks([])


# CSV
@pytest.fixture
def written(tmp_path):
    path = tmp_path / "large_signal.csv"
    write_csv(path, large_signal.MODULE, ["--jobs", "2"], COLUMNS, [format_row(row) for row in parsed(log())])
    return path


def test_csv_reads_back(written):
    assert written.read_text().startswith("# generated by yanora.study.large_signal with 'python -m yanora.study.")
    back = load(written)
    assert [peak["shift_pct"] for peak in peaks(back)] == pytest.approx([peak["shift_pct"] for peak in peaks(parsed(log()))],
                                                                      abs=1e-4)


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_csv_missing_fails(tmp_path):
    with pytest.raises(LargeSignalError, match="cannot read"):
        load(tmp_path / "missing.csv")


def test_csv_missing_column_fails(written):
    edited(written, ",thd_pct,", ",thd,")
    with pytest.raises(LargeSignalError, match="lacks the columns thd_pct"):
        load(written)


def test_csv_garbled_number_fails(written):
    edited(written, ",up,1,", ",up,one,")
    with pytest.raises(LargeSignalError, match="line 3 step: 'one' is not a number"):
        load(written)


def test_csv_wrong_field_count_fails(written):
    edited(written, ",up,1,", ",up,1,1,")
    with pytest.raises(LargeSignalError, match="line 3: has 17 fields, not 16"):
        load(written)


def test_csv_unknown_direction_fails(written):
    edited(written, ",up,1,", ",sideways,1,")
    with pytest.raises(LargeSignalError, match="line 3: bias 'nominal', direction 'sideways'"):
        load(written)


# DECK
def test_deck_grid_is_the_study_grid():
    text = DECK.read_text()
    lists = re.findall(r"^foreach ratio (.+)$", text, re.M)
    assert len(lists) == 2
    up, down = ([float(word) for word in words.split()] for words in lists)
    assert up == list(RATIOS) and down == list(reversed(RATIOS))
    assert 1.0 in RATIOS
    assert re.findall(r"^set step_most = (\d+)$", text, re.M) == [str(STEP_MOST)]


def test_deck_carries_the_nominal_load():
    found = re.findall(r"^\.param cload=(\S+)p$", DECK.read_text(), re.M)
    assert [float(value) for value in found] == [records.load_bandpass().cload]


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """One case at nominal bias on the linear stand-in and one trimmed on the tuned stand-in, 100 mVrms each."""
    folder = tmp_path_factory.mktemp("large_signal")
    nominal = large_signal.measure([("tt", "nominal", 100)], {"tt": TT}, 1, folder / "nominal",
                                   cells=[CASES / "large_signal_biquad.spice"])
    trimmed = large_signal.measure([("tt", "trimmed", 100)], {"tt": TT}, 1, folder / "trimmed",
                                   cells=[CASES / "large_signal_tuned.spice"])
    return nominal, trimmed


# The parabola through the exact response at 0.995, 1.000 and 1.005 tops 0.0012% above f0. A settled step
# keeps up to about 0.4% of its transient, which biased the peak by +0.02% rising and -0.05% falling on
# this stand-in, and the transient's trapezoidal steps of 1/(100 f0) lower its f0 by 0.033%.
SHIFT_PCT = 0.15
GAIN_DB = 0.05


def test_linear_stand_in_peaks_at_its_f0(stand_in):
    nominal, _ = stand_in
    rows = {(row["direction"], row["ratio"]): row for row in nominal}
    assert all(row["settled"] for row in nominal)
    assert nominal[0]["f0_hz"] == pytest.approx(1e6, rel=2e-5)
    assert nominal[0]["input_mv"] == pytest.approx(141.42, rel=1e-4)
    for ratio in RATIOS:
        up, down = rows["up", ratio]["gain_db"], rows["down", ratio]["gain_db"]
        assert abs(up - down) < GAIN_DB
        assert abs(up - exact_db(ratio)) < GAIN_DB and abs(down - exact_db(ratio)) < GAIN_DB
        assert rows["up", ratio]["thd_pct"] < 0.05 and rows["down", ratio]["thd_pct"] < 0.05
    for peak in peaks(nominal):
        assert abs(peak["shift_pct"]) < SHIFT_PCT
        assert abs(peak["peak_gain_db"]) < GAIN_DB


@pytest.mark.xfail(strict=True, reason="a step that passes the 0.1% test keeps up to about 0.4% of its transient, "
                   "and the sign follows the direction of the sweep, so the rising peak reads +0.02% and the falling "
                   "one -0.08% on the linear stand-in")
def test_linear_stand_in_peaks_alike_on_both_directions(stand_in):
    nominal, _ = stand_in
    up, down = peaks(nominal)
    assert abs(up["shift_pct"] - down["shift_pct"]) < 0.02


def test_tuned_stand_in_is_trimmed_to_one_megahertz(stand_in):
    _, trimmed = stand_in
    assert trimmed[0]["ibias_ratio"] == pytest.approx(1 / 0.81, rel=3e-3)
    assert trimmed[0]["f0_hz"] == pytest.approx(1e6, rel=1e-3)
    for peak in peaks(trimmed):
        assert abs(peak["shift_pct"]) < SHIFT_PCT


def test_low_gain_voids(tmp_path):
    with pytest.raises(SimError, match="under 0.01"):
        run(DECK, [], tmp_path, TT + INPUTS + [".param out_mvrms=100", ".param trim=0"],
            [CASES / "large_signal_low_gain.spice"])


def test_deck_without_its_level_fails(tmp_path):
    with pytest.raises(SimError):
        run(DECK, [], tmp_path, TT + INPUTS + [".param trim=0"], [CASES / "large_signal_biquad.spice"])


def test_steps_past_their_most_are_kept_unsettled(tmp_path):
    deck = tmp_path / "large_signal.sp"
    text = DECK.read_text()
    assert text.count(f"set step_most = {STEP_MOST}") == 1
    deck.write_text(text.replace(f"set step_most = {STEP_MOST}", "set step_most = 3"))
    run(deck, [], tmp_path / "runs", TT + INPUTS + [".param out_mvrms=100", ".param trim=0"],
        [CASES / "large_signal_biquad.spice"])
    (found,) = (tmp_path / "runs").glob("*/run.log")
    rows = rows_of_log(found.read_text(), "tt", "nominal", 100, source=str(found), step_most=3)
    assert len(rows) == 2 * len(RATIOS)
    assert all(row["periods"] == 3 and not row["settled"] for row in rows)
    with pytest.raises(LargeSignalError, match="3 periods with settled 0 against a most of 200"):
        rows_of_log(found.read_text(), "tt", "nominal", 100, source=str(found))


def test_input_stays_continuous_across_the_steps(tmp_path):
    deck = tmp_path / "large_signal.sp"
    text = DECK.read_text()
    assert text.count("save v(out)\n") == 1 and text.count(".endc") == 1
    # The largest move of IN over each time step beyond what a sine at 1.03 f0 can make in it
    excess = ["let points = length(time)",
              "let move = abs(v(in)[1, points - 1] - v(in)[0, points - 2])",
              "let most = $step_amplitude * 2 * pi * 1.03 * $large_f0 * (time[1, points - 1] - time[0, points - 2])",
              "let excess_mv = 1000 * vecmax(move - most)", "print excess_mv", ".endc"]
    deck.write_text(text.replace("save v(out)\n", "save v(out) v(in)\n").replace(".endc", "\n".join(excess)))
    figures = run(deck, ["excess_mv"], tmp_path / "runs", TT + INPUTS + [".param out_mvrms=100", ".param trim=0"],
                  [CASES / "large_signal_biquad.spice"])
    # 1 mrad of 141.42 mV. vph keeps the 6 digits of a set variable, which leave up to 0.5 mrad at a switch.
    assert figures["excess_mv"] < 0.1414
