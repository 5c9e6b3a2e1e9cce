import math
import shutil
from pathlib import Path

import pytest

from yanora.model import predict
from yanora.model.predict import PredictionError, circuit, figures_at, load_roles, predictions

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc" / "data"


def committed():
    lines = [line for line in (DATA / "model_predictions.csv").read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    return [dict(zip(names, line.split(","))) for line in lines[1:]]


def row(rows, corner, ratio, model):
    found = [item for item in rows if item["corner"] == corner and float(item["ibias_ratio"]) == ratio
             and item["model"] == model]
    assert len(found) == 1
    return {name: (value if name in ("corner", "model") else float(value)) for name, value in found[0].items()}


# COMMITTED PREDICTIONS
def test_committed_predictions_follow_the_studies(tmp_path):
    predict.main(["--out", str(tmp_path / "predictions.csv")])
    fresh = (tmp_path / "predictions.csv").read_text().splitlines()[1:]
    assert fresh == (DATA / "model_predictions.csv").read_text().splitlines()[1:]


def test_every_corner_and_bias_is_predicted():
    rows = committed()
    assert {(item["corner"], float(item["ibias_ratio"]), item["model"]) for item in rows} == {
        (corner, ratio, model) for corner in ("tt", "slow", "fast") for ratio in (1.0, 0.5)
        for model in ("eq5", "loaded")}
    assert len(rows) == 12


# HAND CALCULATIONS AT TT AND NOMINAL BIAS
def test_eq5_row_by_hand():
    found = row(committed(), "tt", 1.0, "eq5")
    figures = figures_at(load_roles()["tt", 1.0], found["f0_hz"], "tt 1x")
    gm2, gm3, gm4, gm5 = (1e-6 * figures[f"gm{index}_us"] for index in range(2, 6))
    theta_p = math.radians(figures["theta_p_deg"])
    c6, c7 = 2e-12, 2.1e-12

    # small signal: omega_0 = sqrt(gm2 gm3 / (C6 C7)) cos(theta_p / sqrt(2)), Q = tau_Q omega_0 C7 / gm5,
    # H_max = tau_Q gm4 / gm5
    omega0 = math.sqrt(gm2 * gm3 / (c6 * c7))
    tau = 1 / (1 - omega0 * c7 / gm5 * math.sin(theta_p))
    assert found["f0_hz"] == pytest.approx(omega0 * math.cos(theta_p / math.sqrt(2)) / (2 * math.pi), rel=1e-5)
    assert found["q"] == pytest.approx(tau * omega0 * c7 / gm5, rel=1e-5)
    assert found["gain_db"] == pytest.approx(20 * math.log10(tau * gm4 / gm5), abs=1e-4)

    # at 100 mVrms: alphas from the row's own THD columns, then eqs. (5a) to (5c)
    a2, a3, a4, a5 = (math.sqrt(1 - found[f"thd_gm{index}_pct"] / 100) for index in range(2, 6))
    q = omega0 * c7 / gm5
    gamma = math.sqrt(a2 * a3) / a5
    rho = q * math.sin(theta_p)
    assert found["vo_mv"] == pytest.approx(141.421, abs=1e-3)
    assert found["f0_tilde_hz"] == pytest.approx(found["f0_hz"] * math.sqrt(a2 * a3), rel=1e-5)
    assert found["q_tilde"] == pytest.approx(q * gamma / (1 - rho * gamma), rel=1e-5)
    assert found["gain_tilde_db"] == pytest.approx(20 * math.log10(gm4 / gm5 * a4 / a5 / (1 - rho * gamma)), abs=1e-4)
    # |Vm| = gm2 alpha2 |Vo| / (omega C6) and |Vi| = |Vo| / H_max
    omega = 2 * math.pi * found["f0_tilde_hz"]
    assert found["vm_mv"] == pytest.approx(gm2 * a2 * found["vo_mv"] / (omega * c6), rel=1e-4)
    assert found["vi_mv"] == pytest.approx(found["vo_mv"] / 10 ** (found["gain_tilde_db"] / 20), rel=1e-4)


def test_loaded_row_by_hand():
    """The loading as extra damping and the lag of gm5 as extra stiffness.

    G = gm5 cos(theta5) + g_vo + g_vm C7 / C6 damps vo, and the lag of gm5 adds omega gm5 sin(theta5) / C7 to
    omega_0 squared, so omega_0 rises by sin(theta5) / (2 Q) and the -3 dB points close in by the same share.
    """
    found = row(committed(), "tt", 1.0, "loaded")
    values = circuit(figures_at(load_roles()["tt", 1.0], found["f0_hz"], "tt 1x"), loaded=True)
    omega0 = math.sqrt(values["gm2"] * values["gm3"] / (values["c6"] * values["c7"]))
    q0 = omega0 * values["c7"] / values["gm5"]
    stiffening = math.sin(values["theta5"]) / (2 * q0)
    omega = omega0 * (1 + stiffening)
    damping = (values["gm5"] * math.cos(values["theta5"]) + values["g_vo"] + values["g_vm"] * values["c7"] / values["c6"]
               - omega * values["c7"] * math.sin(values["theta_p"]))
    assert found["f0_hz"] == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert found["q"] == pytest.approx(omega * values["c7"] / damping * (1 - stiffening), rel=0.005)
    assert found["gain_db"] == pytest.approx(20 * math.log10(values["gm4"] / damping), abs=0.02)


def test_node_capacitance_lowers_f0():
    rows = committed()
    for corner in ("tt", "slow", "fast"):
        for ratio in (1.0, 0.5):
            assert row(rows, corner, ratio, "loaded")["f0_hz"] < row(rows, corner, ratio, "eq5")["f0_hz"]


# FILES THAT FAIL
def roles_copy(tmp_path, change=None):
    path = tmp_path / "roles.csv"
    text = (DATA / "ota_roles.csv").read_text()
    path.write_text(change(text) if change else text)
    return path


def first_row(text, edit):
    lines = text.splitlines(keepends=True)
    lines[2] = edit(lines[2])
    return "".join(lines)


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("gm5_us", "gm_5"), "lacks the columns gm5_us"),
    (lambda text: first_row(text, lambda line: line.replace(",", ",x", 4)), "line 3: cannot parse"),
    (lambda text: first_row(text, lambda line: line.rstrip("\n") + ",1\n"), "line 3: has 23 fields, not 22"),
    (lambda text: first_row(text, lambda line: line.replace(line.split(",")[5], "nan", 1)), "not finite"),
    (lambda text: "".join(line for line in text.splitlines(keepends=True) if not line.startswith("slow,0.5,")),
     "no rows for slow 0.5x"),
])
def test_role_file_that_fails(tmp_path, change, message):
    with pytest.raises(PredictionError, match=message):
        predictions(roles_path=roles_copy(tmp_path, change))


def test_role_frequency_twice(tmp_path):
    lines = (DATA / "ota_roles.csv").read_text().splitlines(keepends=True)
    path = tmp_path / "roles.csv"
    path.write_text("".join(lines + [lines[2]]))
    with pytest.raises(PredictionError, match="each once"):
        load_roles(path)


def test_missing_role_file(tmp_path):
    with pytest.raises(PredictionError, match="cannot read"):
        load_roles(tmp_path / "absent.csv")


@pytest.mark.parametrize("frequency, passes", [(0.8e6, True), (1.4e6, True), (0.7999e6, False), (1.4001e6, False)])
def test_frequency_at_the_ends_of_the_study(frequency, passes):
    table = load_roles()["tt", 1.0]
    if passes:
        assert figures_at(table, frequency, "tt 1x")["gm2_us"] > 0
    else:
        with pytest.raises(PredictionError, match="off the study"):
            figures_at(table, frequency, "tt 1x")


def test_capacitors_move_f0():
    # f0 follows 1 / sqrt(C6 C7): 2.2 pF for C7 and its load against 2.1 pF
    nominal = row(predictions(), "tt", 1.0, "eq5")
    larger = row(predictions(c7=2.1e-12), "tt", 1.0, "eq5")
    assert larger["c7_pf"] == pytest.approx(2.2)
    assert larger["f0_hz"] / nominal["f0_hz"] == pytest.approx(math.sqrt(2.1 / 2.2), rel=2e-3)


@pytest.mark.parametrize("change", [dict(c6=0), dict(c7=-1e-12), dict(load=float("nan"))])
def test_bad_capacitors_fail(change):
    with pytest.raises(PredictionError, match="must be a positive number"):
        predictions(**change)


def test_capacitors_that_put_f0_off_the_study_fail():
    # 4 pF puts f0 near 0.62 MHz at tt, under the study's 0.8 MHz
    with pytest.raises(PredictionError, match="off the study"):
        predictions(c6=4e-12, c7=4e-12)


def test_thd_file_without_a_cell(tmp_path):
    path = tmp_path / "thd.csv"
    path.write_text("".join(line for line in (DATA / "ota_thd.csv").read_text().splitlines(keepends=True)
                            if not line.startswith("ota_gain,fast,")))
    with pytest.raises(PredictionError, match="no THD curve"):
        predictions(thd_path=path)


# SETTLING
@pytest.mark.parametrize("change, passes", [(0.9e-6, True), (1.1e-6, False)])
@pytest.mark.parametrize("where", [0, 2])
def test_settling_just_inside_and_past_its_limit(change, passes, where):
    last = [1.0, 1.0, 1.0]
    last[where] = 1.0 + change
    history = [(1.0, 1.0, 1.0), tuple(last)]
    if passes:
        predict._settled(history, "tt 1x")
    else:
        with pytest.raises(PredictionError, match="still moved"):
            predict._settled(history, "tt 1x")
