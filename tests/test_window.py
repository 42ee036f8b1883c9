import numpy as np
import pytest

from measure.common import MeasureError
from measure.window import front_window, held_inputs, instants_after

PERIOD = 2.5e-9
LSB = 0.05
GAIN = 4.0
START = 0.3
THRESHOLDS = [-0.05, 0.0, 0.05]
HELD = [-0.06, -0.04, -0.01, 0.0, 0.02, 0.03, 0.045, 0.07]


def record(taus, delay=0.9e-9):
    """Stage-2 outputs that start each hold at 0.3 V and settle to GAIN times the input's overdrive."""
    falls = 1.0e-9 + PERIOD * np.arange(len(HELD))
    ends = falls + PERIOD / 2
    evaluations = falls + delay
    time = np.arange(0, falls[-1] + PERIOD, 1e-12)
    follower = np.zeros_like(time)
    stage2 = [np.zeros_like(time) for _ in THRESHOLDS]
    for fall, held, tau in zip(falls, HELD, taus):
        after = time >= fall
        follower[after] = held
        for output, threshold in zip(stage2, THRESHOLDS):
            target = GAIN * (held - threshold)
            output[after] = target + (START - target) * np.exp(-(time[after] - fall) / tau)
    return time, follower, stage2, falls, evaluations, ends


def expected(taus, delay=0.9e-9, lock=0.0):
    error, settle, margin, width = 0.0, 0.0, np.inf, np.inf
    for held, tau in zip(HELD, taus):
        worst = 0.0
        for threshold in THRESHOLDS:
            if abs(held - threshold) > LSB:
                continue
            # errors count against the output at the end of the hold, which is not quite settled
            step = abs(START - GAIN * (held - threshold)) / GAIN / LSB
            rest = np.exp(-PERIOD / 2 / tau)
            error = max(error, step * (np.exp(-delay / tau) - rest))
            worst = max(worst, -tau * np.log(0.1 / step + rest))
        settle = max(settle, worst)
        margin = min(margin, delay - worst, PERIOD / 2 - lock - delay)
        width = min(width, PERIOD / 2 - lock - worst)
    return error, settle, margin, width


@pytest.mark.parametrize("slow", [1, 6])
def test_worst_sample_sets_error_settling_and_margin(slow):
    taus = np.full(len(HELD), 100e-12)
    taus[slow] = 200e-12
    time, follower, stage2, falls, evaluations, ends = record(taus)
    error, settle, margin, width = front_window(time, follower, THRESHOLDS, stage2, LSB, falls, evaluations,
                                                ends, 0.0)
    want = expected(taus)
    assert error == pytest.approx(want[0], rel=0.02)
    assert settle == pytest.approx(want[1], abs=2e-12)
    assert margin == pytest.approx(want[2], abs=2e-12)
    assert width == pytest.approx(want[3], abs=2e-12)
    # the slow sample starts 2.3 LSB (held -0.04 V) or 1.6 LSB (held 0.045 V) away
    assert settle == pytest.approx(200e-12 * np.log({1: 23, 6: 16}[slow]), abs=10e-12)


def test_late_edge_is_limited_by_the_hold_end():
    taus = np.full(len(HELD), 50e-12)
    time, follower, stage2, falls, evaluations, ends = record(taus, delay=1.2e-9)
    _, _, margin, _ = front_window(time, follower, THRESHOLDS, stage2, LSB, falls, evaluations, ends, 0.0)
    assert margin == pytest.approx(0.05e-9, abs=2e-12)


@pytest.mark.parametrize("delay, lock, side", [(0.5e-9, 0.3e-9, "settle"), (0.9e-9, 0.2e-9, "lock"),
                                               (0.9e-9, 0.4e-9, "lock")])
def test_window_closes_at_the_hold_end_less_the_lock(delay, lock, side):
    taus = np.full(len(HELD), 100e-12)
    time, follower, stage2, falls, evaluations, ends = record(taus, delay=delay)
    _, settle, margin, width = front_window(time, follower, THRESHOLDS, stage2, LSB, falls, evaluations, ends, lock)
    want = expected(taus, delay=delay, lock=lock)
    assert margin == pytest.approx(want[2], abs=2e-12)
    assert width == pytest.approx(PERIOD / 2 - lock - settle, abs=2e-12)
    assert width == pytest.approx(want[3], abs=2e-12)
    # the settling here is about 0.31 ns, so the nearer side is known
    nearer = delay - settle if side == "settle" else PERIOD / 2 - lock - delay
    assert margin == pytest.approx(nearer, abs=2e-12)


def test_garbled_lock_fails():
    taus = np.full(len(HELD), 100e-12)
    time, follower, stage2, falls, evaluations, ends = record(taus)
    for lock in (np.nan, -1e-12):
        with pytest.raises(MeasureError, match="lock time"):
            front_window(time, follower, THRESHOLDS, stage2, LSB, falls, evaluations, ends, lock)


def test_edge_before_settling_gives_a_negative_margin():
    taus = np.full(len(HELD), 200e-12)
    time, follower, stage2, falls, evaluations, ends = record(taus, delay=0.4e-9)
    error, settle, margin, _ = front_window(time, follower, THRESHOLDS, stage2, LSB, falls, evaluations, ends, 0.0)
    assert margin == pytest.approx(0.4e-9 - settle, abs=2e-12)
    assert margin < 0 and error > 0.1


def test_edge_after_the_hold_end_fails():
    taus = np.full(len(HELD), 50e-12)
    time, follower, stage2, falls, evaluations, ends = record(taus, delay=1.3e-9)
    with pytest.raises(MeasureError, match="after its hold ends"):
        front_window(time, follower, THRESHOLDS, stage2, LSB, falls, evaluations, ends, 0.0)


def test_missing_outputs_and_samples_fail():
    taus = np.full(len(HELD), 50e-12)
    time, follower, stage2, falls, evaluations, ends = record(taus)
    with pytest.raises(MeasureError, match="stage-2 outputs"):
        front_window(time, follower, THRESHOLDS, stage2[:2], LSB, falls, evaluations, ends, 0.0)
    with pytest.raises(MeasureError, match="evaluation instants"):
        front_window(time, follower, THRESHOLDS, stage2, LSB, falls, evaluations[:3], ends, 0.0)
    with pytest.raises(MeasureError, match="no edge"):
        instants_after(evaluations[:3], falls)
    stuck = np.full_like(follower, 0.001)
    with pytest.raises(MeasureError, match="not reaching the hold nodes"):
        front_window(time, stuck, THRESHOLDS, stage2, LSB, falls, evaluations, ends, 0.0)
    far = [threshold + 1.0 for threshold in THRESHOLDS]
    with pytest.raises(MeasureError, match="too few"):
        front_window(time, follower, far, stage2, LSB, falls, evaluations, ends, 0.0)


def test_held_inputs_at_the_next_hold_end():
    time = np.arange(0, 10e-9, 1e-12)
    follower = time * 1e9
    falls = np.array([1.0, 3.5, 6.0]) * 1e-9
    ends, held = held_inputs(time, follower, falls, falls + 1.25e-9)
    assert ends == pytest.approx(falls + 1.25e-9)
    assert held == pytest.approx([2.25, 4.75, 7.25], abs=1e-6)
    with pytest.raises(MeasureError, match="no edge"):
        held_inputs(time, follower, falls, falls[:2] + 1.25e-9)
