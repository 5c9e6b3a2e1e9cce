import functools

import pytest

from yanora.model import FORMS, proofs

# Each form's misses against the transistor level, listed with their figures (doc: Proofs of the model)
REFERENCE_HYSTERESIS_MISSES = {
    ("q10", "tt", 1.0): "gains up to 1.21 dB from the transistor level",
    ("q10", "tt", 0.5): "gains up to 1.28 dB from the transistor level",
    ("q30", "tt", 1.0): "no loop where the transistor level folds at 246 mV and 226 mV; 0.28 dB of change over the "
                        "range; gains up to 6.55 dB apart",
    ("q30", "tt", 0.5): "no loop where the transistor level folds at 126 mV and 114 mV; gains up to 7.39 dB apart",
}
REFERENCE_SHIFT_MISSES = {
    ("fast", "trimmed", 30.0, "up"): "shift -0.040% in the model, -0.227% at the transistor level",
    ("fast", "trimmed", 30.0, "down"): "shift -0.040% in the model, -0.339% at the transistor level",
    ("fast", "trimmed", 100.0, "up"): "shift -0.532% in the model, -3.152% at the transistor level",
    ("fast", "trimmed", 100.0, "down"): "shift -0.532% in the model, -3.286% at the transistor level",
    ("fast", "trimmed", 150.0, "up"): "shift -1.587% in the model, -7.265% at the transistor level",
    ("fast", "trimmed", 150.0, "down"): "shift -1.587% in the model, -8.751% at the transistor level",
    ("tt", "nominal", 30.0, "down"): "shift -0.010% in the model, -0.159% at the transistor level",
    ("tt", "nominal", 100.0, "up"): "shift -0.125% in the model, -0.831% at the transistor level",
    ("tt", "nominal", 100.0, "down"): "shift -0.125% in the model, -0.942% at the transistor level",
    ("tt", "nominal", 150.0, "up"): "shift -0.310% in the model, -2.130% at the transistor level",
    ("tt", "nominal", 150.0, "down"): "shift -0.310% in the model, -2.260% at the transistor level",
}
# The describing form holds the gain too high at the top of each range, where the transistor level compresses more
# than the OTA THD study's symmetric drive shows (doc: Proofs of the model, Hysteresis proof).
DESCRIBING_HYSTERESIS_MISSES = {
    ("q10", "tt", 1.0): "gains up to 0.39 dB from the transistor level (-0.11 dB against -0.50 dB at 300 mV)",
    ("q10", "tt", 0.5): "gains up to 0.25 dB from the transistor level",
    ("q30", "tt", 1.0): "falling fold at 254 mV against 226 mV, 26.6 mV allowed; gains up to 0.78 dB apart",
    ("q30", "tt", 0.5): "gains up to 0.53 dB from the transistor level; folds 131 and 119 mV against 126 and 114 mV",
}
# The falling sweep of the transistor level reads its peak about 0.1 points below the rising one even at 30 mVrms,
# where neither form nor the study shows a loop, because each step stops settling with part of its envelope left.
DESCRIBING_SHIFT_MISSES = {
    ("tt", "nominal", 30.0, "down"): "shift -0.062% in the model, -0.159% at the transistor level, 0.082 points allowed",
}

TAU_Q_CASES = [("q10", "tt", 1.0), ("q10", "slow", 1.0), ("q10", "fast", 1.0),
               ("q30", "tt", 0.5), ("q30", "slow", 0.5), ("q30", "fast", 0.5), ("q30", "tt", 1.0)]
HYSTERESIS_CASES = [("q10", "tt", 1.0), ("q10", "tt", 0.5), ("q30", "tt", 1.0), ("q30", "tt", 0.5)]
SHIFT_CASES = [(corner, bias, out_mvrms, direction) for corner, bias in proofs.SHIFT_CASES
               for out_mvrms in (30.0, 100.0, 150.0) for direction in ("up", "down")]


def listed(cases, misses):
    return [pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=misses[case])) if case in misses
            else case for case in cases]


@functools.cache
def data(index):
    """One transistor-level study's rows: 0 the tau_Q study, 1 the hysteresis study, 2 the large-signal study."""
    from yanora.study import hysteresis, large_signal, tau_q
    return (lambda: list(tau_q.load(proofs.TAU_Q).values()), lambda: hysteresis.load(proofs.HYSTERESIS),
            lambda: large_signal.load(proofs.LARGE_SIGNAL))[index]()


@functools.cache
def curves(form):
    return proofs.load_curves(form)


@functools.cache
def tau_q_rows():
    from yanora.study.tau_q import fit_biquad
    rows = proofs.tau_q_rows(data(0), fit_biquad, proofs.capacitors)
    return {(row["case"], row["corner"], row["ibias_ratio"]): row for row in rows}


@functools.cache
def hysteresis_case(name, corner, ratio, form):
    groups = proofs.grouped(data(1), ("case", "corner", "ibias_ratio"))
    rows = next((rows for key, rows in groups.items() if key[:2] == (name, corner) and float(key[2]) == ratio), None)
    assert rows, f"the hysteresis study holds no case {name} {corner} {ratio:g}x"
    found = proofs.hysteresis(rows, form, curves(form), proofs.capacitors)
    return found, proofs.judge_hysteresis(found)


@functools.cache
def shift_rows():
    table = proofs.shift_table(data(2), {form: curves(form) for form in FORMS}, proofs.capacitors)
    return {(row["corner"], row["bias"], row["out_mvrms"], row["direction"]): row for row in table}


# TAU_Q
@pytest.mark.parametrize("name, corner, ratio", TAU_Q_CASES)
def test_tau_q_proof(name, corner, ratio):
    row = tau_q_rows()[name, corner, ratio]
    print(f"\n{name} {corner} {ratio:g}x: theta_p {row['theta_p_deg']:.3f} deg, tau_Q {row['tau_q']:.3f}, "
          f"Q {row['q_model']:.3f} against {row['q_fit']:.3f} fitted ({100 * row['error']:+.2f}%)")
    assert abs(row["error"]) <= proofs.Q_TOLERANCE


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_tau_q_copy_tells_a_reversed_or_doubled_lag(corner):
    row = tau_q_rows()["q30", corner, 0.5]
    for sense in ("reversed", "doubled"):
        assert abs(row[f"q_{sense}"] / row["q_fit"] - 1) > proofs.Q_TOLERANCE, sense


def test_tau_q_cases_are_every_case_of_the_study():
    assert set(tau_q_rows()) == set(TAU_Q_CASES)


# HYSTERESIS
@pytest.mark.parametrize("name, corner, ratio", listed(HYSTERESIS_CASES, DESCRIBING_HYSTERESIS_MISSES))
def test_hysteresis_proof_describing(name, corner, ratio):
    _, verdict = hysteresis_case(name, corner, ratio, "describing")
    assert verdict["failures"] == []


@pytest.mark.parametrize("name, corner, ratio", listed(HYSTERESIS_CASES, REFERENCE_HYSTERESIS_MISSES))
def test_hysteresis_proof_reference(name, corner, ratio):
    _, verdict = hysteresis_case(name, corner, ratio, "reference")
    assert verdict["failures"] == []


@pytest.mark.parametrize("name, corner, ratio", HYSTERESIS_CASES)
def test_hysteresis_loop_agrees_in_the_describing_form(name, corner, ratio):
    _, verdict = hysteresis_case(name, corner, ratio, "describing")
    assert verdict["tl_loop"] == verdict["model_loop"]
    assert verdict["change_db"] >= proofs.CHANGE_DB


def test_hysteresis_cases_are_every_case_of_the_study():
    found = {(key[0], key[1], float(key[2])) for key in proofs.grouped(data(1), ("case", "corner", "ibias_ratio"))}
    assert found == set(HYSTERESIS_CASES)


# FREQUENCY SHIFT
@pytest.mark.parametrize("corner, bias, out_mvrms, direction", listed(SHIFT_CASES, DESCRIBING_SHIFT_MISSES))
def test_shift_describing(corner, bias, out_mvrms, direction):
    assert shift_rows()[corner, bias, out_mvrms, direction]["describing_failure"] is None


@pytest.mark.parametrize("corner, bias, out_mvrms, direction", listed(SHIFT_CASES, REFERENCE_SHIFT_MISSES))
def test_shift_reference(corner, bias, out_mvrms, direction):
    assert shift_rows()[corner, bias, out_mvrms, direction]["reference_failure"] is None


def test_reference_shift_is_the_cubic_share_of_the_describing_shift():
    # For a cubic, sqrt(1 - THD) loses about HD3/2 of the fundamental where the describing function loses 3 HD3,
    # so where the loop OTAs set the shift the reference form predicts about a sixth of the describing one.
    compared = 0
    for row in shift_rows().values():
        if abs(row["describing_pct"]) > 0.2:
            compared += 1
            assert 1 / 10 <= row["reference_pct"] / row["describing_pct"] <= 1 / 3, row
    assert compared >= 4
