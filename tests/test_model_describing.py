import math
import re
from pathlib import Path

import pytest

from yanora.model import (FORMS, CurveError, DescribingCurve, LinearCurve, ModelError, TableCurve, alpha, distorted,
                          distorted_each, load_describing, responses, sweep)
from yanora.sim import corner_lines
from yanora.study.ota_thd import AMPLITUDES_MV
from yanora.study.ota_thd import measure as measure_thd

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
STUDY = ROOT / "doc" / "data" / "ota_thd.csv"
TT = {"tt": corner_lines("tt", 3.3, 27)}

VALUES = dict(gm2=10e-6, gm3=18e-6, gm4=1.3e-6, gm5=1.1e-6, c6=2e-12, c7=2.5e-12, theta_p=0.002)
OMEGA = math.sqrt(10e-6 * 18e-6 / (2e-12 * 2.5e-12))


def cubic(gm, a3, amplitudes):
    """Fundamentals (A peak) of I = gm (v - a3 v^3) at each peak amplitude (V)."""
    return [gm * amplitude * (1 - 0.75 * a3 * amplitude ** 2) for amplitude in amplitudes]


def compression(a3, amplitude):
    return 0.75 * a3 * amplitude ** 2


# HAND CHECK ON A CUBIC STAND-IN
# The cells of tests/cases/ota_describing_cubic.spice: G in S and a3 in 1/V^2
STANDINS = {"ota_loop": (10e-6, 2.0), "ota_gain": (1e-6, 4.0), "ota_damping": (2e-6, 1.0)}
HAND_MV = (10.0, 19.4, 141.0, 199.6)
HAND_PEAK = 0.141
# 5e-4 is a sixtieth of the loop's compression at 141 mV (2.98%) and a thirtieth of the damping's (1.49%), so
# half or twice the compression fails. The alpha of the same rows is held within 1e-4, a twenty-fifth of the
# least of its own compressions (0.25% on the damping).
SHARE_TOLERANCE = 5e-4
ALPHA_TOLERANCE = 1e-4


@pytest.fixture(scope="module")
def standin_rows(tmp_path_factory):
    cells = [CASES / "ota_bias_ideal.spice", CASES / "ota_describing_cubic.spice"]
    return measure_thd([("tt", 1, amplitude) for amplitude in HAND_MV], TT, 2, tmp_path_factory.mktemp("describing"),
                       cells=cells)


@pytest.mark.parametrize("cell", sorted(STANDINS))
def test_share_of_a_cubic_standin_by_hand(standin_rows, cell):
    gm, a3 = STANDINS[cell]
    rows = sorted((row for row in standin_rows if row["cell"] == cell), key=lambda row: row["amplitude_mv"])
    curve = DescribingCurve([row["amplitude_mv"] / 1000 for row in rows], [row["fundamental_ua"] * 1e-6 for row in rows],
                            cell)
    assert curve.gm0 == pytest.approx(gm, rel=1e-3)

    # describing form
    lost = compression(a3, HAND_PEAK)
    assert 0.01 < lost < 0.07
    assert curve(HAND_PEAK) == pytest.approx(1 - lost, abs=SHARE_TOLERANCE)

    # reference form, from THD = HD3 = x / (1 - 3x) with x = a3 A^2 / 4
    x = a3 * HAND_PEAK ** 2 / 4
    row = next(row for row in rows if row["amplitude_mv"] == 141.0)
    found_alpha = alpha(row["thd_pct"] / 100)
    hand_alpha = math.sqrt(1 - x / (1 - 3 * x))
    assert found_alpha == pytest.approx(hand_alpha, abs=ALPHA_TOLERANCE)

    ratio = (1 - curve(HAND_PEAK)) / (1 - found_alpha)
    print(f"{cell}: share {curve(HAND_PEAK):.5f} against {1 - lost:.5f}, alpha {found_alpha:.5f} against {hand_alpha:.5f}, "
          f"compressions in the ratio {ratio:.3f}")
    assert ratio == pytest.approx(3 * x / (1 - hand_alpha), rel=0.02)
    assert 5.5 < ratio < 6


# DESCRIBING CURVES
PURE = [amplitude / 1000 for amplitude in AMPLITUDES_MV]


def pure_curve(a3=2.0, amplitudes=PURE):
    return DescribingCurve(amplitudes, cubic(10e-6, a3, amplitudes), "pure")


def test_forms_of_the_curves():
    assert FORMS == ("reference", "describing")
    assert pure_curve().form == "describing"
    assert LinearCurve().form == "reference"
    assert TableCurve([0.01, 0.1], [1e-4, 1e-2]).form == "reference"


def test_pure_cubic_through_and_between_its_points():
    curve = pure_curve()
    assert curve.gm0 == pytest.approx(10e-6, rel=1e-12)
    for amplitude in PURE:
        assert curve(amplitude) == pytest.approx(1 - compression(2.0, amplitude), abs=1e-12)
    for amplitude in (0.0123, 0.12, 0.17, 0.33):
        assert abs(curve(amplitude) - (1 - compression(2.0, amplitude))) < 1e-4


def test_pure_cubic_below_its_first_point():
    curve = pure_curve()
    assert curve(0) == 1
    assert curve(0.005) == pytest.approx(1 - compression(2.0, 0.005), abs=1e-12)
    assert curve(0.01 * (1 - 1e-9)) == pytest.approx(curve(0.01), abs=1e-12)


@pytest.mark.parametrize("peak, passes", [(0.4, True), (0.4 * (1 + 1e-9), False), (0.4004, False)])
def test_describing_curve_at_its_last_point(peak, passes):
    curve = pure_curve()
    if passes:
        assert curve(peak) == pytest.approx(1 - compression(2.0, 0.4), abs=1e-12)
    else:
        with pytest.raises(CurveError, match="pure at .*past the last point"):
            curve(peak)


@pytest.mark.parametrize("peak", [-0.001, float("nan"), "0.1 V"])
def test_describing_curve_refuses_a_bad_amplitude(peak):
    with pytest.raises(CurveError, match="amplitude"):
        pure_curve()(peak)


@pytest.mark.parametrize("amplitudes, fundamentals, message", [
    ([0.01, 0.02, 0.1], [1e-7, 2e-7, 1e-6], "share does not fall from 0.01 V to 0.02 V"),
    ([0.01, 0.02, 0.1], [1e-7, 1.99e-7, 1.1e-6], "share does not fall from 0.02 V to 0.1 V"),
    ([0.01, 0.02], [1e-7, 8e-7], "Gm0 = 0 S .* not positive"),
    ([0.01, 0.02], [1e-7, 8.2e-7], "Gm0 = -.* not positive"),
    ([0.01, 0.02], [1e-7, 7.9e-7], "share does not fall"),
    ([0.01, 0.02, 0.02], [1e-7, 1.99e-7, 1.98e-7], "do not rise"),
    ([0.02, 0.01], [1.99e-7, 1e-7], "do not rise"),
    ([0, 0.02], [0, 1.99e-7], "amplitude 0 V is 0 or negative"),
    ([-0.01, 0.02], [1e-7, 1.99e-7], "0 or negative"),
    ([0.01, 0.02], [1e-7, 0], "fundamental 0 A .* 0 or negative"),
    ([0.01, 0.02], [-1e-7, 1.99e-7], "fundamental -1e-07 A"),
    ([0.01, float("nan")], [1e-7, 1.99e-7], "finite"),
    ([0.01, 0.02], [1e-7, float("inf")], "finite"),
    ([0.01], [1e-7], "two or more"),
    ([0.01, 0.02], [1e-7], "an amplitude and a fundamental"),
])
def test_describing_curve_refuses_bad_points(amplitudes, fundamentals, message):
    with pytest.raises(CurveError, match=f"^named: .*{message}"):
        DescribingCurve(amplitudes, fundamentals, "named")


def test_describing_curve_names_the_place_of_a_point():
    with pytest.raises(CurveError, match="^line 4: named: fundamental 0 A"):
        DescribingCurve([0.01, 0.02], [1e-7, 0], "named", ["line 3", "line 4"])
    with pytest.raises(CurveError, match="^named: needs a location of every point"):
        DescribingCurve([0.01, 0.02], [1e-7, 1.99e-7], "named", ["line 3"])


# STUDY FILE
HEAD = ("# generated by yanora.study.ota_thd; do not edit\n"
        "cell,corner,ibias_ratio,amplitude_mv,fundamental_ua,thd_pct,hd2_pct,hd3_pct\n")


def row(cell, millivolts, gm, a3):
    microamps = 1e6 * cubic(gm, a3, [millivolts / 1000])[0]
    return f"{cell},tt,1,{millivolts:g},{microamps:.9g},0.1,0,0.1"


ROWS = [row("ota_loop", mv, 10e-6, 2.0) for mv in (10, 20, 100, 141)] + \
       [row("ota_gain", mv, 1e-6, 4.0) for mv in (10, 20, 141)]


def study(tmp_path, rows=ROWS, head=HEAD):
    path = tmp_path / "thd.csv"
    path.write_text(head + "".join(line + "\n" for line in rows))
    return path


def test_study_file_of_the_project():
    curves = load_describing(STUDY)
    assert len(curves) == 45
    assert {curve.form for curve in curves.values()} == {"describing"}
    for key, curve in curves.items():
        assert 0 < curve(0.4) < curve(0.141) < curve(0.01) < 1, key
    # the loop OTA's fundamental at 141 mV against Gm0 of its 10 mV and 13.9 mV points
    assert curves["ota_loop", "tt", 1.0](0.141) == pytest.approx(0.9927, abs=0.0005)


def test_study_file_units(tmp_path):
    curves = load_describing(study(tmp_path))
    assert sorted(curves) == [("ota_gain", "tt", 1.0), ("ota_loop", "tt", 1.0)]
    assert curves["ota_loop", "tt", 1.0].gm0 == pytest.approx(10e-6, rel=1e-6)
    assert curves["ota_gain", "tt", 1.0].gm0 == pytest.approx(1e-6, rel=1e-6)
    assert curves["ota_loop", "tt", 1.0](0.1) == pytest.approx(1 - compression(2.0, 0.1), abs=1e-6)
    assert curves["ota_gain", "tt", 1.0](0.141) == pytest.approx(1 - compression(4.0, 0.141), abs=1e-6)


def test_rows_in_any_order(tmp_path):
    (tmp_path / "forward").mkdir()
    forward = load_describing(study(tmp_path / "forward"))
    backward = load_describing(study(tmp_path, ROWS[::-1]))
    for key, curve in forward.items():
        assert backward[key].gm0 == curve.gm0
        assert backward[key](0.12) == curve(0.12)


def replaced(index, line):
    return ROWS[:index] + [line] + ROWS[index + 1:]


@pytest.mark.parametrize("rows, head, message", [
    (replaced(2, row("ota_loop", 100, 10.2e-6, 2.0)), HEAD, "line 5: ota_loop tt 1x: the share does not fall"),
    (replaced(0, row("ota_loop", 10, 9e-6, 2.0)), HEAD, "line 4: ota_loop tt 1x: the share does not fall"),
    (ROWS + [row("ota_loop", 100, 10e-6, 2.0)], HEAD, "line 10: ota_loop tt 1x has the amplitude 100 mV twice"),
    (replaced(1, ROWS[1].replace(",20,", ",2O,")), HEAD, "line 4: cannot parse"),
    (replaced(1, ROWS[1].split(",")[0] + ",tt,1,20,0.19x,0.1,0,0.1"), HEAD, "line 4: cannot parse"),
    (replaced(1, ROWS[1] + ",7"), HEAD, "line 4: has 9 fields, not 8"),
    (replaced(1, "ota_loop,tt,1,20"), HEAD, "line 4: has 4 fields, not 8"),
    (replaced(1, ""), HEAD, "line 4: has 0 fields, not 8"),
    (replaced(1, ",tt,1,20,0.2,0.1,0,0.1"), HEAD, "line 4: has no cell or corner"),
    (replaced(1, "ota_loop,tt,nan,20,0.2,0.1,0,0.1"), HEAD, "line 4: IBIAS ratio nan"),
    (replaced(1, "ota_loop,tt,0,20,0.2,0.1,0,0.1"), HEAD, "line 4: IBIAS ratio 0"),
    (replaced(3, "ota_loop,tt,1,141,0,0.1,0,0.1"), HEAD, "line 6: ota_loop tt 1x: fundamental 0 A"),
    (replaced(3, "ota_loop,tt,1,141,nan,0.1,0,0.1"), HEAD, "line 6: ota_loop tt 1x: .* not a finite number"),
    (replaced(0, "ota_loop,tt,1,-10,-0.1,0.1,0,0.1"), HEAD, "line 3: ota_loop tt 1x: amplitude -0.01 V"),
    (ROWS[:4] + [ROWS[6]], HEAD, "line 7: ota_gain tt 1x: needs two or more points"),
    (ROWS, HEAD.replace("fundamental_ua", "fundamental"), "lacks the columns fundamental_ua"),
    ([], HEAD, "holds no rows"),
    ([], "", "is empty"),
])
def test_study_file_that_fails(tmp_path, rows, head, message):
    path = study(tmp_path, rows, head)
    with pytest.raises(CurveError, match=f"^{re.escape(str(path))}.*{message}"):
        load_describing(path)


def test_study_file_without_thd(tmp_path):
    head = "# generated by yanora.study.ota_thd; do not edit\ncell,corner,ibias_ratio,amplitude_mv,fundamental_ua\n"
    rows = [line.rsplit(",", 3)[0] for line in ROWS]
    assert load_describing(study(tmp_path, rows, head))["ota_loop", "tt", 1.0](0.1) == pytest.approx(0.985, abs=1e-6)


def test_missing_study_file(tmp_path):
    with pytest.raises(CurveError, match="absent.csv: cannot read"):
        load_describing(tmp_path / "absent.csv")


# FORMS IN THE SWEEP
class Recorder:
    """A curve of a form that keeps every amplitude it was asked for and returns its own constant figure."""

    def __init__(self, figure, form="describing"):
        self.figure = figure
        self.form = form
        self.asked = []

    def __call__(self, peak):
        self.asked.append(peak)
        return self.figure


def quiet_except(name, figure, form="describing"):
    curves = {ota: Recorder(1.0 if form == "describing" else 0.0, form) for ota in ("gm2", "gm3", "gm4", "gm5")}
    curves[name] = Recorder(figure, form)
    return curves


def test_describing_form_multiplies_each_gm_by_its_share():
    quiet = sweep([(OMEGA, 0.1)], curves=Recorder(1.0), form="describing", **VALUES)
    cut_gm4 = sweep([(OMEGA, 0.1)], curves=quiet_except("gm4", 0.96), form="describing", **VALUES)
    cut_gm5 = sweep([(OMEGA, 0.1)], curves=quiet_except("gm5", 0.96), form="describing", **VALUES)
    thd_gm4 = sweep([(OMEGA, 0.1)], curves=quiet_except("gm4", 0.04, "reference"), **VALUES)
    # at omega_0 the gain is about gm4 / gm5, so a share of 0.96 moves it by 0.96, and a THD of 0.04 by sqrt(0.96)
    assert cut_gm4.gain[0] / quiet.gain[0] == pytest.approx(0.96, rel=0.01)
    assert cut_gm5.gain[0] / quiet.gain[0] == pytest.approx(1 / 0.96, rel=0.01)
    assert thd_gm4.gain[0] / quiet.gain[0] == pytest.approx(math.sqrt(0.96), rel=0.01)


def test_describing_form_gives_each_ota_its_own_amplitude():
    curves = {name: Recorder(share) for name, share in (("gm2", 0.99), ("gm3", 0.97), ("gm4", 0.98), ("gm5", 0.995))}
    result = sweep([(OMEGA, 0.05), (OMEGA * 1.01, 0.07)], curves=curves, inner=80, form="describing", **VALUES)
    cut = {**VALUES, "gm2": 0.99 * VALUES["gm2"], "gm3": 0.97 * VALUES["gm3"], "gm4": 0.98 * VALUES["gm4"],
           "gm5": 0.995 * VALUES["gm5"]}
    vo, vm = responses(OMEGA * 1.01, **cut)
    assert result.vo[-1] == pytest.approx(abs(vo) * 0.07, rel=1e-6)
    assert result.vm[-1] == pytest.approx(abs(vm) * 0.07, rel=1e-6)
    assert curves["gm4"].asked[-1] == 0.07
    assert curves["gm2"].asked == curves["gm5"].asked
    assert curves["gm2"].asked[-1] == pytest.approx(result.vo[-1], rel=1e-6)
    assert curves["gm3"].asked[-1] == pytest.approx(result.vm[-1], rel=1e-6)
    assert result.w0_ratio[-1] == pytest.approx(math.cos(0.002 / math.sqrt(2)) * math.sqrt(0.99 * 0.97), rel=1e-12)


def test_describing_form_with_the_curves_of_a_pure_cubic():
    curve = pure_curve(8.0)
    result = sweep([(OMEGA, 0.05)], curves=curve, form="describing", **VALUES)
    vo, vm = result.vo[0], result.vm[0]
    assert result.w0_ratio[0] == pytest.approx(math.cos(0.002 / math.sqrt(2))
                                               * math.sqrt((1 - compression(8.0, vo)) * (1 - compression(8.0, vm))),
                                               rel=1e-9)


@pytest.mark.parametrize("curves, form, says", [
    (pure_curve(), "reference", "'describing' form, not of the 'reference'"),
    (TableCurve([0.01, 0.5], [1e-4, 1e-2]), "describing", "'reference' form, not of the 'describing'"),
    (LinearCurve(), "describing", "'reference' form"),
    (lambda peak: 0.99, "describing", "'reference' form"),
    ({"gm2": pure_curve(), "gm3": pure_curve(), "gm4": LinearCurve(), "gm5": pure_curve()}, "describing", "gm4: "),
    ({"gm2": LinearCurve(), "gm3": LinearCurve(), "gm4": LinearCurve(), "gm5": pure_curve()}, "reference", "gm5: "),
    (pure_curve(), "describe", "unknown form 'describe'"),
    (LinearCurve(), None, "unknown form None"),
])
def test_sweep_refuses_a_curve_of_the_other_form(curves, form, says):
    with pytest.raises(ModelError, match=says):
        sweep([(OMEGA, 0.05)], curves=curves, form=form, **VALUES)


@pytest.mark.parametrize("share, passes", [(1.05, True), (1.0500001, False), (1e-6, True), (0.0, False),
                                           (-0.5, False), (float("nan"), False), ("garbled", False)])
def test_sweep_at_the_limits_of_a_share(share, passes):
    curves = quiet_except("gm3", share)
    if passes:
        found = sweep([(OMEGA, 0.05)], curves=curves, inner=5, form="describing", **VALUES)
        assert curves["gm3"].asked
        assert math.isfinite(found.vo[0])
    else:
        with pytest.raises(ModelError, match="share of gm3"):
            sweep([(OMEGA, 0.05)], curves=curves, inner=5, form="describing", **VALUES)


# FORMS IN DISTORTED
def test_distorted_describing_is_distorted_each_with_the_shares():
    found = distorted(10, 1.2, 0.003, 0.99, 0.996, 0.98, form="describing")
    assert found == pytest.approx(distorted_each(10, 1.2, 0.003, 0.98, 0.996, 0.99, 0.98))


def test_distorted_reads_an_alpha_as_a_share():
    thds = (0.01, 0.004, 0.02)
    reference = distorted(10, 1.2, 0.003, thd_vi=thds[0], thd_vm=thds[1], thd_vo=thds[2])
    describing = distorted(10, 1.2, 0.003, *(math.sqrt(1 - thd) for thd in thds), form="describing")
    assert describing == pytest.approx(reference, rel=1e-12)
    assert distorted(10, 1.2, 0.003, *thds) == reference


@pytest.mark.parametrize("which", range(3))
@pytest.mark.parametrize("share, passes", [(1.05, True), (1.05 + 1e-9, False), (1e-9, True), (0, False),
                                           (float("nan"), False), ("garbled", False)])
def test_distorted_at_the_limits_of_a_share(which, share, passes):
    shares = [0.99, 0.98, 0.97]
    shares[which] = share
    if passes:
        assert distorted(10, 1, 0, *shares, form="describing").h_max > 0
    else:
        with pytest.raises(ModelError, match=f"share\\(\\|{['Vi', 'Vm', 'Vo'][which]}\\|\\)"):
            distorted(10, 1, 0, *shares, form="describing")


def test_share_over_one_reaches_the_equations():
    # a share of 1.05 at Vi raises H_max by 5% against a share of 1
    over = distorted(10, 1, 0, 1.05, 1, 1, form="describing")
    assert over.h_max == pytest.approx(1.05, rel=1e-12)


@pytest.mark.parametrize("call, says", [
    (dict(thd_vi=0.01, vm=0.99, vo=0.99, form="describing"), "thd_vi is a THD"),
    (dict(vi=0.99, vm=0.99, thd_vo=0.01, form="describing"), "thd_vo is a THD"),
    (dict(vi=0.01, thd_vi=0.01, vm=0.01, vo=0.01), "exactly one figure at \\|Vi\\|"),
    (dict(vi=0.01, vo=0.01), "exactly one figure at \\|Vm\\|"),
    (dict(vi=0.01, vm=0.01, vo=0.01, form="describe"), "unknown form 'describe'"),
    (dict(vi=0.99, vm=0.99, vo=0.99, form=""), "unknown form ''"),
])
def test_distorted_refuses_a_mixed_or_unknown_form(call, says):
    with pytest.raises(ModelError, match=says):
        distorted(10, 1, 0.001, **call)
