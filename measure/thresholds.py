"""Comparator thresholds from the DC sweep and the clocked staircase, and the linearity they give."""
import argparse
import os

import numpy as np

from measure.common import MeasureError, emit, main, read_table, run_dir
from measure.edges import crossings
from measure.linearity import dnl_inl, linearity_ok, rms, terminal_rms, worst

COUNT = 15
WINDOW_V = 0.014
FLIP_BAND_V = 0.0025
LEVEL_LEAD_S = 0.1e-9
SAMPLE_DELAY_S = 1.9e-9


def zero_crossing(x, y):
    """The one x where y changes sign, interpolated linearly."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    sides = np.signbit(y)
    steps = np.nonzero(sides[1:] != sides[:-1])[0]
    if len(steps) != 1:
        raise MeasureError(f"expected one zero crossing, found {len(steps)}")
    i = steps[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def slope_at(x, y, at):
    """dy/dx at x = at, from the two sweep points around it."""
    x = np.asarray(x, dtype=float)
    i = int(np.clip(np.searchsorted(x, at), 1, len(x) - 1))
    return float((y[i] - y[i - 1]) / (x[i] - x[i - 1]))


def decisions(time, source, clock, outputs, half):
    """Input level and output bits of every evaluation that the record holds in full.

    The level is read just ahead of the evaluation edge and the output in the middle of the
    following reset phase, where the encoder samples it.
    """
    levels, bits = [], []
    for edge in crossings(time, clock, half, "rise"):
        if edge - LEVEL_LEAD_S < time[0] or edge + SAMPLE_DELAY_S > time[-1]:
            continue
        levels.append(np.interp(edge - LEVEL_LEAD_S, time, source))
        bits.append([np.interp(edge + SAMPLE_DELAY_S, time, output) > half for output in outputs])
    if not levels:
        raise MeasureError("the clocked record holds no complete evaluation")
    return np.array(levels), np.array(bits)


def window_threshold(levels, bits, centre, window=WINDOW_V):
    """Midway between the highest level read as 0 and the lowest read as 1 near centre.

    Levels within FLIP_BAND_V of each other may decide either way, because the latch is
    metastable there (at ff_hot the decisions flip within about 1.3 mV), and the middle of the
    band is then taken.
    """
    near = np.abs(levels - centre) <= window
    low = levels[near & ~bits]
    high = levels[near & bits]
    if not len(low) or not len(high):
        raise MeasureError(f"the staircase around {centre * 1e3:.1f} mV did not bracket the threshold")
    if low.max() > high.min() + FLIP_BAND_V:
        raise MeasureError(f"the decisions around {centre * 1e3:.1f} mV are not monotonic")
    return float((low.max() + high.min()) / 2)


def stage_gains(dc, level):
    """Follower, stage-1 and stage-2 gains at the hold-node level given, from the DC sweep.

    The thresholds are found at the hold nodes (v(dm)), but stage1_gain is taken against the
    follower output difference, so stage 1's gain from the hold nodes is
    follower_gain * stage1_gain. stage2_gain is d8 against a8.
    """
    sweep = dc["v-sweep"]
    follower = slope_at(sweep, dc["vf"], level)
    first = slope_at(sweep, dc["a8"], level)
    return follower, first / follower, slope_at(sweep, dc["d8"], level) / first


def output_limit(values):
    """Differential half-swing at full overdrive, the smaller magnitude of the sweep's two ends."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("an output limit needs a finite sweep of two points or more")
    if not values[0] < 0 < values[-1]:
        raise MeasureError(f"the output runs from {values[0]:.4g} V to {values[-1]:.4g} V, "
                           "not from negative to positive")
    return float(min(-values[0], values[-1]))


def stage_limits(dc):
    """Stage-1 and stage-2 output limits at threshold 8 (a8 and d8), in V."""
    return output_limit(dc["a8"]), output_limit(dc["d8"])


def tanh_limit(gain, overdrive, output):
    """The limit L of L tanh(gain x / L) that passes through (overdrive, output).

    Neither stage is flat at the ends of the sweep, so the output there is not the limit that
    a tanh with the small-signal gain needs. L is found by bisection, since L tanh(gain x / L)
    rises with L.
    """
    if gain <= 0 or overdrive <= 0 or output <= 0:
        raise MeasureError(f"a tanh limit needs positive gain, overdrive and output, not "
                           f"{gain:.4g}, {overdrive:.4g} and {output:.4g}")
    if output >= gain * overdrive:
        raise MeasureError(f"the output {output:.4g} V is not compressed at {overdrive:.4g} V overdrive "
                           f"with gain {gain:.4g}, so no limit shows")
    low, high = output, output * 1e3
    if high * np.tanh(gain * overdrive / high) < output:
        raise MeasureError("the stage is too close to linear at the sweep's end for a limit")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle * np.tanh(gain * overdrive / middle) < output:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tanh_limits(dc, level, stage1_gain, stage2_gain):
    """Stage-1 and stage-2 tanh limits, taken at the sweep end whose output is the smaller.

    stage1_gain here is from the hold nodes (follower_gain times the figure stage1_gain).
    """
    sweep, first, second = dc["v-sweep"], dc["a8"], dc["d8"]
    end = 0 if -first[0] < first[-1] else -1
    stage1 = tanh_limit(stage1_gain, abs(sweep[end] - level), abs(first[end]))
    end = 0 if -second[0] < second[-1] else -1
    stage2 = tanh_limit(stage2_gain, abs(first[end]), abs(second[end]))
    return stage1, stage2


def emit_stages(dc, level):
    follower_gain, stage1_gain, stage2_gain = stage_gains(dc, level)
    stage1_limit, stage2_limit = stage_limits(dc)
    emit("follower_gain", follower_gain)
    emit("stage1_gain", stage1_gain)
    emit("stage2_gain", stage2_gain)
    emit("stage1_limit_v", stage1_limit)
    emit("stage2_limit_v", stage2_limit)


def read_run(folder):
    taps = [f"v(r{k})" for k in range(17)]
    outputs = [f"d{k}" for k in range(1, COUNT + 1)]
    dc = read_table(folder / "thresholds_dc.txt", ["v-sweep", "vf", "a8", *taps, *outputs])
    clocked = read_table(folder / "thresholds_clocked.txt",
                         ["time", "v(dm)", "v(clke)", *[f"v(q{k})" for k in range(1, COUNT + 1)]])
    return dc, clocked


def dc_thresholds(dc):
    return np.array([zero_crossing(dc["v-sweep"], dc[f"d{k}"]) for k in range(1, COUNT + 1)])


def clocked_thresholds(clocked, dc_levels):
    supply = float(os.environ.get("SIGNOFF_VDD") or np.max(clocked["v(clke)"]))
    levels, bits = decisions(clocked["time"], clocked["v(dm)"], clocked["v(clke)"],
                             [clocked[f"v(q{k})"] for k in range(1, COUNT + 1)], supply / 2)
    return np.array([window_threshold(levels, bits[:, k], dc_levels[k]) for k in range(COUNT)])


def measure():
    dc, clocked = read_run(run_dir())

    # DC thresholds, and those of the ladder and followers alone
    sweep = dc["v-sweep"]
    dc_levels = dc_thresholds(dc)
    ladder_levels = np.array([
        zero_crossing(sweep, dc["vf"] - (dc[f"v(r{k})"] - dc[f"v(r{16 - k})"])) for k in range(1, COUNT + 1)])

    clocked_levels = clocked_thresholds(clocked, dc_levels)

    dnl, inl = dnl_inl(clocked_levels)
    emit("linearity_ok", linearity_ok(dnl, inl))
    emit("dnl_max_lsb", abs(worst(dnl)))
    emit("inl_max_lsb", abs(worst(inl)))
    dc_dnl, dc_inl = dnl_inl(dc_levels)
    emit("dc_dnl_max_lsb", abs(worst(dc_dnl)))
    emit("dc_inl_max_lsb", abs(worst(dc_inl)))
    emit("ladder_offset_mv", terminal_rms(ladder_levels) * 1e3)
    # Taken against the terminal line, as the INL sees it, so a bow of the nominal thresholds
    # that is the same in every sample shows here too.
    emit("preamp_offset_mv", terminal_rms(dc_levels - ladder_levels) * 1e3)
    emit("slice_offset_mv", rms(clocked_levels - dc_levels) * 1e3)
    emit_stages(dc, dc_levels[COUNT // 2])


def nominal():
    """The clocked thresholds of a run without mismatch, the DNL and INL that they give, and the stage figures."""
    if os.environ.get("SIGNOFF_SEED"):
        raise MeasureError("the nominal figures need a run without mismatch, "
                           f"but this is sample {os.environ['SIGNOFF_SEED']}")
    dc, clocked = read_run(run_dir())
    dc_levels = dc_thresholds(dc)
    levels = clocked_thresholds(clocked, dc_levels)
    for k, level in enumerate(levels, start=1):
        emit(f"threshold{k}_mv", level * 1e3)
    dnl, inl = dnl_inl(levels)
    emit("dnl_worst_lsb", abs(worst(dnl)))
    emit("inl_worst_lsb", abs(worst(inl)))
    emit_stages(dc, dc_levels[COUNT // 2])


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", action="store_true", help="print the nominal thresholds and their DNL")
    main(nominal if parser.parse_args().nominal else measure)
