import math
from pathlib import Path

import pytest

from yanora import records
from yanora.sim import SimError, corner_lines, run
from yanora.study import hysteresis
from yanora.study.common import StudyError, write_csv
from yanora.study.hysteresis import COLUMNS, GRIDS, MOST, RATIO, SETTLE, check_rows, format_row, load, measure, \
    ramp, rows_of_log, sequence, summary

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches" / "study" / "hysteresis.sp"
TT = {"tt": corner_lines("tt", 3.3, 27)}
POINT = ("q10", "tt", 1)
SMALL = {POINT: (10.0, 50.0)}
F0 = 954929.0
DRIVE = 926280.0

# The stand-in's gain at 0.97 f0 is 0.5671 dB by hand. The transient's trapezoidal steps of at most a hundredth
# of a period lower its resonance by (2 pi / 100)^2 / 12 = 3.3e-4, which raises the gain by 0.026 dB there.
HAND_DB = 0.5671
HAND_TOLERANCE_DB = 0.03


# GRIDS
@pytest.mark.parametrize("point", list(GRIDS))
def test_grids_rise_then_fall_over_the_same_list(point):
    rising = GRIDS[point]
    assert all(low < high for low, high in zip(rising, rising[1:]))
    steps = sequence(rising)
    up = [value for direction, value in steps if direction == "up"]
    down = [value for direction, value in steps if direction == "down"]
    assert [direction for direction, _ in steps] == ["up"] * len(rising) + ["down"] * len(rising)
    assert up == list(rising) and down == list(reversed(rising))


@pytest.mark.parametrize("point, low, high, fine, loop", [
    (("q10", "tt", 1), 10, 300, 7.5, None),
    (("q10", "tt", 0.5), 10, 200, 5, None),
    (("q30", "tt", 1), 20, 320, 4, 20),
    (("q30", "tt", 0.5), 10, 170, 2.5, 15),
])
def test_grids_span_the_study_with_fine_steps_at_the_top(point, low, high, fine, loop):
    rising = GRIDS[point]
    assert (rising[0], rising[-1]) == (low, high)
    assert rising[-1] - rising[-2] == pytest.approx(fine)
    assert rising[-1] - rising[-2] < rising[1] - rising[0]
    if loop is not None:
        assert loop / fine >= 5
    else:
        assert 24 <= len(rising) <= 30


def test_run_order_holds_every_case_once():
    assert len(set(hysteresis.RUN_ORDER)) == len(hysteresis.RUN_ORDER)
    assert set(hysteresis.RUN_ORDER) == set(hysteresis.CASES)


def test_ramp_refuses_a_leg_of_no_whole_count():
    assert ramp(10, (30, 10), (35, 2.5)) == (10, 20, 30, 32.5, 35)
    with pytest.raises(StudyError, match="whole count"):
        ramp(10, (35, 10))


# SYNTHETIC LOGS
def table(vector, frequency, fundamental, harmonic=1e-4):
    rows = [(0, 0.0, 1.65)] + [(order, order * frequency, fundamental if order == 1 else harmonic)
                              for order in range(1, 10)]
    thd = 100 * math.sqrt(8) * harmonic / fundamental
    lines = [f"Fourier analysis for {vector}:",
             f"  No. Harmonics: 10, THD: {thd:g} %, Gridsize: 200, Interpolation Degree: 1", "",
             "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
             "-------- ---------   ---------   -----       ---------   -----------"]
    lines += [f" {order}       {at:g}      {value:g}   10.0        {value / fundamental:g}   0" for order, at, value in rows]
    return "\n".join(lines + [""])


def log(grid=SMALL[POINT], gain=1.1, frequency=DRIVE, drop=None, change=None):
    """A log of the deck; change(index, text) may rewrite the text of each step."""
    parts = [f"f0_hz = {F0:e}", "gain0_db = 1.9", "q0 = 10.0"]
    for index, (_, value) in enumerate(sequence(grid)):
        amplitude = value / 1000
        text = "\n".join([f"hysteresis: input {amplitude:g}",
                          f"step: amplitude {amplitude:g} frequency {frequency:g} periods 20 settled 1 change 5e-05",
                          table("v(out)", frequency, gain * amplitude), table("v(xdut.vm)", frequency, amplitude)])
        if change:
            text = change(index, text)
        if index != drop:
            parts.append(text)
    return "\n".join(parts)


def rows(text, grid=SMALL[POINT]):
    return rows_of_log(text, POINT, grid, "run.log")


def test_synthetic_log_gives_a_row_a_step():
    found = rows(log())
    assert [(row["direction"], row["input_mv"]) for row in found] == sequence(SMALL[POINT])
    assert [row["step"] for row in found] == [1, 2, 3, 4]
    for row in found:
        assert row["gain_db"] == pytest.approx(20 * math.log10(1.1))
        assert row["vm_mv"] == pytest.approx(row["input_mv"])
        assert row["thd_pct"] == pytest.approx(100 * math.sqrt(8) * 1e-4 / (1.1 * row["input_mv"] / 1000))
    check_rows(found, SMALL)


@pytest.mark.parametrize("change, match", [
    (lambda index, text: text.replace(table("v(xdut.vm)", DRIVE, 0.05), "") if index == 1 else text,
     "no fourier table of v\\(xdut.vm\\)"),
    (lambda index, text: text.replace("Fourier analysis for v(out):", "Fourier analysis for v(other):"),
     "no fourier table of v\\(out\\)"),
    (lambda index, text: text.replace(f"{2 * DRIVE:g}", "1.9e+06", 1) if index == 2 else text, "harmonic 2"),
    (lambda index, text: text.replace("settled 1", "settled x") if index == 0 else text, "not a whole number"),
    (lambda index, text: text.replace("change 5e-05", "change") if index == 0 else text, "cannot parse"),
    (lambda index, text: text.replace("periods 20", "periods twenty") if index == 0 else text, "not a whole number"),
    (lambda index, text: text.replace("amplitude 0.05 ", "amplitude 0.04 ", 1) if index == 1 else text,
     "not the grid's 50 mV"),
    (lambda index, text: text.replace(" 1       926280      0.055 ", " 1       926280      nan "), "'nan' is not a finite"),
    (lambda index, text: text.replace("v(out):\n  No. Harmonics: 10,", "v(out):\n  No. Harmonics: 8,"),
     "rows, not DC"),
])
def test_garbled_step_voids_the_case(change, match):
    with pytest.raises(StudyError, match=match):
        rows(log(change=change))


@pytest.mark.parametrize("drop", [0, 3])
def test_missing_step_line_voids_the_case(drop):
    with pytest.raises(StudyError, match="3 step lines, not 4"):
        rows(log(drop=drop))


def test_extra_step_voids_the_case():
    text = log()
    with pytest.raises(StudyError, match="5 step lines, not 4"):
        rows(text + "\n" + text[text.rindex("hysteresis: input"):])


# 0.97 f0 is 926281.1 Hz. The tables print six digits, so the drives take five.
@pytest.mark.parametrize("frequency", [926300.0, 926270.0])
def test_drive_off_the_ratio_voids_the_case(frequency):
    with pytest.raises(StudyError, match="not 0.97 of f0"):
        rows(log(frequency=frequency))


def test_drive_just_inside_the_ratio():
    assert len(rows(log(frequency=926290.0))) == 4


def test_table_before_the_first_step_voids_the_case():
    with pytest.raises(StudyError, match="before the first step"):
        rows(log().replace("q0 = 10.0", "q0 = 10.0\n" + table("v(out)", DRIVE, 0.01)))


@pytest.mark.parametrize("name", ["f0_hz", "gain0_db", "q0"])
def test_missing_small_signal_figure_voids_the_case(name):
    with pytest.raises(SimError, match=f"{name} was not printed"):
        rows(log().replace(f"{name} = ", "other = "))


@pytest.mark.parametrize("line, match", [
    (f"periods 20 settled 1 change {SETTLE:g}", "settled after 20 periods"),
    (f"periods 1 settled 1 change {SETTLE / 2:g}", "settled after 1 periods"),
    (f"periods {MOST - 1} settled 0 change 0.01", f"unsettled after {MOST - 1} periods"),
    (f"periods {MOST + 1} settled 0 change 0.01", "outside 1 to"),
    ("periods 20 settled 2 change 5e-05", "settled reads 2"),
])
def test_inconsistent_step_line_voids_the_case(line, match):
    with pytest.raises(StudyError, match=match):
        rows(log(change=lambda index, text: text.replace("periods 20 settled 1 change 5e-05", line)))


def test_step_just_inside_the_settling_limit_and_an_unsettled_step_are_kept():
    lines = {0: f"periods 20 settled 1 change {0.99 * SETTLE:g}", 1: f"periods {MOST} settled 0 change 0.01"}
    found = rows(log(change=lambda index, text: text.replace("periods 20 settled 1 change 5e-05",
                                                             lines.get(index, "periods 20 settled 1 change 5e-05"))))
    assert [(row["settled"], row["periods"]) for row in found] == [(1, 20), (0, MOST), (1, 20), (1, 20)]
    assert "1 unsettled" in summary(found)[0]


def test_output_under_the_floor_voids_the_case():
    with pytest.raises(StudyError, match="under"):
        rows(log(gain=1e-5, change=lambda index, text: text))


# CSV
def csv_file(folder, found, edit=None):
    path = Path(folder) / "hysteresis.csv"
    write_csv(path, hysteresis.MODULE, ["--jobs", "2"], COLUMNS, [format_row(row) for row in found])
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def test_csv_reads_back(tmp_path):
    found = rows(log())
    back = load(csv_file(tmp_path, found), SMALL)
    assert len(back) == 4
    for row, read in zip(found, back):
        for column in COLUMNS:
            assert read[column] == pytest.approx(row[column], rel=1e-5) if isinstance(row[column], float) \
                else read[column] == row[column]


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("# generated by", "# written by"), ":1: the first line"),
    (lambda text: text.replace(",vm_mv,", ",vm,"), ":2: the header lacks vm_mv"),
    (lambda text: text.replace(",down,3,50,", ",down,3,5O,"), ":5: input_mv"),
    (lambda text: text.replace(",down,3,", ",down,3,7,"), ":5: 16 fields, not 15"),
    (lambda text: text.replace(",down,3,", ",down,3.5,"), ":5: step"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "3 steps, not 4"),
    (lambda text: text.replace(",up,2,50,", ",down,2,50,"), "reads down step 2"),
])
def test_csv_reader_fails_naming_file_and_line(tmp_path, edit, match):
    path = csv_file(tmp_path, rows(log()), edit)
    with pytest.raises(StudyError, match=match) as error:
        load(path, SMALL)
    assert str(path) in str(error.value)


def test_csv_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        load(tmp_path / "missing.csv", SMALL)


def test_rows_of_no_case_of_the_study_fail():
    found = rows(log())
    with pytest.raises(StudyError, match="none of the study's"):
        check_rows(found, {("q30", "tt", 1): SMALL[POINT]})


# SUMMARY
def gains(up, down):
    """Rows of SMALL's steps with the up and the down gains in dB at each of its two inputs."""
    found = rows(log())
    for row, gain in zip(found, [*up, *reversed(down)]):
        row["gain_db"] = gain
    return found


@pytest.mark.parametrize("up, down, where, width", [
    ((0.0, 2.0), (0.5, 2.0), "10 mV", -0.5),
    ((0.0, 2.0), (0.0, 1.5), "50 mV", +0.5),
    ((0.0, 2.0), (0.0, 3.2), "50 mV", -1.2),
])
def test_summary_finds_the_widest_difference_in_both_orders(up, down, where, width):
    printed = summary(gains(up, down))
    assert f"widest up-down difference {width:+.3f} dB at {where}" in printed[1]
    assert ("loop present" in printed[1]) == (abs(width) > 1)


@pytest.mark.parametrize("step, listed", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_summary_lists_a_jump_just_past_one_db(step, listed):
    printed = summary(gains((0.0, step), (0.0, step)))
    assert any("jump at up step 2" in line for line in printed) == listed


# STAND-IN RUNS
def stand_in(folder, case="biquad", settle=SETTLE, most=MOST):
    return measure([POINT], TT, 1, folder, {"q10": [CASES / f"hysteresis_{case}.spice"]},
                   grids={POINT: (10.0, 50.0, 100.0, 200.0)}, most=most, settle=settle)


def test_stand_in_gain_by_hand_and_no_loop(tmp_path):
    # a limit of 0.01% a period, where the study's 0.1% leaves up to 0.032 dB between up and down (listed below)
    found = stand_in(tmp_path, settle=1e-4)
    assert len(found) == 8 and all(row["settled"] for row in found)
    assert found[0]["f0_hz"] == pytest.approx(F0, rel=5e-5)
    assert found[0]["frequency_hz"] == pytest.approx(RATIO * found[0]["f0_hz"], rel=1e-5)
    for up, down in zip(found[:4], found[4:][::-1]):
        assert up["gain_db"] == pytest.approx(down["gain_db"], abs=0.01)
    for row in found:
        assert row["gain_db"] == pytest.approx(HAND_DB, abs=HAND_TOLERANCE_DB)
        assert row["thd_pct"] < 0.01
    assert "loop absent" in summary(found)[1]


@pytest.mark.xfail(strict=True, reason="with a 0.1% limit each step stops after 18 to 25 periods while the ringing "
                   "from the change still moves the gain, and up and down differ by up to 0.032 dB")
def test_stand_in_up_and_down_agree_at_a_limit_of_a_tenth_of_a_percent(tmp_path):
    found = stand_in(tmp_path, settle=1e-3)
    for up, down in zip(found[:4], found[4:][::-1]):
        assert up["gain_db"] == pytest.approx(down["gain_db"], abs=0.01)


def test_stand_in_steps_that_do_not_settle_are_kept(tmp_path):
    found = stand_in(tmp_path, most=3)
    assert len(found) == 8
    assert all(row["periods"] <= 3 for row in found)
    unsettled = sum(1 for row in found if not row["settled"])
    assert unsettled >= 6
    assert f"{unsettled} unsettled" in summary(found)[0]


def test_ngspice_error_voids_the_case(tmp_path):
    with pytest.raises(StudyError, match=r"q10 tt 1: ngspice error in .*run.log"):
        stand_in(tmp_path, case="no_vm")


@pytest.mark.parametrize("control", [[], [".control", "set hysteresis_amplitudes = ( 0.1 )",
                                          "set hysteresis_ratio = 0.97", "set hysteresis_most = 3",
                                          "set hysteresis_settle = 1e-4", ".endc"]], ids=["no driver", "one step"])
def test_deck_without_its_driver_or_with_one_step_fails(tmp_path, control):
    with pytest.raises(SimError, match="exited with 1"):
        run(DECK, [], tmp_path, TT["tt"] + [".param ibias_nominal=1.5u", ".param ibias_ratio=1", *control],
            [CASES / "hysteresis_biquad.spice"])


def test_deck_carries_the_nominal_load():
    assert f".param cload={records.load_bandpass().cload:g}p" in DECK.read_text().splitlines()
