"""Front-end settling at the evaluation edge, and the evaluation window it leaves in the hold."""
import numpy as np

from measure.common import MeasureError

NEAR_LSB = 1.0
GAIN_FIT_LSB = 0.5
SETTLED_LSB = 0.1


def first_after(edges, start):
    later = edges[edges > start]
    if later.size == 0:
        raise MeasureError(f"no edge after {start * 1e9:.3f} ns")
    return later[0]


def instants_after(edges, starts):
    return np.array([first_after(edges, start) for start in starts])


def stage_gain(held, thresholds, outputs_at_end, lsb):
    """Slope of the stage-2 output against the held input, pooled over preamps within half an LSB."""
    offsets, outputs = [], []
    for index, threshold in enumerate(thresholds):
        near = np.abs(held - threshold) <= GAIN_FIT_LSB * lsb
        offsets.extend(held[near] - threshold)
        outputs.extend(outputs_at_end[index][near])
    offsets, outputs = np.array(offsets), np.array(outputs)
    if offsets.size < 4:
        raise MeasureError(f"{offsets.size} held samples near a threshold, too few to find the preamp gain")
    if np.ptp(offsets) < 0.1 * lsb:
        raise MeasureError(f"the held samples near thresholds span {np.ptp(offsets) / lsb:.3f} LSB; "
                           "the input is not reaching the hold nodes")
    slope = np.polyfit(offsets, outputs, 1)[0]
    if slope <= 0:
        raise MeasureError(f"stage-2 outputs fall as the input rises (slope {slope:.3g})")
    return float(slope)


def held_inputs(time, follower, falls, hold_ends):
    """The end of each hold, and the follower difference there."""
    end = instants_after(hold_ends, falls)
    return end, np.interp(end, time, follower)


def front_window(time, follower, thresholds, stage2, lsb, falls, evaluation, hold_ends, lock):
    """Worst error at the edge (LSB), worst settling (s), the smallest margin (s) and the narrowest window (s).

    follower is the held input as the preamps see it, thresholds are the preamps' tap differences,
    stage2 holds one differential stage-2 output per preamp, and evaluation holds the evaluation
    instant of each held sample. A preamp takes part in a sample
    when its threshold lies within one LSB of the input held at the end of that hold.
    The window of a sample runs from its settled instant to its hold end less the slice's lock
    time, and the margin is the edge's distance from the nearer side.
    """
    time = np.asarray(time, dtype=float)
    stage2 = [np.asarray(output, dtype=float) for output in stage2]
    if len(stage2) != len(thresholds):
        raise MeasureError(f"{len(stage2)} stage-2 outputs for {len(thresholds)} thresholds")
    if len(falls) == 0:
        raise MeasureError("no held samples")

    evaluation = np.asarray(evaluation, dtype=float)
    if len(evaluation) != len(falls):
        raise MeasureError(f"{len(evaluation)} evaluation instants for {len(falls)} held samples")
    if not np.isfinite(lock) or lock < 0:
        raise MeasureError(f"lock time {lock} s")
    end, held = held_inputs(time, follower, falls, hold_ends)
    if np.any(evaluation >= end):
        late = int(np.argmax(evaluation >= end))
        raise MeasureError(f"the evaluation edge of the sample held at {falls[late] * 1e9:.3f} ns "
                           "comes after its hold ends")
    outputs_at_end = [np.interp(end, time, output) for output in stage2]
    gain = stage_gain(held, thresholds, outputs_at_end, lsb)

    worst_error, worst_settle, margin, width, pairs = 0.0, 0.0, np.inf, np.inf, 0
    for sample, fall in enumerate(falls):
        window = (time >= fall) & (time <= end[sample])
        settle = 0.0
        for index, threshold in enumerate(thresholds):
            if abs(held[sample] - threshold) > NEAR_LSB * lsb:
                continue
            pairs += 1
            error = np.abs(stage2[index][window] - outputs_at_end[index][sample]) / gain / lsb
            at_edge = abs(np.interp(evaluation[sample], time, stage2[index]) - outputs_at_end[index][sample])
            worst_error = max(worst_error, at_edge / gain / lsb)
            outside = np.nonzero(error > SETTLED_LSB)[0]
            if outside.size:
                settle = max(settle, time[window][outside[-1]] - fall)
        worst_settle = max(worst_settle, settle)
        closes = end[sample] - lock
        margin = min(margin, evaluation[sample] - fall - settle, closes - evaluation[sample])
        width = min(width, closes - fall - settle)
    if pairs == 0:
        raise MeasureError("no held sample lies within one LSB of a threshold")
    return worst_error, worst_settle, float(margin), float(width)
