import numpy as np
import pytest

from measure.common import MeasureError
from measure.ramp import figures, reversals
from measure.stimulus import CONVERSIONS, WARMUP, ramp_levels


def ideal(level):
    return int(np.clip(np.floor(level / 0.05) + 8, 0, 15))


def ideal_record():
    return np.array([ideal(level) for level in ramp_levels()])


def test_ideal_ramp():
    result = figures(ideal_record())
    assert result["codes_seen"] == 16
    assert result["code_reversals"] == 0


def test_levels_interleave():
    levels = ramp_levels()[WARMUP:]
    assert len(levels) == CONVERSIONS
    assert levels[0] == pytest.approx(-0.4) and levels[1] == pytest.approx(0.4)
    assert levels[2] - levels[0] == pytest.approx(0.02)
    assert levels[3] - levels[1] == pytest.approx(-0.02)


def test_reversal_direction():
    assert reversals(np.array([0, 1, 1, 2, 1]), rising=True) == 1
    assert reversals(np.array([0, 1, 1, 2, 1]), rising=False) == 2


@pytest.mark.parametrize("half", [0, 1])
def test_worse_half_is_reported(half):
    record = ideal_record()
    # drop code 9 and add a reversal in one half only
    body = record[WARMUP:].copy()
    chosen = body[half::2]
    chosen[chosen == 9] = 10
    # a step against the ramp's direction halfway along
    chosen[20] = chosen[19] - 2 if half == 0 else chosen[19] + 2
    body[half::2] = chosen
    record[WARMUP:] = body
    result = figures(record)
    assert result["codes_seen"] == 15
    assert result["code_reversals"] == 1
    other = "codes_seen_falling" if half == 0 else "codes_seen_rising"
    assert result[other] == 16


def test_short_record_fails():
    with pytest.raises(MeasureError):
        figures(ideal_record()[:50])
