"""The th bench's lock sweep input, written as PWL sources to bench/th_lock.sp by `python3 -m measure.lock_sweep`."""
from pathlib import Path

SLICES = 3
CYCLES = 68
HELD_V = 0.01
SWING_V = 0.15
EDGE_PS = 50
CLK_FIRST_FALL_NS = 1.2
PERIOD_NS = 2.5

# The evaluation edge moves by up to 2 ps from one cycle to the next, with the samples that the
# converter's slices take, and lock_time refuses a step over 10.5 ps at the lock. Steps of 7 ps
# keep every step across cycles inside that and still reach 0.707 ns.
STEP_PS = 7


def positive(cycle, slot):
    """Held sign of a slot's input in a cycle: every slot alternates, and neighbouring slots differ."""
    return (cycle + slot) % 2 == 0


def delay_index(cycle, slot):
    """Steps from the evaluation edge to the swing.

    In each cycle one sign is held by two slots and the other by one, so (3 cycle + slot) // 2
    gives each sign every index from 0 once, in the order of the cycles.
    """
    return (3 * cycle + slot) // 2


def points(slot):
    """PWL points of one slot: time as a netlist expression, then level."""
    sign = 1 if positive(0, slot) else -1
    result = [("0", f"{sign * HELD_V:g}")]
    for cycle in range(CYCLES):
        sign = 1 if positive(cycle, slot) else -1
        swing = f"first_edge + {cycle * PERIOD_NS:g}n + {delay_index(cycle, slot) * STEP_PS}p"
        result.append((f"{{{swing} - {EDGE_PS // 2}p}}", f"{sign * HELD_V:g}"))
        result.append((f"{{{swing} + {EDGE_PS // 2}p}}", f"{-sign * SWING_V:g}"))
        # back to the next cycle's held level, of the other sign, as CLK falls
        fall = CLK_FIRST_FALL_NS + (cycle + 1) * PERIOD_NS
        result.append((f"{fall:g}n", f"{-sign * SWING_V:g}"))
        result.append((f"{fall + EDGE_PS * 1e-3:g}n", f"{-sign * HELD_V:g}"))
    return result


def text():
    lines = [
        "* lock sweep input of the th bench, written by measure/lock_sweep.py; do not edit",
        f"* {SLICES} slices over {CYCLES} cycles, each sign swept from 0 in {STEP_PS} ps steps",
    ]
    for slot in range(SLICES):
        pairs = points(slot)
        lines.append(f"VLOCK{slot + 1} lock{slot + 1} 0 PWL({pairs[0][0]} {pairs[0][1]}")
        lines += [f"+ {time} {level}" for time, level in pairs[1:]]
        lines[-1] += ")"
    return "\n".join(lines) + "\n"


def main():
    (Path(__file__).parent.parent / "bench" / "th_lock.sp").write_text(text())


if __name__ == "__main__":
    main()
