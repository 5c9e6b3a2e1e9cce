import math
import re
import time
from pathlib import Path

import numpy
import pytest

from yanora.model import predict
from yanora.model.equations import measure, responses, tau_q
from yanora.sim import corner_lines
from yanora.study import ota_roles, q30
from yanora.study import tau_q as study
from yanora.study.common import StudyError, corners, run_log, write_csv
from yanora.study.tau_q import FitError, fit_biquad, grid_of_log, load, row_of_log

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TT = corner_lines("tt", 3.3, 27)
BIAS = [".param ibias_nominal=1.5u", ".param ibias_ratio=1"]


def biquad(frequencies, f0=1e6, q=10.0, gain=1.0, lag_deg=0.0):
    s, w0 = 2j * math.pi * numpy.asarray(frequencies), 2 * math.pi * f0
    return gain * numpy.exp(-1j * math.radians(lag_deg)) * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


def grid(f0, q, points=80):
    """The bench's grid: points from f0 (1 - 1.975/Q) to f0 (1 + 1.975/Q)."""
    return f0 * (1 + numpy.linspace(-1.975, 1.975, points) / q)


# FIT ON SYNTHETIC RESPONSES
@pytest.mark.parametrize("f0, q, gain, lag_deg", [(1e6, 10, 1.0, 0), (0.81e6, 35.3, 1.15, 11.5), (1.19e6, 10.2, 0.5, -3)])
def test_fit_of_an_exact_biquad(f0, q, gain, lag_deg):
    fit = fit_biquad(grid(f0, q), biquad(grid(f0, q), f0, q, gain, lag_deg))
    assert fit.f0_hz == pytest.approx(f0, rel=1e-9)
    assert fit.q == pytest.approx(q, rel=1e-9)
    assert fit.gain_db == pytest.approx(20 * math.log10(gain), abs=1e-9)
    assert fit.lag_deg == pytest.approx(lag_deg, abs=1e-6)
    assert fit.residual < 1e-9 and fit.points == 20


def test_fit_of_a_biquad_behind_a_delay():
    # the lag of gm4 in the filter rises about as the frequency
    frequencies = grid(0.8e6, 30)
    fit = fit_biquad(frequencies, biquad(frequencies, 0.8e6, 30, 1.3) * numpy.exp(-1j * math.radians(8) * frequencies / 0.8e6))
    assert (fit.f0_hz, fit.q) == pytest.approx((0.8e6, 30), rel=1e-8)
    assert fit.delay_s == pytest.approx(math.radians(8) / (2 * math.pi * 0.8e6), rel=1e-6)


def delayed(slope):
    frequencies = grid(1e6, 10)
    return frequencies, biquad(frequencies) * numpy.exp(-1j * slope * frequencies / 1e6)


def test_slope_of_the_lag_just_inside_and_just_past_its_limit():
    assert fit_biquad(*delayed(0.99)).q == pytest.approx(10, rel=1e-9)
    assert fit_biquad(*delayed(-0.99)).q == pytest.approx(10, rel=1e-9)
    with pytest.raises(FitError, match="rises by 1.01.* more than 1"):
        fit_biquad(*delayed(1.01))


def test_slope_that_has_not_settled_fails(monkeypatch):
    monkeypatch.setattr(study, "SLOPE_STEPS", 1)
    with pytest.raises(FitError, match="still moved by .* in the last of 1 steps"):
        fit_biquad(*delayed(0.2))


# The loop of the reference with C6 = C7 = 2.5 pF, gm2 = gm3 = 12 uS, gm5 = 0.4 uS (Q = 30) and gm4 = 0.5 uS.
LOOP = {"gm2": 12e-6, "gm3": 12e-6, "gm4": 0.5e-6, "gm5": 0.4e-6, "c6": 2.5e-12, "c7": 2.5e-12}
W0 = 12e-6 / 2.5e-12


def loop_fit(**extra):
    extra = {"theta_p": 0.0, **extra}
    small = measure(lambda omega: responses(omega, **LOOP, **extra)[0], 0.8 * W0, 1.25 * W0)
    frequencies = grid(small.omega_peak / (2 * math.pi), small.q)
    fit = fit_biquad(frequencies, [responses(2 * math.pi * f, **LOOP, **extra)[0] for f in frequencies])
    return fit, small.q


@pytest.mark.parametrize("theta_deg", [0.336, -0.336, 0.672])
def test_fit_of_a_loop_with_a_lag(theta_deg):
    # tau_Q of eq. (8) tells the three apart: 36.40, 25.51 and 46.29
    fit, q_3db = loop_fit(theta_p=math.radians(theta_deg))
    assert fit.q == pytest.approx(q_3db, rel=1e-6)
    assert fit.q == pytest.approx(30 * tau_q(30, math.radians(theta_deg)), rel=1e-4)
    assert fit.residual < 1e-6


def test_fit_of_a_loop_with_a_conductance_on_vo():
    fit, _ = loop_fit(g_vo=0.04e-6)
    assert fit.q == pytest.approx(W0 * 2.5e-12 / 0.44e-6, rel=1e-9)


def test_fit_of_a_loop_with_a_conductance_on_vm():
    # referred to vo by C7/C6, and so 0.01% off a plain conductance on vo
    fit, q_3db = loop_fit(g_vm=0.04e-6)
    assert fit.q == pytest.approx(q_3db, rel=1e-6)
    assert fit.q == pytest.approx(W0 * 2.5e-12 / 0.44e-6, rel=2e-4)


def test_noisy_points_fail():
    frequencies = grid(1e6, 10)
    noise = numpy.random.default_rng(1).normal(0, 0.03, (2, frequencies.size))
    # the slope of the lag is read from the curvature of 1/H, so noise sends it off first
    with pytest.raises(FitError, match="misses the band by up to|the lag of c rises by"):
        fit_biquad(frequencies, biquad(frequencies) * (1 + noise[0] + 1j * noise[1]))
    with pytest.raises(FitError, match="misses the band by up to"):
        fit_biquad(frequencies, biquad(frequencies) * (1 + noise[0]))


def few(inside):
    """A point under -3 dB on each side and inside points within 0.4/Q of f0 of a Q = 10 biquad."""
    offsets = [-2.0, *numpy.linspace(-0.4, 0.4, inside), 2.0]
    frequencies = [1e6 * (1 + offset / 10) for offset in offsets]
    return frequencies, biquad(frequencies)


def test_five_points_in_the_band_pass():
    assert fit_biquad(*few(5)).q == pytest.approx(10, rel=1e-9)


def test_four_points_in_the_band_fail():
    with pytest.raises(FitError, match="holds 4 points, fewer than 5"):
        fit_biquad(*few(4))


def test_residual_just_inside_and_just_past_its_limit():
    frequencies = grid(1e6, 10)
    responses_ = biquad(frequencies) * (1 + 0.004 * numpy.cos(37 * numpy.arange(frequencies.size)))
    residual = fit_biquad(frequencies, responses_, limit=1).residual
    assert 1e-3 < residual < 1e-2
    assert fit_biquad(frequencies, responses_, limit=residual * (1 + 1e-9)).residual == residual
    with pytest.raises(FitError, match="misses the band"):
        fit_biquad(frequencies, responses_, limit=residual * (1 - 1e-9))


@pytest.mark.parametrize("low, high", [(0.002, 0.006), (0.006, 0.002)])
def test_residual_is_the_largest_in_both_orders(low, high):
    frequencies = grid(1e6, 10)
    bent = biquad(frequencies)
    bent[32] *= 1 + low
    bent[47] *= 1 + high
    residual = fit_biquad(frequencies, bent).residual
    assert 0.8 * max(low, high) < residual < 1.05 * max(low, high)


@pytest.mark.parametrize("first, second", [(1.0, 0.3), (0.3, 1.0)])
def test_the_higher_of_two_peaks_is_fitted_in_both_orders(first, second):
    frequencies = numpy.linspace(0.6e6, 1.6e6, 2001)
    both = biquad(frequencies, 0.8e6, 50, first) + biquad(frequencies, 1.3e6, 50, second)
    fit = fit_biquad(frequencies, both, limit=0.05)
    assert fit.f0_hz == pytest.approx(0.8e6 if first > second else 1.3e6, rel=1e-3)


@pytest.mark.parametrize("frequencies, says", [
    (numpy.linspace(0.5e6, 0.95e6, 80), "highest at .* an end of the points"),
    (numpy.linspace(1.05e6, 1.5e6, 80), "highest at .* an end of the points"),
    (numpy.linspace(0.97e6, 1.03e6, 80), "the -3 dB band reaches an end"),
])
def test_a_response_without_its_peak_and_band_inside_fails(frequencies, says):
    with pytest.raises(FitError, match=says):
        fit_biquad(frequencies, biquad(frequencies))


def test_two_peaks_within_3_db_fail():
    frequencies = numpy.linspace(0.6e6, 1.6e6, 2001)
    with pytest.raises(FitError, match="not one run"):
        fit_biquad(frequencies, biquad(frequencies, 0.8e6, 50, 1.0) + biquad(frequencies, 1.3e6, 50, 0.9))


def test_a_response_that_turns_the_wrong_way_fails():
    # the conjugate of a biquad has its |H| and a phase that rises through the peak
    frequencies = grid(1e6, 10)
    with pytest.raises(FitError, match="no bandpass biquad"):
        fit_biquad(frequencies, numpy.conj(biquad(frequencies)))


@pytest.mark.parametrize("change, says", [
    (lambda f, h: (f, numpy.where(numpy.arange(f.size) == 40, numpy.nan, h)), "not finite"),
    (lambda f, h: (f[:-1], h), "79 frequencies for 80 responses"),
    (lambda f, h: (f[::-1], h[::-1]), "positive and rising"),
    (lambda f, h: (f[:2], h[:2]), "three or more"),
])
def test_a_garbled_input_fails(change, says):
    frequencies = grid(1e6, 10)
    with pytest.raises(FitError, match=says):
        fit_biquad(*change(frequencies, biquad(frequencies)))


# THE DECK ON A STAND-IN
@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """The log of the study deck on an ideal biquad of f0 = 763.944 kHz and Q = 30 behind an all-pass of 8 degrees."""
    folder = tmp_path_factory.mktemp("standin")
    return run_log(study.DECK, folder, TT + BIAS, [CASES / "tau_q_allpass.spice"])


def test_deck_on_the_standin(standin):
    row = row_of_log(standin, "q30", "tt", 1)
    assert row["f0_fit_hz"] == pytest.approx(763943.727, rel=1e-8)
    assert row["q_fit"] == pytest.approx(30, rel=1e-6)
    assert row["gain_fit_db"] == pytest.approx(20 * math.log10(1.25), abs=1e-6)
    assert row["residual"] < 1e-6
    assert (row["f0_hz"], row["q_3db"], row["gain_db"]) == pytest.approx((763943.727, 30, 1.9382), rel=2e-5)
    frequencies, _ = grid_of_log(standin)
    assert frequencies[[0, -1]] == pytest.approx(763946 * (1 + numpy.array([-1.975, 1.975]) / 30), rel=1e-5)


def garble(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


def line_of(text, index):
    return next(line for line in text.splitlines() if line.startswith(f"{index}\t"))


@pytest.mark.parametrize("change, says", [
    (lambda text: garble(text, line_of(text, 17) + "\n", ""), r"log line \d+: holds point 18, not 17"),
    (lambda text: garble(text, line_of(text, 79) + "\n", ""), "holds 79 points, not 80"),
    (lambda text: garble(text, line_of(text, 0) + "\n", ""), r"log line \d+: holds point 1, not 0"),
    (lambda text: garble(text, line_of(text, 40), line_of(text, 40).replace("e-0", "x-0", 1)), r"log line \d+: .* not a number"),
    (lambda text: garble(text, line_of(text, 40), line_of(text, 40).rsplit("\t", 2)[0]), r"log line \d+: has 3 fields, not 4"),
    (lambda text: garble(text, line_of(text, 40), line_of(text, 40) + "\tnan"), r"log line \d+: has 5 fields, not 4"),
    (lambda text: garble(text, line_of(text, 12) + "\n", line_of(text, 12) + "\n\n"), "holds 13 points, not 80"),
    (lambda text: garble(text, "tau_q_im", "tau_q_imag"), "holds 0 grid tables, not one"),
    (lambda text: text + text[text.index("Index"):], "holds 2 grid tables, not one"),
])
def test_garbled_grid_table_fails(standin, change, says):
    with pytest.raises(StudyError, match=says):
        grid_of_log(change(standin))


@pytest.mark.parametrize("change, says", [
    (lambda text: garble(text, "\nq = ", "\nq_peak = "), "q was not printed"),
    (lambda text: garble(text, "\ngain_db = ", "\ngain_db = x"), "gain_db = x.* is not a number"),
])
def test_garbled_peak_figures_fail(standin, change, says):
    with pytest.raises(StudyError, match=says):
        row_of_log(change(standin), "q30", "tt", 1)


# TAU_Q_AC.CSV
def fake_row(case, corner, ratio):
    return {"case": case, "corner": corner, "ibias_ratio": ratio, "f0_hz": 1e6, "q_3db": 10.0, "gain_db": 0.1,
            "f0_fit_hz": 1e6, "q_fit": 10.0, "gain_fit_db": 0.1, "residual": 1e-4}


def fake_csv(folder, change=lambda lines: lines):
    path = Path(folder) / "tau_q_ac.csv"
    write_csv(path, study.MODULE, [], study.COLUMNS, [study.format_row(fake_row(*case)) for case in study.CASES])
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    return path


def test_csv_reads_back(tmp_path):
    rows = load(fake_csv(tmp_path))
    assert list(rows) == list(study.CASES)
    assert rows["q30", "tt", 0.5]["q_fit"] == 10.0


@pytest.mark.parametrize("change, says", [
    (lambda lines: lines[:1] + [lines[1].replace(",q_fit,", ",q_fitted,")] + lines[2:], "lacks the columns q_fit"),
    (lambda lines: lines[:5] + [lines[5].replace(",10,", ",1O,", 1)] + lines[6:], "line 6: q_3db: '1O' is not a number"),
    (lambda lines: lines[:5] + [lines[5].replace(",10,", ",nan,", 1)] + lines[6:], "line 6: q_3db: 'nan' is not a finite"),
    (lambda lines: lines[:3] + [lines[3] + ",1"] + lines[4:], "line 4: has 11 fields, not 10"),
    (lambda lines: lines[:-1], "lacks the cases q30 tt 1x"),
    (lambda lines: lines + lines[-1:], "line 10: q30 tt 1x appears twice"),
    (lambda lines: lines[:2] + [lines[2].replace("q10,tt", "q20,tt")] + lines[3:], "line 3: q20 tt 1x is none"),
    (lambda lines: lines[:2], "lacks the cases"),
    (lambda lines: [], "is empty"),
])
def test_garbled_csv_fails(tmp_path, change, says):
    path = fake_csv(tmp_path, change)
    with pytest.raises(StudyError, match=re.escape(str(path)) + (" " if says.startswith("line") else ": ") + says):
        load(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(StudyError, match=f"{tmp_path / 'none.csv'}: cannot read"):
        load(tmp_path / "none.csv")


# SCRIPT
def fake_roles(lines_by_corner, cells, jobs, parent):
    return [{"corner": corner, "ibias_ratio": ratio, "frequency_hz": frequency, **{name: 1.5 for name in ota_roles.FIGURES}}
            for corner, ratio in study.ROLE_POINTS for frequency in study.ROLE_FREQUENCIES_HZ]


def test_script_writes_both_files(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "measure_cases", lambda cases, *args: [fake_row(*case) for case in cases])
    monkeypatch.setattr(study, "measure_roles", fake_roles)
    out, roles = tmp_path / "tau_q_ac.csv", tmp_path / "q30_roles.csv"
    argv = ["--jobs", "2", "--out", str(out), "--roles-out", str(roles), "--runs", str(tmp_path / "runs")]
    assert study.main(argv) == 0
    line = f"# generated by yanora.study.tau_q with 'python -m yanora.study.tau_q {' '.join(argv)}'; do not edit"
    assert out.read_text().splitlines()[0] == line and roles.read_text().splitlines()[0] == line
    assert roles.read_text().splitlines()[1] == ",".join(ota_roles.COLUMNS)
    assert len(load(out)) == 7
    assert set(predict.load_roles(roles)) == {("tt", 0.5), ("slow", 0.5), ("fast", 0.5), ("tt", 1.0)}


def test_script_with_a_missing_role_row_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    def short(*args):
        rows = fake_roles(*args)[:-1]
        study.check_grid(rows, ("corner", "ibias_ratio", "frequency_hz"),
                         {(row["corner"], row["ibias_ratio"], row["frequency_hz"]) for row in fake_roles(*args)})

    monkeypatch.setattr(study, "measure_cases", lambda cases, *args: [fake_row(*case) for case in cases])
    monkeypatch.setattr(study, "measure_roles", short)
    out, roles = tmp_path / "tau_q_ac.csv", tmp_path / "q30_roles.csv"
    assert study.main(["--out", str(out), "--roles-out", str(roles), "--runs", str(tmp_path / "runs")]) == 1
    assert "1 rows are missing: tt 1 1400000.0" in capsys.readouterr().err
    assert not out.exists() and not roles.exists()


def test_script_with_a_failing_case_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    measure_cases = study.measure_cases

    def failing(cases, lines, cells, jobs, parent):
        return measure_cases(cases[:1], lines, {"q10": [CASES / "bandpass_ac_open.spice"]}, jobs, parent)

    monkeypatch.setattr(study, "measure_cases", failing)
    out, roles = tmp_path / "tau_q_ac.csv", tmp_path / "q30_roles.csv"
    assert study.main(["--out", str(out), "--roles-out", str(roles), "--runs", str(tmp_path / "runs")]) == 1
    assert "error: q10 tt 1: " in capsys.readouterr().err
    assert not out.exists() and not roles.exists()


# COMMITTED DATA
def test_committed_data_read_back():
    rows = load(study.OUT)
    assert all(row["residual"] <= study.RESIDUAL_LIMIT for row in rows.values())
    study.check_roles_file(study.ROLES_OUT)
    assert study.ROLES_OUT.read_text().startswith("# generated by yanora.study.tau_q with 'python -m yanora.study.tau_q")


# FRESH RUN
def test_fresh_run_of_the_copy_at_tt_and_half_bias(tmp_path):
    # The run is deterministic, so on the same kit and ngspice it repeats the committed figures to their printed
    # digits, and a change beyond 0.5% means that the schematic moved. 0.5% is a tenth of the proof's 5% and leaves
    # room for another ngspice build's rounding. A reversed or doubled loop lag moves this Q by about 30%.
    start = time.monotonic()
    cells = q30.build(tmp_path / "q30")
    row = study.measure_cases([("q30", "tt", 0.5)], corners(), {"q30": cells}, 1, tmp_path)[0]
    committed = load(study.OUT)["q30", "tt", 0.5]
    print(f"\nq30 tt 0.5x: Q {row['q_fit']:.4f} fitted, {row['q_3db']:.4f} at -3 dB, committed {committed['q_fit']:.4f}, "
          f"residual {row['residual']:.2e}, {time.monotonic() - start:.1f} s")
    assert row["q_fit"] == pytest.approx(committed["q_fit"], rel=0.005)
    assert row["f0_fit_hz"] == pytest.approx(committed["f0_fit_hz"], rel=0.005)
