"""codes_seen and code_reversals from the interleaved ramp, on the worse half."""
import numpy as np

from measure.codes import captured_codes, read_capture, supply
from measure.common import MeasureError, emit, main, run_dir
from measure.stimulus import CONVERSIONS, WARMUP


def reversals(codes, rising):
    steps = np.diff(codes)
    return int(np.sum(steps < 0)) if rising else int(np.sum(steps > 0))


def halves(codes):
    """Rising (even) and falling (odd) conversions of the record."""
    record = codes[WARMUP:WARMUP + CONVERSIONS]
    if len(record) != CONVERSIONS:
        raise MeasureError(f"{len(record)} ramp conversions, expected {CONVERSIONS}")
    return record[0::2], record[1::2]


def figures(codes):
    rising, falling = halves(codes)
    seen = min(len(set(rising.tolist())), len(set(falling.tolist())))
    worst = max(reversals(rising, True), reversals(falling, False))
    return {"codes_seen": seen, "code_reversals": worst,
            "codes_seen_rising": len(set(rising.tolist())), "codes_seen_falling": len(set(falling.tolist()))}


def measure():
    table = read_capture(run_dir() / "ramp.txt")
    _, codes = captured_codes(table, supply(), WARMUP + CONVERSIONS)
    rising, falling = halves(codes)
    print("rising codes:", *rising)
    print("falling codes:", *falling)
    for name, value in figures(codes).items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
