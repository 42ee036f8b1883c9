import re
from pathlib import Path

import numpy as np
import pytest

import measure.th as th
from measure import lock_sweep
from measure.common import MeasureError
from measure.resolve import SWING_MIDDLE_V, sweep_lock

ROOT = Path(__file__).parent.parent
SUPPLY = 1.62
PERIOD = 2.5e-9
FIRST_EDGE = 1.225e-9 + 1.2e-9
UNITS = {"n": "e-9", "p": "e-12"}


def seconds(expression, first_edge):
    text = expression.strip("{}").replace("first_edge", repr(first_edge))
    return eval(re.sub(r"(\d+(?:\.\d+)?)([np])\b", lambda match: match[1] + UNITS[match[2]], text))


def wave(slot, first_edge, time):
    pairs = [(seconds(when, first_edge), float(level)) for when, level in lock_sweep.points(slot)]
    return np.interp(time, *zip(*pairs))


def test_every_delay_of_each_sign_once():
    for sign in (True, False):
        found = sorted(lock_sweep.delay_index(cycle, slot) for cycle in range(lock_sweep.CYCLES)
                       for slot in range(lock_sweep.SLICES) if lock_sweep.positive(cycle, slot) == sign)
        assert found == list(range(len(found)))
        assert (len(found) - 1) * lock_sweep.STEP_PS >= 700


def test_swing_middle_is_the_one_resolve_reads():
    assert (lock_sweep.SWING_V - lock_sweep.HELD_V) / 2 == pytest.approx(SWING_MIDDLE_V)


@pytest.mark.parametrize("first_edge", [2.0e-9, FIRST_EDGE, 2.6e-9])
def test_points_run_forward_at_every_corner_edge(first_edge):
    for slot in range(lock_sweep.SLICES):
        times = [seconds(when, first_edge) for when, _ in lock_sweep.points(slot)]
        assert np.all(np.diff(times) > 0)


def test_committed_input_is_current():
    assert (ROOT / "bench" / "th_lock.sp").read_text() == lock_sweep.text()


def sweep(lock, drift=0.3e-12, undecided=None):
    """CLKE, the swept inputs and Q of a slice whose decision survives swings from lock[sign] on."""
    time = np.arange(0, 173e-9, 1e-12)
    rises = FIRST_EDGE + PERIOD * np.arange(lock_sweep.CYCLES + 1)
    rises += drift * np.sin(np.arange(rises.size))
    clke = np.zeros_like(time)
    for rise in rises:
        clke[(time >= rise) & (time < rise + 1.4e-9)] = SUPPLY
    sources, outputs = [], []
    for slot in range(lock_sweep.SLICES):
        source = wave(slot, FIRST_EDGE, time)
        q = np.full_like(time, SUPPLY / 2)
        for cycle in range(lock_sweep.CYCLES):
            positive = lock_sweep.positive(cycle, slot)
            delay = lock_sweep.delay_index(cycle, slot) * lock_sweep.STEP_PS * 1e-12 + FIRST_EDGE + cycle * PERIOD
            right = delay - rises[cycle] >= lock[positive]
            level = SUPPLY if positive == right else 0.0
            if slot == undecided:
                level = SUPPLY / 2
            q[(time >= rises[cycle] + 0.5e-9) & (time < rises[cycle + 1] + 0.5e-9)] = level
        sources.append(source)
        outputs.append(q)
    return time, clke, sources, outputs


@pytest.mark.parametrize("lock", [{True: 0.2e-9, False: 0.175e-9}, {True: 0.175e-9, False: 0.2e-9}])
@pytest.mark.parametrize("drift", [0.0, 2e-12])
def test_lock_of_the_worse_sign(lock, drift):
    time, clke, sources, outputs = sweep(lock, drift)
    rows = th.lock_rows(time, clke, SUPPLY, 1.2e-9)
    found = sweep_lock(time, sources, outputs, rows, SUPPLY)
    # the first swept delay at or above 0.2 ns is 29 steps of 7 ps, moved by the edge's drift
    # and by the 1 ps grid of CLKE
    assert found == pytest.approx(0.203e-9, abs=drift + 1e-12)


def test_undecided_slice_fails():
    time, clke, sources, outputs = sweep({True: 0.3e-9, False: 0.3e-9}, undecided=1)
    rows = th.lock_rows(time, clke, SUPPLY, 1.2e-9)
    with pytest.raises(MeasureError, match="still changed"):
        sweep_lock(time, sources, outputs, rows, SUPPLY)


def test_short_sweep_fails():
    time, clke, sources, outputs = sweep({True: 0.3e-9, False: 0.3e-9})
    short = time < 150e-9
    with pytest.raises(MeasureError, match="lock sweep needs"):
        th.lock_rows(time[short], clke[short], SUPPLY, 1.2e-9)
    rows = th.lock_rows(time, clke, SUPPLY, 1.2e-9)
    with pytest.raises(MeasureError, match="swept inputs"):
        sweep_lock(time, sources, outputs[:2], rows, SUPPLY)
