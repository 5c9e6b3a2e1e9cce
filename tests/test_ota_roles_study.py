import csv
import math
from pathlib import Path

import pytest

from yanora.sim import corner_lines, run
from yanora.study import ota_roles
from yanora.study.common import StudyError, corners, ibias_lines
from yanora.study.ota_roles import COLUMNS, FIGURES, FREQUENCIES_HZ, RATIOS, check_rows, measure, row_of_log

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = ROOT / "cells"
BIAS = CASES / "ota_bias_ideal.spice"
TT = {"tt": corner_lines("tt", 3.3, 27)}
STANDIN_FREQUENCIES = (1e6, 1.3e6)


# STAND-IN READINGS BY HAND
# The parts of each stand-in in tests/cases, with every path after a 1 kOhm: ("lag", C) for an RC pole,
# ("lead", L) for an RL zero. A lag of atan(w R C) reads positive and a lead of atan(w L / R) negative.
def angle(path, frequency):
    kind, value = path
    w = 2 * math.pi * frequency
    return math.degrees(math.atan(w * 1e3 * value)) if kind == "lag" else -math.degrees(math.atan(w * value / 1e3))


def magnitude(gm, path, frequency):
    return gm * math.cos(math.radians(angle(path, frequency))) ** (1 if path[0] == "lag" else -1)


FIRST = {"gm2": (12, ("lag", 0.833341e-12)), "gm3": (8, ("lag", 1.38892e-12)),
         "gm4": (1.5, ("lag", 11.1292e-12)), "gm5": (2, ("lag", 16.7279e-12)),
         "gout_loop_ns": 5, "gout_gain_ns": 10, "gout_damping_ns": 20,
         "cout_loop_ff": 2, "cout_gain_ff": 3, "cout_damping_ff": 5,
         "cin_loop_inp_ff": 10, "cin_loop_inn_ff": 14, "cin_damping_inn_ff": 18,
         "gin_loop_inp_ns": 1, "gin_loop_inn_ns": 2, "gin_damping_inn_ns": 3}
SECOND = {"gm2": (8, ("lead", 1.66673e-6)), "gm3": (12, ("lag", 0.555558e-12)),
          "gm4": (2.5, ("lead", 2.77806e-6)), "gm5": (1.25, ("lead", 8.34096e-6)),
          "gout_loop_ns": 25, "gout_gain_ns": 12.5, "gout_damping_ns": 4,
          "cout_loop_ff": 6, "cout_gain_ff": 4, "cout_damping_ff": 1,
          "cin_loop_inp_ff": 16, "cin_loop_inn_ff": 12, "cin_damping_inn_ff": 7,
          "gin_loop_inp_ns": 0.5, "gin_loop_inn_ns": -0.5, "gin_damping_inn_ns": -1.5}


def expected(parts, frequency, wrong_sense=()):
    """Every figure of a stand-in; the OTAs named in wrong_sense are turned round, which takes half a turn off their phase."""
    figures = {name: value for name, value in parts.items() if not isinstance(value, tuple)}
    for name in ("gm2", "gm3", "gm4", "gm5"):
        figures[f"{name}_us"] = magnitude(*parts[name], frequency)
    turn = {name: -180 if name in wrong_sense else 0 for name in ("gm3", "gm4", "gm5")}
    figures["theta_p_deg"] = angle(parts["gm2"][1], frequency) + angle(parts["gm3"][1], frequency) + turn["gm3"]
    figures["theta4_deg"] = angle(parts["gm4"][1], frequency) + turn["gm4"]
    figures["theta5_deg"] = angle(parts["gm5"][1], frequency) + turn["gm5"]
    return figures


def test_hand_readings_of_the_standins_at_1_mhz():
    first, second = expected(FIRST, 1e6), expected(SECOND, 1e6)
    assert (first["theta_p_deg"], first["theta4_deg"], first["theta5_deg"]) == pytest.approx((0.8, 4, 6), abs=1e-4)
    assert (second["theta_p_deg"], second["theta4_deg"], second["theta5_deg"]) == pytest.approx((-0.4, -1, -3), abs=1e-4)
    assert second["gm2_us"] == pytest.approx(8 / math.cos(math.radians(0.6)), rel=1e-6)


# STAND-IN RUNS
# ngspice prints seven digits, and the parts of the stand-ins hold six.
def tolerance(name, want):
    return 1e-5 * abs(want) + (2e-5 if name.endswith("_deg") else 0)


def standin_rows(folder, standin):
    points = [("tt", 1, frequency) for frequency in STANDIN_FREQUENCIES]
    return measure(points, TT, 2, folder, cells=[BIAS, CASES / standin])


@pytest.mark.parametrize("standin, parts", [("ota_roles_first.spice", FIRST), ("ota_roles_second.spice", SECOND)])
def test_study_deck_reads_the_standins(tmp_path, standin, parts):
    for row in standin_rows(tmp_path, standin):
        want = expected(parts, row["frequency_hz"])
        for name in FIGURES:
            where = f"{standin} at {row['frequency_hz']:g} Hz: {name}"
            assert row[name] == pytest.approx(want[name], abs=tolerance(name, want[name])), where


def test_study_deck_reads_a_lead_as_negative(tmp_path):
    for row in standin_rows(tmp_path, "ota_roles_second.spice"):
        assert row["theta_p_deg"] < 0 and row["theta4_deg"] < 0 and row["theta5_deg"] < 0


def test_study_deck_reads_the_wrong_sense_far_from_zero_phase(tmp_path):
    for row in standin_rows(tmp_path, "ota_roles_wrong_sense.spice"):
        want = expected(FIRST, row["frequency_hz"], wrong_sense=("gm3", "gm4", "gm5"))
        for name in ("theta_p_deg", "theta4_deg", "theta5_deg"):
            assert abs(row[name]) > 170, name
            assert row[name] == pytest.approx(want[name], abs=tolerance(name, want[name])), name
        assert row["gm3_us"] == pytest.approx(want["gm3_us"], rel=1e-5)


def test_study_deck_with_a_failing_run_fails(tmp_path):
    with pytest.raises(StudyError, match="tt 1 1000000.0: .*ngspice"):
        measure([("tt", 1, 1e6)], TT, 1, tmp_path, cells=[BIAS])


# HANDWRITTEN LOGS
def log(values=None, drop=(), extra=""):
    values = {"f_hz": 1e6, **{name: 1.0 + index for index, name in enumerate(FIGURES)}, **(values or {})}
    lines = [f"{name} = {value if isinstance(value, str) else format(value, '.9e')}"
             for name, value in values.items() if name not in drop]
    return "Circuit: yanora ota role study\n" + "\n".join(lines) + "\n" + extra


def test_row_of_a_handwritten_log():
    row = row_of_log(log(), "slow", 0.5, 1e6)
    assert (row["corner"], row["ibias_ratio"], row["frequency_hz"]) == ("slow", 0.5, 1e6)
    assert [row[name] for name in FIGURES] == [1.0 + index for index in range(len(FIGURES))]


@pytest.mark.parametrize("text, says", [
    (log(drop=("theta_p_deg",)), "theta_p_deg was not printed"),
    (log(drop=("f_hz",)), "f_hz was not printed"),
    (log({"gm3_us": "1.59x"}), "gm3_us = 1.59x .* is not a number"),
    (log({"cin_loop_inn_ff": "nan"}), "cin_loop_inn_ff = nan .* is not a number"),
    (log({"gout_gain_ns": "1.2e-08,0.0e+00"}), "gout_gain_ns = 1.2e-08,0.0e\\+00 .* is not a number"),
    (log(extra="gm5_us = 1.6\n"), "gm5_us was printed 2 times"),
    (log({"f_hz": 1e6 * (1 + 1.1e-6)}), "ran at 1000001.1 Hz, not 1000000 Hz"),
    (log({"f_hz": 1.3e6}), "ran at 1300000 Hz, not 1000000 Hz"),
])
def test_garbled_log_fails(text, says):
    with pytest.raises(StudyError, match=says):
        row_of_log(text, "tt", 1, 1e6)


def test_frequency_just_inside_its_tolerance_passes():
    assert row_of_log(log({"f_hz": 1e6 * (1 + 0.9e-6)}), "tt", 1, 1e6)["gm2_us"] == 1.0


# BOOKKEEPING
def every_row():
    return [{"corner": corner, "ibias_ratio": ratio, "frequency_hz": frequency}
            for corner in ("tt", "slow", "fast") for ratio in RATIOS for frequency in FREQUENCIES_HZ]


def test_every_row_present_passes():
    rows = every_row()
    assert len(rows) == 3 * 5 * 7
    check_rows(rows)


@pytest.mark.parametrize("where", [0, -1])
def test_a_missing_row_fails(where):
    rows = every_row()
    del rows[where]
    with pytest.raises(StudyError, match="1 rows are missing"):
        check_rows(rows)


def test_a_doubled_row_fails():
    rows = every_row()
    with pytest.raises(StudyError, match="appears twice"):
        check_rows(rows + rows[7:8])


def test_a_row_of_another_frequency_fails():
    rows = every_row()
    rows[3] = dict(rows[3], frequency_hz=1.05e6)
    with pytest.raises(StudyError, match="none of the study's"):
        check_rows(rows)


def test_the_frequencies_and_ratios_of_the_study():
    assert FREQUENCIES_HZ == pytest.approx([0.8e6 + 0.1e6 * step for step in range(7)])
    assert RATIOS == (0.25, 0.5, 1, 2, 4)


# SCRIPT
def fake_rows(points, *args, **kwargs):
    return [{"corner": corner, "ibias_ratio": ratio, "frequency_hz": frequency,
             **{name: 1.5 for name in FIGURES}} for corner, ratio, frequency in points]


def test_script_writes_its_generator_line(tmp_path, monkeypatch):
    monkeypatch.setattr(ota_roles, "measure", fake_rows)
    out = tmp_path / "ota_roles.csv"
    argv = ["--jobs", "2", "--out", str(out), "--runs", str(tmp_path / "runs")]
    assert ota_roles.main(argv) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"# generated by yanora.study.ota_roles with 'python -m yanora.study.ota_roles {' '.join(argv)}'; do not edit"
    assert lines[1] == ",".join(COLUMNS)
    assert len(lines) == 2 + 105
    assert lines[2] == "tt,0.25,800000," + ",".join(["1.5"] * len(FIGURES))


def test_script_with_a_missing_row_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ota_roles, "measure", lambda *args, **kwargs: fake_rows(*args)[:-1])
    out = tmp_path / "ota_roles.csv"
    assert ota_roles.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert "1 rows are missing: fast 4 1400000.0" in capsys.readouterr().err
    assert not out.exists()


def test_script_with_a_failing_run_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    def failing(points, lines, jobs, parent, **kwargs):
        return measure(points[:1], lines, jobs, parent, cells=[BIAS])

    monkeypatch.setattr(ota_roles, "measure", failing)
    out = tmp_path / "ota_roles.csv"
    assert ota_roles.main(["--jobs", "1", "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert "error: tt 0.25 800000.0: " in capsys.readouterr().err
    assert not out.exists()


# COMMITTED DATA
def committed():
    lines = (ROOT / "doc" / "data" / "ota_roles.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by yanora.study.ota_roles with 'python -m yanora.study.ota_roles")
    rows = list(csv.DictReader(lines[1:]))
    assert list(rows[0]) == list(COLUMNS)
    return [{"corner": row["corner"], "ibias_ratio": float(row["ibias_ratio"]), "frequency_hz": float(row["frequency_hz"]),
             **{name: float(row[name]) for name in FIGURES}} for row in rows]


def test_committed_data_holds_every_row_once_with_finite_figures():
    rows = committed()
    check_rows(rows)
    assert all(math.isfinite(row[name]) for row in rows for name in FIGURES)


# SECOND SIMULATION
@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """The committed row at tt, nominal bias and 1 MHz, the signoff ac bench and the RC corner of the loop OTA's inp."""
    folder = tmp_path_factory.mktemp("roles")
    lines = corners()["tt"]
    cells = [CELLS / f"{name}.spice" for name in ("ota_bias", "ota_loop", "ota_gain", "ota_damping", "ota_damping_tail_halved")]
    bench = run(ROOT / "benches" / "ota_ac.sp", ["gm_loop_us", "gm_damping_us", "theta_loop_deg", "theta_gain_deg",
                                                 "theta_damping_deg", "gout_loop_ns"], folder / "ac", lines, cells)
    corner = run(CASES / "ota_roles_rc_corner.sp", ["f_corner_hz", "r_series"], folder / "corner",
                 lines + ibias_lines(1), cells[:2])
    row = next(row for row in committed() if (row["corner"], row["ibias_ratio"], row["frequency_hz"]) == ("tt", 1, 1e6))
    return row, bench, corner


def test_loop_gm_and_excess_phase_against_the_ac_bench(second):
    # 1% on Gm and 10% on the phases: the ac bench drives both inputs in antiphase with one bias cell for
    # all its OTAs, the study one input with a bias cell for each, and at this point the two agree to
    # 0.1% on Gm and on theta_p. A factor of 2 or a reversed sign lies far outside either.
    row, bench, _ = second
    print(f"\ngm2 {row['gm2_us']:.4f} uS, gm3 {row['gm3_us']:.4f} uS against gm_loop {bench['gm_loop_us']:.4f} uS; "
          f"theta_p {row['theta_p_deg']:.5f} deg against 2 theta_loop {2 * bench['theta_loop_deg']:.5f} deg")
    assert row["gm2_us"] == pytest.approx(bench["gm_loop_us"], rel=0.01)
    assert row["gm3_us"] == pytest.approx(bench["gm_loop_us"], rel=0.01)
    assert row["theta_p_deg"] == pytest.approx(2 * bench["theta_loop_deg"], rel=0.1)


def test_gain_and_damping_against_the_ac_bench(second):
    # The ac bench reads the real part of Gm, so gm5 is taken as gm5 cos(theta5). Tolerances as for the loop OTA.
    row, bench, _ = second
    real = row["gm5_us"] * math.cos(math.radians(row["theta5_deg"]))
    print(f"\ngm5 cos(theta5) {real:.4f} uS against gm_damping {bench['gm_damping_us']:.4f} uS; "
          f"theta4 {row['theta4_deg']:.4f} deg against {bench['theta_gain_deg']:.4f} deg; "
          f"theta5 {row['theta5_deg']:.4f} deg against {bench['theta_damping_deg']:.4f} deg")
    assert real == pytest.approx(bench["gm_damping_us"], rel=0.01)
    assert row["theta4_deg"] == pytest.approx(bench["theta_gain_deg"], rel=0.1)
    assert row["theta5_deg"] == pytest.approx(bench["theta_damping_deg"], rel=0.1)


def test_loop_output_conductance_against_the_ac_bench(second):
    # 5%: the ac bench drives the outputs of three OTAs at once on one bias cell, and at this point the
    # two read within 0.5%.
    row, bench, _ = second
    print(f"\ngout_loop {row['gout_loop_ns']:.4f} nS against {bench['gout_loop_ns']:.4f} nS")
    assert row["gout_loop_ns"] == pytest.approx(bench["gout_loop_ns"], rel=0.05)


def test_loop_input_capacitance_against_the_rc_corner(second):
    # The corner of r_series into inp sits where (1 + R gin)^2 + (w R C)^2 = 2. gin of the study's row
    # (about -0.5 nS against 1/R of 75 nS) moves C by about 0.6%, so it is taken in, and 1% is held.
    row, _, corner = second
    resistance, frequency = corner["r_series"], corner["f_corner_hz"]
    plain = 1e15 / (2 * math.pi * resistance * frequency)
    taken_in = plain * math.sqrt(2 - (1 + resistance * 1e-9 * row["gin_loop_inp_ns"]) ** 2)
    print(f"\ncin_loop_inp {row['cin_loop_inp_ff']:.4f} fF; corner {frequency / 1e6:.4f} MHz through "
          f"{resistance / 1e6:g} MOhm reads {plain:.4f} fF, {taken_in:.4f} fF with gin taken in")
    assert taken_in == pytest.approx(row["cin_loop_inp_ff"], rel=0.01)
