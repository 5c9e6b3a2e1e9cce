import math

import pytest

from yanora.study.common import StudyError
from yanora.study.loop_mismatch import split


def test_split_of_a_shared_and_an_own_part_by_hand():
    # a = 10 (1 + s + u), b = 10 (1 + s + v) with s, u and v uncorrelated and of sigma 1%, 2% and 2% (each +-x
    # over four samples, so sigma = x sqrt(4/3)): the shared part is s, and the correlation 1 / (1 + 4) = 0.2
    shared = [0.01, -0.01, 0.01, -0.01]
    own_first = [0.02, 0.02, -0.02, -0.02]
    own_second = [0.02, -0.02, -0.02, 0.02]
    first = [10 * (1 + s + u) for s, u in zip(shared, own_first)]
    second = [10 * (1 + s + v) for s, v in zip(shared, own_second)]
    found = split(first, second)
    assert found["shared_pct"] == pytest.approx(100 * 0.01 * math.sqrt(4 / 3), rel=1e-9)
    assert found["correlation"] == pytest.approx(0.2, rel=1e-9)
    assert found["sigma_first_pct"] == pytest.approx(100 * math.sqrt(0.01 ** 2 + 0.02 ** 2) * math.sqrt(4 / 3), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_split_names_each_sigma_in_either_order(order):
    wide, narrow = [9.0, 11.0, 10.0, 10.0], [9.9, 10.1, 10.0, 10.0]
    pair = (wide, narrow)[::order]
    found = split(*pair)
    assert (found["sigma_first_pct"] > found["sigma_second_pct"]) == (order == 1)


def test_identical_gm_is_all_shared():
    values = [9.0, 10.0, 11.0]
    found = split(values, values)
    assert found["correlation"] == pytest.approx(1.0)
    assert found["shared_pct"] == pytest.approx(found["loop_pct"])


@pytest.mark.parametrize("first, second", [
    ([10.0, 11.0], [10.0, 11.0]),
    ([10.0, 11.0, 12.0], [10.0, 11.0]),
    ([10.0, float("nan"), 12.0], [10.0, 11.0, 12.0]),
    ([10.0, -1.0, 12.0], [10.0, 11.0, 12.0]),
    ([10.0, 10.0, 10.0], [10.0, 11.0, 12.0]),
    ([10.0, 11.0, 12.0], [10.0, 10.0, 10.0]),
])
def test_short_or_garbled_samples_fail(first, second):
    with pytest.raises(StudyError):
        split(first, second)
