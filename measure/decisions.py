"""Slice decisions read from the second latch, and those that disagree with the held input."""
import numpy as np

from measure.common import MeasureError
from measure.window import first_after

# Q is high when the held input lies above the preamp's threshold (tests/test_decisions.py
# traces this through the preamps and the slice).
Q_HIGH_ABOVE = True

CLEAR_LSB = 0.25
RAIL_SHARE = 0.1


def read_instants(record_edges, clke_rises, clke_falls, clkd_starts):
    """For each evaluation edge, the instant CLKD starts to rise once that evaluation has ended.

    The encoder takes the decision on that CLKD edge, so the second latch must hold it by then.
    The instant must fall in the reset phase, before the next evaluation edge.
    """
    instants = []
    for edge in np.asarray(record_edges, dtype=float):
        end = first_after(clke_falls, edge)
        read = first_after(clkd_starts, end)
        later = clke_rises[clke_rises > edge]
        if later.size and read >= later[0]:
            raise MeasureError(f"CLKD rises after the next evaluation edge for the edge at {edge * 1e9:.3f} ns")
        instants.append(read)
    return np.array(instants)


def latch_states(time, q, qb, instants, supply):
    """1 where Q is high and QB low, 0 for the reverse, -1 where they are not on opposite rails."""
    high, low = (1 - RAIL_SHARE) * supply, RAIL_SHARE * supply
    q = np.interp(instants, time, q)
    qb = np.interp(instants, time, qb)
    if not np.all(np.isfinite(q)) or not np.all(np.isfinite(qb)):
        raise MeasureError("the slice outputs hold non-finite values")
    states = np.full(len(instants), -1)
    states[(q >= high) & (qb <= low)] = 1
    states[(q <= low) & (qb >= high)] = 0
    return states


def decision_errors(held, thresholds, states, lsb):
    """Decisions that disagree with the held input, and how many were judged.

    states holds one row per preamp and one column per held sample. A decision is judged where
    the preamp's threshold lies more than CLEAR_LSB from the held input, and a latch that is not
    on its rails counts as wrong.
    """
    held = np.asarray(held, dtype=float)
    states = np.asarray(states)
    if states.shape != (len(thresholds), held.size):
        raise MeasureError(f"decisions of shape {states.shape} for {len(thresholds)} preamps "
                           f"and {held.size} held samples")
    if not np.all(np.isfinite(held)) or not np.all(np.isfinite(thresholds)):
        raise MeasureError("the held input or the thresholds hold non-finite values")
    errors, judged = 0, 0
    for threshold, row in zip(thresholds, states):
        clear = np.abs(held - threshold) > CLEAR_LSB * lsb
        expected = np.where((held > threshold) == Q_HIGH_ABOVE, 1, 0)
        errors += int(np.sum(row[clear] != expected[clear]))
        judged += int(np.sum(clear))
    if judged == 0:
        raise MeasureError("no decision lies clear of its threshold")
    return errors, judged
