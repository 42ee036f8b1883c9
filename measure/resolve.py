"""Settling, decisions, lock time and regeneration of the slice, and the adjuster's edges, from the resolve bench."""
import numpy as np

from measure import edges
from measure.common import MeasureError, emit, main, read_table, run_dir

CODES = "bench/codes.sp"
FIRST_CYCLE_S = 5e-9
PERIOD_S = 2.5e-9

# DUTY pins of bench/resolve.sp go to code 0 here. The cycle that straddles the change is left out.
DUTY_SWITCH_S = 38e-9

# lock sweep, as bench/resolve.sp sets it
LOCK_SLICES = 13
LOCK_STEP_S = 10e-12
SWING_LEAD_S = 0.2e-9
SWING_MIDDLE_V = 0.07

# regeneration fit, from here to half the supply
REGEN_LOW_V = 0.05
REGEN_POINTS = 4


def settle_time(time, high, low, start, stop, supply):
    """Time from start until one latch output is above 90% and the other below 10% of supply."""
    window = (time >= start) & (time <= stop)
    upper = np.maximum(high[window], low[window])
    lower = np.minimum(high[window], low[window])
    done = np.nonzero((upper >= 0.9 * supply) & (lower <= 0.1 * supply))[0]
    if done.size == 0:
        return np.nan
    return time[window][done[0]] - start


def held(time, values, start, stop, supply, high):
    """True when values stay on the expected rail, within 10%, from start to stop."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    part = values[window]
    return bool(np.all(part >= 0.9 * supply) if high else np.all(part <= 0.1 * supply))


def decisions(time, plus, minus, q, rows, supply):
    """For every CLKE cycle, whether Q holds the sign that the input had at the evaluation edge."""
    right = {True: [], False: []}
    for rise, fall, next_rise in rows:
        positive = np.interp(rise, time, plus) > np.interp(rise, time, minus)
        right[positive].append(held(time, q, fall, next_rise, supply, high=positive))
    if not right[True] or not right[False]:
        raise MeasureError("the record holds decisions of one sign only")
    return right[True] + right[False]


def swing_cases(time, source, q, rows, supply):
    """Delay from each evaluation edge to its swing, the held sign, and whether Q kept that sign.

    source is the differential input ahead of the source resistors. The held sign is read
    SWING_LEAD_S before the edge, and the swing time is where source passes halfway between the
    held 10 mV and the opposite 150 mV. Every row must hold exactly one swing.
    """
    delays, signs, right = [], [], []
    for rise, fall, next_rise in rows:
        positive = bool(np.interp(rise - SWING_LEAD_S, time, source) > 0)
        if positive:
            found = edges.crossings(time, source, -SWING_MIDDLE_V, "fall")
        else:
            found = edges.crossings(time, source, SWING_MIDDLE_V, "rise")
        found = found[(found >= rise - SWING_LEAD_S) & (found < next_rise - SWING_LEAD_S)]
        if found.size != 1:
            raise MeasureError(f"{found.size} swings in the cycle from {rise:.4g} s")
        delays.append(found[0] - rise)
        signs.append(positive)
        right.append(held(time, q, fall, next_rise, supply, high=positive))
    return np.array(delays), np.array(signs, dtype=bool), np.array(right, dtype=bool)


def lock_time(delays, right, step=LOCK_STEP_S):
    """Shortest swept delay from which every later swing leaves the decision alone.

    The answer lies at most one step above the true lock time. A sweep with no wrong decision,
    or with a wrong one at its longest delay, does not hold the lock time, and neither does one
    whose delays around it lie more than a step apart.
    """
    delays = np.asarray(delays, dtype=float)
    right = np.asarray(right, dtype=bool)
    if delays.size == 0 or delays.shape != right.shape or not np.all(np.isfinite(delays)):
        raise MeasureError("the lock sweep holds no usable cases")
    order = np.argsort(delays, kind="stable")
    delays, right = delays[order], right[order]
    wrong = np.nonzero(~right)[0]
    if wrong.size == 0:
        raise MeasureError(f"no swing changed the decision; the lock time is below {delays[0] * 1e9:.3f} ns")
    last = wrong[-1]
    if last == delays.size - 1:
        raise MeasureError(f"a swing {delays[-1] * 1e9:.3f} ns after the edge still changed the decision")
    gap = delays[last + 1] - delays[last]
    if gap > step * 1.05:
        raise MeasureError(f"the sweep steps {gap * 1e12:.1f} ps at the lock time, more than {step * 1e12:.1f} ps")
    return float(delays[last + 1])


def sweep_lock(time, sources, outputs, rows, supply):
    """Lock time of a sweep over several slices, each sign on its own, the worse sign taken."""
    if len(sources) == 0 or len(sources) != len(outputs):
        raise MeasureError(f"{len(sources)} swept inputs for {len(outputs)} slice outputs")
    cases = [swing_cases(time, source, q, rows, supply) for source, q in zip(sources, outputs)]
    delays, signs, right = (np.concatenate(part) for part in zip(*cases))
    locks = [lock_time(delays[signs == sign], right[signs == sign]) for sign in (True, False)]
    return edges.worst(locks, larger_is_worse=True)


def regeneration_tau(time, high, low, start, stop, supply):
    """Time constant of the latch difference growing from REGEN_LOW_V to half the supply.

    A least-squares line through ln|high - low| over the samples from the first one at or above
    REGEN_LOW_V to the last one below half the supply gives the slope, and the time constant is
    its inverse.
    """
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    times = time[window]
    difference = np.abs(high[window] - low[window])
    if not np.all(np.isfinite(difference)):
        raise MeasureError("the latch outputs hold non-finite values")
    above_low = np.nonzero(difference >= REGEN_LOW_V)[0]
    above_high = np.nonzero(difference >= 0.5 * supply)[0]
    if above_low.size == 0 or above_high.size == 0:
        raise MeasureError(f"the latch difference never reached {0.5 * supply:.3g} V after {start:.4g} s")
    first, last = above_low[0], above_high[0]
    if last - first < REGEN_POINTS:
        raise MeasureError(f"only {last - first} samples of regeneration after {start:.4g} s")
    slope = np.polyfit(times[first:last], np.log(difference[first:last]), 1)[0]
    if not slope > 0:
        raise MeasureError(f"the latch difference does not grow after {start:.4g} s")
    return 1.0 / slope


def mean_delay(starts, ends):
    """Mean time from each start to the next end, refusing a start with no end after it."""
    found = edges.delays(starts, ends)
    if found.size == 0 or not np.all(np.isfinite(found)):
        raise MeasureError("an edge has no following edge to time against")
    return float(np.mean(found))


def edge_figures(rows, clk_falls, clkd_rises, dclk_rises):
    """CLK fall to CLKE rise, CLKE high time, CLKE fall to CLKD rise and CLKD rise to DCLK rise, in ns."""
    rows = np.asarray(rows, dtype=float).reshape(-1, 3)
    if len(rows) == 0:
        raise MeasureError("no CLKE cycles to time")
    falls = []
    for rise in rows[:, 0]:
        before = clk_falls[(clk_falls < rise) & (clk_falls > rise - PERIOD_S)]
        if before.size != 1:
            raise MeasureError(f"{before.size} CLK falls in the period before the CLKE rise at {rise:.4g} s")
        falls.append(before[0])
    falls = np.array(falls)
    clkd_delays = edges.delays(rows[:, 1], clkd_rises)
    if not np.all(np.isfinite(clkd_delays)):
        raise MeasureError("a CLKE fall has no CLKD rise after it")
    return {
        "eval_delay": float(np.mean(rows[:, 0] - falls)) * 1e9,
        "eval_high": float(np.mean(rows[:, 1] - rows[:, 0])) * 1e9,
        "clkd_delay": float(np.mean(clkd_delays)) * 1e9,
        "dclk_delay": mean_delay(rows[:, 1] + clkd_delays, dclk_rises) * 1e9,
    }


def lock_margin(edges_at, hold_ends, lock):
    """Smallest time from each edge plus the lock time to the end of its hold, the side of the window that the lock closes."""
    margins = []
    for edge in edges_at:
        later = hold_ends[hold_ends > edge]
        if later.size == 0:
            raise MeasureError(f"no hold end after the evaluation edge at {edge:.4g} s")
        margins.append(later[0] - edge - lock)
    if not margins:
        raise MeasureError("no evaluation edges to place against the hold")
    return float(min(margins))


def duty_code(table, time, level):
    return sum(int(np.interp(time, table["time"], table[f"v(duty{bit})"]) > level) << bit for bit in range(3))


def split_rows(table, rows, working_code, level):
    """Whole CLKE cycles at the working DUTY code from FIRST_CYCLE_S, and those at DUTY 0 after the change."""
    working = rows[(rows[:, 0] > FIRST_CYCLE_S) & (rows[:, 2] < DUTY_SWITCH_S)]
    code0 = rows[rows[:, 0] > DUTY_SWITCH_S + 0.5 * PERIOD_S]
    if len(working) < 4:
        raise MeasureError(f"only {len(working)} whole CLKE cycles at the working code")
    if len(code0) < 2:
        raise MeasureError(f"only {len(code0)} whole CLKE cycles at DUTY 0")
    for group, code in ((working, working_code), (code0, 0)):
        for row in group:
            found = {duty_code(table, time, level) for time in row}
            if found != {code}:
                raise MeasureError(f"the cycle from {row[0]:.4g} s has DUTY {sorted(found)}, expected {code}")
    return working, code0


def measure():
    folder = run_dir()
    working_code, _ = edges.read_codes(CODES)
    lock_columns = [f"v(xl{k}.{node})" for k in range(1, LOCK_SLICES + 1) for node in ("l", "q")]
    columns = ["time", "v(clk)", "v(clke)", "v(clkd)", "v(dclk)", "v(duty0)", "v(duty1)", "v(duty2)",
               "v(xdut.lp)", "v(xdut.ln)", "v(q)", "v(ip)", "v(in)", "v(vdds)", "v(qsw)", "v(swp)", "v(swn)",
               *lock_columns]
    table = read_table(folder / "resolve_wave.txt", columns)
    time = table["time"]
    supply = float(np.median(table["v(vdds)"]))
    level = 0.5 * supply

    rows, code0_rows = split_rows(table, edges.cycles(time, table["v(clke)"], level), working_code, level)

    # decisions at the working code
    settling = [settle_time(time, table["v(xdut.lp)"], table["v(xdut.ln)"], rise, fall, supply)
                for rise, fall, _ in rows]
    right = decisions(time, table["v(ip)"], table["v(in)"], table["v(q)"], rows, supply)
    swing_right = decisions(time, table["v(swp)"], table["v(swn)"], table["v(qsw)"], rows, supply)
    taus = [regeneration_tau(time, table["v(xdut.lp)"], table["v(xdut.ln)"], rise, fall, supply)
            for rise, fall, _ in rows]

    # edges
    clk_falls = edges.crossings(time, table["v(clk)"], level, "fall")
    clk_rises = edges.crossings(time, table["v(clk)"], level, "rise")
    clkd_rises = edges.crossings(time, table["v(clkd)"], level, "rise")
    dclk_rises = edges.crossings(time, table["v(dclk)"], level, "rise")
    working = edge_figures(rows, clk_falls, clkd_rises, dclk_rises)
    code0 = edge_figures(code0_rows, clk_falls, clkd_rises, dclk_rises)

    # A latch that never settles inside its evaluation phase counts as the whole phase.
    phases = rows[:, 1] - rows[:, 0]
    settling = np.where(np.isnan(settling), phases, settling)
    emit("settle_ns", edges.worst(settling, larger_is_worse=True) * 1e9)
    emit("decision_ok", 1.0 if all(right) else 0.0)
    emit("swing_ok", 1.0 if all(swing_right) else 0.0)
    emit("swing_right", float(sum(swing_right)))
    emit("cycles", float(len(rows)))
    emit("eval_delay_ns", working["eval_delay"])
    emit("eval_high_ns", working["eval_high"])
    emit("clkd_delay_ns", working["clkd_delay"])
    emit("dclk_delay_ns", working["dclk_delay"])
    emit("eval_delay_duty0_ns", code0["eval_delay"])
    emit("eval_high_duty0_ns", code0["eval_high"])
    emit("clkd_delay_duty0_ns", code0["clkd_delay"])
    emit("dclk_delay_duty0_ns", code0["dclk_delay"])
    emit("regen_tau_ps", edges.worst(taus, larger_is_worse=True) * 1e12)
    # lock sweep
    slices = range(1, LOCK_SLICES + 1)
    lock = sweep_lock(time, [table[f"v(xl{k}.l)"] for k in slices], [table[f"v(xl{k}.q)"] for k in slices],
                      rows, supply)
    emit("lock_ns", lock * 1e9)
    # CLK rises as the hold ends
    emit("lock_margin_ns", lock_margin(rows[:, 0], clk_rises, lock) * 1e9)


if __name__ == "__main__":
    main(measure)
