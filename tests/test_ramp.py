import numpy as np
import pytest

from measure.common import MeasureError
from measure.ramp import code_errors, figures, ideal_codes, reversals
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


def test_code_errors_of_an_ideal_record():
    levels = np.array(ramp_levels()[WARMUP:])
    # the levels 20 mV from the nearest threshold, and the two ends
    assert code_errors(ideal_record()[WARMUP:], levels) == (0, 34)


def test_code_errors_count_clear_levels_only():
    levels = np.array(ramp_levels()[WARMUP:])
    codes = ideal_record()[WARMUP:].copy()
    # -0.36 V lies 10 mV from a threshold, and -0.38 V and +0.4 V lie clear of them
    near, clear_low, clear_high = (int(np.argmin(np.abs(levels - value))) for value in (-0.36, -0.38, 0.4))
    codes[near] += 1
    assert code_errors(codes, levels) == (0, 34)
    codes[clear_low] += 1
    codes[clear_high] -= 1
    assert code_errors(codes, levels) == (2, 34)


def test_ideal_codes_at_known_levels():
    assert ideal_codes([-0.4, -0.34, -0.02, 0.02, 0.37, 0.4]).tolist() == [0, 1, 7, 8, 15, 15]
    # codes counted from the top instead are wrong wherever the input is clear
    levels = np.array(ramp_levels()[WARMUP:])
    errors, judged = code_errors(15 - ideal_record()[WARMUP:], levels)
    assert errors == judged


def test_garbled_codes_fail():
    levels = np.array(ramp_levels()[WARMUP:])
    with pytest.raises(MeasureError, match="codes for"):
        code_errors(ideal_record()[WARMUP:-1], levels)
    with pytest.raises(MeasureError, match="non-finite"):
        code_errors(np.full(levels.size, np.nan), levels)
    with pytest.raises(MeasureError, match="clear"):
        code_errors([8, 9], [0.0, 0.05])
