import numpy as np
import pytest

from measure.common import MeasureError
from measure.integration import EXPECTED, WARMUP, compare


def test_matching_record():
    rows, differ = compare([0] * WARMUP + list(EXPECTED))
    assert differ == 0
    assert rows[0][1] == pytest.approx(-375.0)
    assert rows[1][1] == pytest.approx(375.0)


def test_one_code_off_is_counted():
    codes = [0] * WARMUP + list(EXPECTED)
    codes[WARMUP + 2] += 1
    assert compare(codes)[1] == 1


def test_swapped_pair_is_counted():
    codes = [0] * WARMUP + list(EXPECTED)
    codes[WARMUP], codes[WARMUP + 1] = codes[WARMUP + 1], codes[WARMUP]
    assert compare(codes)[1] == 2


def test_short_record_fails():
    with pytest.raises(MeasureError):
        compare(np.zeros(WARMUP + len(EXPECTED) - 1, dtype=int))
