import math
from pathlib import Path

import pytest

from yanora.sim import corner_lines, run
from yanora.study import ota_thd
from yanora.study.common import StudyError, corners
from yanora.study.ota_thd import COLUMNS, FourierError, check_rows, distortion, fourier, measure, rows_of_log

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BIAS = CASES / "ota_bias_ideal.spice"
TT = {"tt": corner_lines("tt", 3.3, 27)}
# A DC row may read negative, as ngspice prints it
LOOP = [-3e-9, 1e-6, 2e-8, 1e-8, 0, 5e-10, 0, 0, 0, 1e-10]


# HANDWRITTEN TABLES
def table(vector="i(vout_loop)", magnitudes=LOOP, thd=None, count=None, frequency=1e6):
    """A fourier table in ngspice's layout; thd is computed from the magnitudes unless given."""
    if thd is None:
        thd = 100 * math.sqrt(sum(value ** 2 for value in magnitudes[2:])) / magnitudes[1]
    lines = [f"Fourier analysis for {vector}:",
             f"  No. Harmonics: {count or len(magnitudes)}, THD: {thd:g} %, Gridsize: 200, Interpolation Degree: 1",
             "",
             "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
             "-------- ---------   ---------   -----       ---------   -----------"]
    for order, value in enumerate(magnitudes):
        norm = value / magnitudes[1] if magnitudes[1] else 0
        lines.append(f" {order:<7} {order * frequency:<11g} {value:<11g} {-0.04 * order:<11g} {norm:<11g} 0")
    return "\n".join(lines) + "\n\n"


def log(*tables):
    return "Circuit: yanora ota thd study\n\n" + "".join(tables) + "Note: Simulation executed from .control section\n"


def three(loop=LOOP):
    return log(table("i(vout_loop)", loop), table("i(vout_gain)", [value / 10 for value in loop]),
               table("i(vout_damping)", [value / 5 for value in loop]))


def test_fourier_of_a_handwritten_log():
    tables = fourier(three())
    assert sorted(tables) == ["i(vout_damping)", "i(vout_gain)", "i(vout_loop)"]
    assert tables["i(vout_loop)"] == pytest.approx(LOOP)


def test_distortion_of_known_magnitudes():
    figures = distortion(LOOP)
    assert figures["fundamental_ua"] == pytest.approx(1.0)
    assert figures["hd2_pct"] == pytest.approx(2.0)
    assert figures["hd3_pct"] == pytest.approx(1.0)
    assert figures["thd_pct"] == pytest.approx(100 * math.sqrt(2e-8 ** 2 + 1e-8 ** 2 + 5e-10 ** 2 + 1e-10 ** 2) / 1e-6)


@pytest.mark.parametrize("first, passes", [(1.01e-12, True), (0.99e-12, False)])
def test_distortion_at_the_fundamental_floor(first, passes):
    magnitudes = [0, first, first / 100, first / 100] + [0] * 6
    if passes:
        assert distortion(magnitudes)["hd2_pct"] == pytest.approx(1.0)
    else:
        with pytest.raises(FourierError, match="under the floor"):
            distortion(magnitudes)


@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-3, True), (1 + 1.1e-3, False), (1 - 1.1e-3, False)])
def test_printed_thd_just_inside_and_past_its_tolerance(scale, passes):
    thd = 100 * math.sqrt(2e-8 ** 2 + 1e-8 ** 2 + 5e-10 ** 2 + 1e-10 ** 2) / 1e-6 * scale
    text = log(table(thd=thd))
    if passes:
        assert "i(vout_loop)" in fourier(text)
    else:
        with pytest.raises(FourierError, match="THD"):
            fourier(text)


def lines_replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GOOD = log(table())


def row_index(order):
    lines = GOOD.splitlines()
    return next(index for index, line in enumerate(lines) if line.startswith("--------")) + 1 + order


def row_edited(order, change):
    """GOOD with the row of one harmonic passed through change, which returns the lines in its place."""
    lines = GOOD.splitlines()
    index = row_index(order)
    return "\n".join(lines[:index] + change(lines[index]) + lines[index + 1:]) + "\n"


def field_set(position, value):
    def change(line):
        fields = line.split()
        fields[position] = value
        return ["  ".join(fields)]
    return change


def truncated(order):
    return "\n".join(GOOD.splitlines()[:row_index(order)]) + "\n"


@pytest.mark.parametrize("text, says", [
    (row_edited(2, field_set(2, "2e-08x")), "harmonic 2: '2e-08x' is not a number"),
    (row_edited(3, field_set(2, "nan")), "harmonic 3: 'nan' is not a finite number"),
    (row_edited(3, field_set(1, "3.1e+06")), "at 3.1e\\+06 Hz, not 3e\\+06 Hz"),
    (row_edited(4, field_set(2, "-1e-12")), "magnitude -1e-12 is negative"),
    (row_edited(4, field_set(4, "0.x")), "harmonic 4: '0.x' is not a number"),
    (row_edited(4, lambda line: [line.rsplit(None, 1)[0]]), "harmonic 4: cannot parse"),
    (row_edited(5, lambda line: []), "harmonic 5: the row reads harmonic 6"),
    (row_edited(9, lambda line: [line, " 10  1e+07  0  0  0  0"]), "after the last harmonic"),
    (truncated(7), "harmonic 7: missing"),
    (log(table(count=9)), "9 rows, not DC and 9 harmonics"),
    (log(table(magnitudes=LOOP[:9])), "9 rows, not DC and 9 harmonics"),
    (lines_replaced(GOOD, "  No. Harmonics: 10,", "  No. Harmonic: 10,"), "cannot parse the summary line"),
    (lines_replaced(GOOD, "THD: ", "THD: x"), "THD: 'x"),
    (lines_replaced(GOOD, "Harmonic Frequency", "Harmonic Freq"), "heading is missing"),
    (lines_replaced(GOOD, "-------- ---------", "-------- "), "heading is missing"),
    (log(table(), table()), "appears twice"),
])
def test_garbled_fourier_table_fails(text, says):
    with pytest.raises(FourierError, match=says):
        fourier(text)


def test_missing_table_fails():
    text = log(table("i(vout_loop)"), table("i(vout_gain)"))
    with pytest.raises(FourierError, match="no fourier table of i\\(vout_damping\\)"):
        rows_of_log(text, "tt", 1, 141.0)


def test_rows_of_a_log():
    rows = rows_of_log(three(), "slow", 0.5, 52.3)
    assert [row["cell"] for row in rows] == ["ota_loop", "ota_gain", "ota_damping"]
    assert rows[1]["fundamental_ua"] == pytest.approx(0.1)
    assert rows[2]["hd3_pct"] == pytest.approx(1.0)
    assert {row["corner"] for row in rows} == {"slow"}
    assert {row["ibias_ratio"] for row in rows} == {0.5}


# BOOKKEEPING
def every_row():
    return [{"cell": cell, "corner": corner, "ibias_ratio": ratio, "amplitude_mv": amplitude}
            for cell in ota_thd.VECTORS for corner in ("tt", "slow", "fast")
            for ratio in ota_thd.RATIOS for amplitude in ota_thd.AMPLITUDES_MV]


def test_every_row_present_passes():
    rows = every_row()
    assert len(rows) == 3 * 3 * 5 * 12
    check_rows(rows)


@pytest.mark.parametrize("where", [0, -1])
def test_a_missing_amplitude_row_fails(where):
    rows = every_row()
    del rows[where]
    with pytest.raises(StudyError, match="1 rows are missing"):
        check_rows(rows)


def test_a_doubled_row_fails():
    rows = every_row()
    with pytest.raises(StudyError, match="appears twice"):
        check_rows(rows + rows[5:6])


def test_a_row_of_another_amplitude_fails():
    rows = every_row()
    rows[3] = dict(rows[3], amplitude_mv=141.4)
    with pytest.raises(StudyError, match="none of the study's"):
        check_rows(rows)


def test_the_amplitudes_span_the_study_and_hold_the_thd_point():
    amplitudes = ota_thd.AMPLITUDES_MV
    assert (amplitudes[0], amplitudes[-1]) == (10.0, 400.0)
    assert 141.0 in amplitudes
    steps = [later / earlier for earlier, later in zip(amplitudes, amplitudes[1:])]
    assert min(steps) > 1.38 and max(steps) < 1.43


def test_locked_corners():
    lines = corners()
    assert list(lines) == ["tt", "slow", "fast"]
    assert lines["slow"][0].endswith("mos_ss") and lines["slow"][2].endswith("cap_wcs")
    assert lines["slow"][3:] == [".param vdd=3", ".temp 85"]
    assert lines["fast"][2].endswith("cap_bcs") and lines["fast"][1].endswith("res_typ")


@pytest.mark.parametrize("text, says", [
    (None, "cannot read"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\] tables"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\ntemp = 27\n", "lacks the corners slow, fast"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\n", "lacks 'temp'"),
])
def test_bad_corner_file_fails(tmp_path, text, says):
    source = tmp_path / "ota.limits.toml"
    if text is not None:
        source.write_text(text)
    with pytest.raises(StudyError, match=says):
        corners(source)


# SCRIPT
def fake_rows(points, *args, **kwargs):
    return [{"cell": cell, "corner": corner, "ibias_ratio": ratio, "amplitude_mv": amplitude, "fundamental_ua": 1.5,
             "thd_pct": 0.25, "hd2_pct": 0.01, "hd3_pct": 0.2}
            for corner, ratio, amplitude in points for cell in ota_thd.VECTORS]


def test_script_writes_its_generator_line(tmp_path, monkeypatch):
    monkeypatch.setattr(ota_thd, "measure", fake_rows)
    out = tmp_path / "ota_thd.csv"
    argv = ["--jobs", "2", "--out", str(out), "--runs", str(tmp_path / "runs")]
    assert ota_thd.main(argv) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"# generated by yanora.study.ota_thd with 'python -m yanora.study.ota_thd {' '.join(argv)}'; do not edit"
    assert lines[1] == ",".join(COLUMNS)
    assert len(lines) == 2 + 540
    assert lines[2] == "ota_loop,tt,0.25,10,1.5,0.25,0.01,0.2"


def test_script_with_a_missing_row_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ota_thd, "measure", lambda *args, **kwargs: fake_rows(*args)[:-1])
    out = tmp_path / "ota_thd.csv"
    assert ota_thd.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert "1 rows are missing: ota_damping fast 4 400.0" in capsys.readouterr().err
    assert not out.exists()


def test_script_with_a_bad_jobs_count_fails(tmp_path, monkeypatch, capsys):
    out = tmp_path / "ota_thd.csv"
    assert ota_thd.main(["--jobs", "0", "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert "jobs = 0" in capsys.readouterr().err
    assert not out.exists()


# RUNS
def test_study_deck_of_ideal_standins(tmp_path):
    # The cubic stand-ins are written for 141 mV: HD3 of 1%, 2% and 4%, and on the loop a square term
    # of a2 = 0.5 / V, whose HD2 is a2 A / (2 (1 - 3x)) with x = a3 A^2 / 4.
    rows = measure([("tt", 1, 141.0)], TT, 1, tmp_path, cells=[BIAS, CASES / "ota_hd3_cubic.spice"])
    found = {row["cell"]: row for row in rows}
    x = 1.953370 * 0.141 ** 2 / 4
    hd2 = 100 * 0.5 * 0.141 / (2 * (1 - 3 * x))
    assert found["ota_loop"]["fundamental_ua"] == pytest.approx(10 * 0.141 * (1 - 3 * x), rel=1e-3)
    assert found["ota_loop"]["hd3_pct"] == pytest.approx(1.0, rel=5e-3)
    assert found["ota_loop"]["hd2_pct"] == pytest.approx(hd2, rel=5e-3)
    assert found["ota_loop"]["thd_pct"] == pytest.approx(math.hypot(hd2, 1.0), rel=5e-3)
    assert found["ota_gain"]["hd3_pct"] == pytest.approx(2.0, rel=5e-3)
    assert found["ota_gain"]["hd2_pct"] == pytest.approx(0.0, abs=1e-4)
    assert found["ota_damping"]["hd3_pct"] == pytest.approx(4.0, rel=5e-3)


def test_study_deck_at_the_fundamental_floor(tmp_path):
    rows = measure([("tt", 1, 141.0)], TT, 1, tmp_path / "above", cells=[BIAS, CASES / "ota_hd3_floor_above.spice"])
    assert rows[0]["hd3_pct"] == pytest.approx(1.0, rel=5e-3)
    with pytest.raises(StudyError, match="i\\(vout_loop\\): fundamental .* under the floor"):
        measure([("tt", 1, 141.0)], TT, 1, tmp_path / "below", cells=[BIAS, CASES / "ota_hd3_floor_below.spice"])


def test_study_deck_without_gain_fails(tmp_path):
    with pytest.raises(StudyError, match="tt 1 141.0"):
        measure([("tt", 1, 141.0)], TT, 1, tmp_path, cells=[BIAS, CASES / "ota_no_gain.spice"])


def test_study_deck_with_a_failing_run_fails(tmp_path):
    with pytest.raises(StudyError, match="ngspice"):
        measure([("tt", 1, 141.0), ("tt", 2, 141.0)], TT, 2, tmp_path, cells=[BIAS])


def test_one_amplitude_of_the_cells_against_the_hd3_bench(tmp_path):
    cells = [ROOT / "cells" / f"{name}.spice" for name in ota_thd.INCLUDES]
    rows = measure([("tt", 1, 141.0)], TT, 1, tmp_path / "study", cells=cells)
    bench = run(ROOT / "benches" / "ota_hd3.sp", ["hd3_loop_pct", "hd3_gain_pct", "hd3_damping_pct"], tmp_path / "bench",
                TT["tt"], cells)
    for row in rows:
        name = row["cell"].removeprefix("ota_")
        print(f"{row['cell']}: HD3 {row['hd3_pct']:.4f} % from fourier, {bench[f'hd3_{name}_pct']:.4f} % from ota_hd3")
        assert row["hd3_pct"] == pytest.approx(bench[f"hd3_{name}_pct"], rel=0.01)
