import math

import numpy
import pytest

from yanora.model import proofs
from yanora.model.proofs import ProofError


# TABLED RATIOS
def test_ratio_within_the_tolerance_takes_the_table():
    assert proofs.tabled(0.5 * 1.0199, (0.25, 0.5, 1), "just inside") == 0.5
    assert proofs.tabled(0.5 / 1.0199, (0.25, 0.5, 1), "just inside") == 0.5


def test_ratio_just_past_the_tolerance_fails():
    with pytest.raises(ProofError, match="no tabled ratio"):
        proofs.tabled(0.5 * 1.0201, (0.25, 0.5, 1), "just past")


# FOLDS
INPUTS = numpy.linspace(0.1, 0.3, 11)


def loop(rise_at, fall_at, low=-2.0, high=1.0):
    """Gains of a stepped sweep that jumps up rising at index rise_at and falls back at index fall_at."""
    up = numpy.where(numpy.arange(11) >= rise_at, high, low) + 0.01 * numpy.arange(11)
    down = numpy.where(numpy.arange(11) >= fall_at, high, low) + 0.01 * numpy.arange(11)
    return up, down


def test_folds_found_on_each_branch():
    up, down = loop(7, 4)
    rising, falling = proofs.folds(INPUTS, up, down)
    assert rising == [(6, 7)] and falling == [(3, 4)]
    assert proofs.fold_amplitude(INPUTS, rising[0]) == pytest.approx(0.23)
    assert proofs.loop_width_db(up, down) == pytest.approx(3.0)


def test_a_jump_just_under_the_threshold_is_no_fold():
    up = numpy.zeros(11)
    up[5:] = 0.999
    assert proofs.folds(INPUTS, up, up) == ([], [])
    up[5:] = 1.001
    assert proofs.folds(INPUTS, up, up) == ([(4, 5)], [(4, 5)])


def test_steps_near_a_fold_are_left_out():
    assert proofs.away_from_folds(11, [(6, 7)]) == [0, 1, 2, 3, 4, 9, 10]


@pytest.mark.parametrize("inputs", [INPUTS[::-1], INPUTS[:2]])
def test_folds_refuse_a_garbled_sweep(inputs):
    with pytest.raises(ProofError):
        proofs.folds(inputs, numpy.zeros(len(inputs)), numpy.zeros(len(inputs)))


def found(tl, model):
    return {"inputs": INPUTS, "tl_up": tl[0], "tl_down": tl[1], "model_up": model[0], "model_down": model[1]}


def test_matching_loops_pass():
    verdict = proofs.judge_hysteresis(found(loop(7, 4), loop(7, 4)))
    assert verdict["failures"] == [] and verdict["tl_loop"] and verdict["model_loop"]


def test_a_loop_on_one_side_only_fails():
    ramp = (numpy.linspace(0, 0.5, 11), numpy.linspace(0, 0.5, 11))
    verdict = proofs.judge_hysteresis(found(loop(7, 4), ramp))
    assert any("loop" in failure for failure in verdict["failures"])


def test_fold_just_outside_the_tolerance_fails():
    # brackets of 20 mV a step, so 20 mV of step and 10% of the fold are allowed
    verdict = proofs.judge_hysteresis(found(loop(3, 1), loop(4, 1)), tolerance=0.0)
    assert verdict["failures"] == []
    verdict = proofs.judge_hysteresis(found(loop(3, 1), loop(5, 1)), tolerance=0.0)
    assert any("rising fold" in failure for failure in verdict["failures"])


@pytest.mark.parametrize("offset, passes", [(0.199, True), (0.201, False), (-0.201, False)])
def test_gain_away_from_the_folds_against_the_limit(offset, passes):
    tl = (numpy.linspace(0, 0.5, 11), numpy.linspace(0, 0.5, 11))
    model = (tl[0].copy(), tl[1].copy())
    model[1][2] += offset
    verdict = proofs.judge_hysteresis(found(tl, model))
    assert (verdict["failures"] == []) == passes, verdict["failures"]


def test_a_range_without_enough_change_fails():
    flat = (numpy.linspace(0, 0.299, 11), numpy.linspace(0, 0.299, 11))
    verdict = proofs.judge_hysteresis(found(flat, flat))
    assert any("changes by" in failure for failure in verdict["failures"])


# BRANCHES
def rows(inputs_up, inputs_down):
    up = [{"direction": "up", "step": k, "input_mv": 1e3 * v, "gain_db": 0.0} for k, v in enumerate(inputs_up)]
    down = [{"direction": "down", "step": k, "input_mv": 1e3 * v, "gain_db": 0.0} for k, v in enumerate(inputs_down)]
    return up + down


def test_branches_read_the_falling_steps_back():
    inputs, up, down = proofs.branches(rows([0.1, 0.2, 0.3], [0.3, 0.2, 0.1]), "gain_db", "case")
    assert list(inputs) == pytest.approx([0.1, 0.2, 0.3])


@pytest.mark.parametrize("down", [[0.3, 0.2], [0.3, 0.25, 0.1], [0.1, 0.2, 0.3]])
def test_branches_refuse_a_falling_branch_that_does_not_retrace(down):
    with pytest.raises(ProofError):
        proofs.branches(rows([0.1, 0.2, 0.3], down), "gain_db", "case")


# SHIFT
@pytest.mark.parametrize("tl", [-1.0, 1.0])
def test_shift_against_its_limit(tl):
    allowed = proofs.SHIFT_POINTS + proofs.SHIFT_SHARE * abs(tl)
    assert proofs.judge_shift(tl + 0.999 * allowed, tl) is None
    assert proofs.judge_shift(tl - 0.999 * allowed, tl) is None
    assert proofs.judge_shift(tl + 1.001 * allowed, tl) is not None
    assert proofs.judge_shift(tl - 1.001 * allowed, tl) is not None


def test_unknown_form_fails():
    with pytest.raises(ProofError, match="unknown form"):
        proofs.load_curves("cubic")


def test_plain_q_against_hand_value():
    values = {"gm2": 16e-6, "gm3": 16e-6, "c6": 2.5e-12, "c7": 2.6e-12, "gm5": 1.6e-6, "g_vo": 20e-9, "g_vm": 8e-9}
    omega0 = 16e-6 / math.sqrt(2.5e-12 * 2.6e-12)
    assert proofs.plain_q(values) == pytest.approx(omega0 * 2.6e-12 / (1.6e-6 + 20e-9 + 8e-9 * 2.6 / 2.5), rel=1e-12)


def test_steps_between_the_two_folds_are_left_out():
    # the model folds two steps above the transistor level rising and one step above falling, so the steps between
    # sit on different branches and only the fold amplitudes may fail
    verdict = proofs.judge_hysteresis(found(loop(5, 3), loop(7, 4)), tolerance=0.0)
    assert not any("gains differ" in failure for failure in verdict["failures"])
    assert any("rising fold" in failure for failure in verdict["failures"])
    assert verdict["compared"] == 5 + 6


# A role study without the case's corner fails with its file named.
def test_role_figures_without_the_corner_fail():
    cache = {proofs.ROLES: {("tt", 1.0): object()}}
    with pytest.raises(ProofError, match=r"has no rows for fast 1x"):
        proofs.frequency_shift([{"corner": "fast", "bias": "nominal", "ibias_ratio": "1", "out_mvrms": "100"}],
                               "describing", None, None, cache)
    with pytest.raises(ProofError, match=r"has no rows for slow 1x"):
        proofs.role_table(cache, "q10", "slow", 1.0, "case")
    assert proofs.role_table(cache, "q10", "tt", 1.0, "case")[1] == 1.0
