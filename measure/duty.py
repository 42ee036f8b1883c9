"""Evaluation duty against the DUTY and DELAY codes, the CLK-to-evaluation delay and CLKD's room."""
import numpy as np

from measure import edges
from measure.common import MeasureError, emit, main, read_table, run_dir

CODES = "bench/codes.sp"

# Code schedule of bench/duty.sp: 10 ns (4 cycles) a segment from 5 ns on
START_NS = 5.0
SEGMENT_NS = 10.0
USED_CYCLES = 2


def schedule(duty_code, delay_code):
    """(duty, delay) for every segment: DUTY 0 to 7, then DUTY 0 at DELAY 0, working and 7."""
    segments = [(code, delay_code) for code in range(8)]
    return segments + [(0, 0), (0, delay_code), (0, 7)]


def pin_code(table, names, time, level):
    bits = [np.interp(time, table["time"], table[name]) > level for name in names]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def segment_cycles(table, rows, index, expected, level):
    """Duty rows wholly inside one segment, checked against the codes on the pins."""
    start = (START_NS + SEGMENT_NS * index) * 1e-9
    end = start + SEGMENT_NS * 1e-9
    inside = rows[(rows[:, 0] > start + 0.2e-9) & (rows[:, 2] < end)]
    if len(inside) < USED_CYCLES:
        raise MeasureError(f"segment {index} holds {len(inside)} whole CLKE cycles")
    inside = inside[-USED_CYCLES:]
    for time in inside[:, 0]:
        found = (pin_code(table, ["v(duty0)", "v(duty1)", "v(duty2)"], time, level),
                 pin_code(table, ["v(delay0)", "v(delay1)", "v(delay2)"], time, level))
        if found != expected:
            raise MeasureError(f"segment {index} at {time:.4g} s has codes {found}, expected {expected}")
    return inside


def clkd_room(inside, clkd_rises):
    """Worst time from CLKE fall to CLKD rise, and from CLKD rise to the next CLKE rise, in ns.

    A CLKD rise that comes after the next CLKE rise gives a negative second figure.
    """
    clkd = inside[:, 1] + edges.delays(inside[:, 1], clkd_rises)
    if not np.all(np.isfinite(clkd)):
        raise MeasureError(f"no CLKD rise after the CLKE fall at {inside[0, 1]:.4g} s")
    after = clkd - inside[:, 1]
    before = inside[:, 2] - clkd
    return float(after.min()) * 1e9, float(before.min()) * 1e9


def measure():
    folder = run_dir()
    duty_code, delay_code = edges.read_codes(CODES)

    columns = ["time", "v(clk)", "v(clke)", "v(clkd)", "v(dclk)", "v(duty0)", "v(duty1)",
               "v(duty2)", "v(delay0)", "v(delay1)", "v(delay2)"]
    table = read_table(folder / "duty_wave.txt", columns)
    time = table["time"]
    level = 0.5 * (table["v(clk)"].max() + table["v(clk)"].min())

    rows = edges.cycles(time, table["v(clke)"], level)
    clk_falls = edges.crossings(time, table["v(clk)"], level, "fall")
    clke_rises = edges.crossings(time, table["v(clke)"], level, "rise")
    clkd_rises = edges.crossings(time, table["v(clkd)"], level, "rise")

    duty = []
    evaluation = []
    after_fall = []
    before_rise = []
    for index, expected in enumerate(schedule(duty_code, delay_code)):
        inside = segment_cycles(table, rows, index, expected, level)
        duty.append(float(np.mean(edges.duty_pct(inside))))
        falls = clk_falls[(clk_falls > inside[0, 0] - 2.5e-9) & (clk_falls < inside[-1, 0])]
        evaluation.append(float(np.mean(edges.delays(falls, clke_rises))) * 1e9)
        if index < 8:
            after, before = clkd_room(inside, clkd_rises)
            after_fall.append(after)
            before_rise.append(before)
    eval_delay = evaluation[duty_code]

    steps = np.diff(duty[:8])
    emit("lowest_pct", duty[0])
    emit("highest_pct", duty[7])
    emit("step_max_pct", edges.worst(steps, larger_is_worse=True))
    emit("step_min_pct", edges.worst(steps, larger_is_worse=False))
    emit("working_pct", duty[duty_code])
    emit("code0_delay0_pct", duty[8])
    emit("code0_working_pct", duty[9])
    emit("code0_delay7_pct", duty[10])
    emit("eval_delay_ns", eval_delay)
    emit("eval_delay0_ns", evaluation[8])
    emit("eval_delay7_ns", evaluation[10])
    emit("clkd_delay_ns", after_fall[duty_code])
    for code, value in enumerate(duty[:8]):
        print(f"duty_code{code}_pct = {value:.4f}")
        emit(f"eval_delay_code{code}_ns", evaluation[code])
    for code in range(8):
        emit(f"clkd_after_fall_code{code}_ns", after_fall[code])
        emit(f"clkd_before_rise_code{code}_ns", before_rise[code])
    emit("clkd_room_ns", edges.worst(after_fall + before_rise, larger_is_worse=False))


if __name__ == "__main__":
    main(measure)
