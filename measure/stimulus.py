"""The ramp bench's input, written as PWL sources to bench/ramp_input.sp by `python3 -m measure.stimulus`."""
from pathlib import Path

PERIOD_NS = 2.5
EDGE_NS = 0.1
WARMUP = 3
CONVERSIONS = 80
STEP_V = 0.02
COMMON_V = 1.1


def ramp_levels():
    """Differential input of each conversion: even ones rise from -0.4 V, odd ones fall from +0.4 V."""
    levels = [0.0] * WARMUP
    for n in range(CONVERSIONS):
        m = n // 2
        levels.append(-0.4 + STEP_V * m if n % 2 == 0 else 0.4 - STEP_V * m)
    return levels


def pwl(levels, sign):
    # Each level is applied from the CLK rising edge that starts its track phase.
    points = []
    for n, level in enumerate(levels):
        start = n * PERIOD_NS
        value = COMMON_V + sign * level / 2
        if n == 0:
            points.append((0.0, value))
        else:
            points.append((start, points[-1][1]))
            points.append((start + EDGE_NS, value))
    return " ".join(f"{time:.3f}n {value:.4f}" for time, value in points)


def main():
    levels = ramp_levels()
    text = [
        "* ramp input, written by measure/stimulus.py; do not edit",
        f"* {WARMUP} warm-up conversions at 0 V, then {CONVERSIONS} interleaved ramp conversions",
        f".param ramp_warmup={WARMUP} ramp_conversions={CONVERSIONS}",
        f"VRAMPP inp_src 0 pwl({pwl(levels, +1)})",
        f"VRAMPN inn_src 0 pwl({pwl(levels, -1)})",
    ]
    (Path(__file__).parent.parent / "bench" / "ramp_input.sp").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
