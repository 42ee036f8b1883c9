"""codes_seen and code_reversals from the interleaved ramp, on the worse half, and codes against an ideal quantiser."""
import numpy as np

from measure.codes import captured_codes, read_capture, supply
from measure.common import MeasureError, emit, main, run_dir
from measure.stimulus import CONVERSIONS, WARMUP, ramp_levels

LSB_V = 0.05
IDEAL_THRESHOLDS_V = (np.arange(1, 16) - 8) * LSB_V
CLEAR_LSB = 0.25


def reversals(codes, rising):
    steps = np.diff(codes)
    return int(np.sum(steps < 0)) if rising else int(np.sum(steps > 0))


def halves(codes):
    """Rising (even) and falling (odd) conversions of the record."""
    record = codes[WARMUP:WARMUP + CONVERSIONS]
    if len(record) != CONVERSIONS:
        raise MeasureError(f"{len(record)} ramp conversions, expected {CONVERSIONS}")
    return record[0::2], record[1::2]


def ideal_codes(levels):
    """Codes of an ideal 4-bit quantiser: the number of ideal thresholds below each level."""
    levels = np.asarray(levels, dtype=float)
    return np.sum(levels[:, None] > IDEAL_THRESHOLDS_V[None, :], axis=1)


def code_errors(codes, levels):
    """Conversions whose code differs from the ideal quantiser's, and how many were judged.

    Only levels more than CLEAR_LSB from every ideal threshold are judged, so a code is never
    counted wrong for an offset that the linearity rows already allow.
    """
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != levels.shape or codes.ndim != 1:
        raise MeasureError(f"{codes.size} codes for {levels.size} levels")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(levels)):
        raise MeasureError("the codes or levels hold non-finite values")
    distance = np.min(np.abs(levels[:, None] - IDEAL_THRESHOLDS_V[None, :]), axis=1)
    clear = distance > CLEAR_LSB * LSB_V
    if not np.any(clear):
        raise MeasureError("no level lies clear of the ideal thresholds")
    wrong = codes[clear] != ideal_codes(levels[clear])
    return int(np.sum(wrong)), int(np.sum(clear))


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

    record = slice(WARMUP, WARMUP + CONVERSIONS)
    errors, judged = code_errors(codes[record], ramp_levels()[record])
    emit("code_errors", errors)
    emit("code_levels", judged)


if __name__ == "__main__":
    main(measure)
